..  -------------------------------------------------------------------------
..  ft_port_1.rst: clock feedthrough, attempt 1
..  -------------------------------------------------------------------------

===========================================================
Clock Feedthrough, Attempt 1: Buffered Half-Size Dummies
===========================================================

What changed
    Each of the eight switches got a half-size dummy (W 135 um, L 0.15 um,
    drain and source tied) on its port, P1 for bank A and P2 for bank B,
    driven by a two-inverter buffer from the last stage's input (first
    inverter 6/3 um, second 40/14 um), so that the dummy's gate is the
    complement of its switch's gate.

Command
    ``signoff sim signoff/tumrin.toml tx --corner tt --schematic --samples 0
    --at flo=2e8 --at ratio=1.0`` and the same for ``drv``, on the sources
    of 2f2975b with the dummies added (core as schematic, no wire loads).
    The reference is the same command on 2f2975b itself.

Figures printed
    ``tx.ft_port_dbm`` of -20.11 dBm and ``tx.ft_harm_dbm`` of -24.57 dBm,
    against -18.67 and -24.20 dBm on the reference. The harmonic at
    4 f_LO fell from -31.9 to -38.1 dBm at P1, while those at 16 and
    20 f_LO rose from -24.8 to -25.9 and -24.7 to -25.3 dBm. ``drv`` put the
    dummies' edges 77 ps (rising) and 128 ps (falling) after their
    switches' opposite edges. ``tx.power_mw`` rose from 5.45 to 6.94 mW and
    ``tx.loss13_db`` from 3.77 to 3.84 dB.

Result
    Both rows missed, by 10.9 and 12.4 dB at tt. The buffer, loaded by the
    dummy's gate, is far slower than the last stage, so the dummy's charge
    arrives as a separate pulse.
