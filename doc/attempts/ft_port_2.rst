..  -------------------------------------------------------------------------
..  ft_port_2.rst: clock feedthrough, attempt 2
..  -------------------------------------------------------------------------

===========================================================
Clock Feedthrough, Attempt 2: Half-Size Dummies on GA, GB
===========================================================

What changed
    The buffers of attempt 1 were removed, and each half-size dummy's gate
    was tied to its last stage's input (GA k or GB k), which is the
    complement of the switch gate. The dummy's channel forms as that input
    rises through its threshold, close to the time at which the switch's
    channel empties. The tuning bank's off-bit bias was in the netlist too.

Command
    ``signoff sim signoff/tumrin.toml tx --corner tt --schematic --samples 0
    --at flo=2e8 --at ratio=1.0`` on the sources of 2f2975b with the change
    (core as schematic, no wire loads).

Figures printed
    ``tx.ft_port_dbm`` of -21.42 dBm and ``tx.ft_harm_dbm`` of -27.09 dBm,
    against -18.67 and -24.20 dBm without dummies. The harmonics at 4 to
    20 f_LO at P1 were -33.4, -29.4, -27.9, -27.3 and -27.1 dBm.
    ``tx.power_mw`` was 6.36 mW and ``tx.loss13_db`` 3.87 dB (3.77 dB
    without dummies).

Result
    Both rows missed, by 9.6 and 9.9 dB at tt. In the tail the ports first
    rise by 22 mV as the dummies take charge, then fall by 124 mV (162 mV
    without dummies) as the switches let theirs go, so a half-size dummy
    takes up about a quarter of the charge.
