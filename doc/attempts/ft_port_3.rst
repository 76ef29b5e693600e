..  -------------------------------------------------------------------------
..  ft_port_3.rst: clock feedthrough, attempt 3
..  -------------------------------------------------------------------------

===========================================================
Clock Feedthrough, Attempt 3: Full-Size Dummies on GA, GB
===========================================================

What changed
    The dummies of attempt 2 were made full size (W 270 um in ten 27 um
    fingers), so that each holds the channel charge of its switch, with
    their gates still on GA k and GB k.

Command
    ``signoff sim signoff/tumrin.toml tx --corner tt --schematic --samples 0
    --at flo=2e8 --at ratio=1.0`` on the sources of 2f2975b with the change
    (core as schematic, no wire loads).

Figures printed
    ``tx.ft_port_dbm`` of -22.65 dBm and ``tx.ft_harm_dbm`` of -28.27 dBm,
    against -18.67 and -24.20 dBm without dummies. The harmonics at 4 to
    20 f_LO at P1 were -34.6, -30.9, -29.3, -28.5 and -28.4 dBm.
    ``tx.power_mw`` was 7.26 mW (5.45 mW without dummies, and the extracted
    core adds about 0.4 mW) and ``tx.loss13_db`` 3.91 dB.

Result
    Both rows missed, by 8.4 and 8.7 dB at tt, with most of the power
    budget and 0.14 dB of the loss margin already spent. The dummies were
    taken out again. The feedthrough is a common-mode spike of about 60 ps
    on every port, so the charge must cancel within a few picoseconds at
    every corner for the harmonics near 4 GHz to fall by 10 dB, which a
    dummy driven from GA k, or from a buffer, does not do.
