..  -------------------------------------------------------------------------
..  iso12_2.rst: isolation at f_RF = f_LO, attempt 2
..  -------------------------------------------------------------------------

========================================================
Isolation at f_RF = f_LO, Attempt 2: Largest Tuning Code
========================================================

What changed
    The tuning code at P3 was raised from 000 to 111, which puts 7 pF from
    the antenna port to ground. The circuit was otherwise that of release
    0.1.

Command
    ``signoff sim signoff/tumrin.toml tx --corner tt --samples 0 --at
    flo=2e8 --at ratio=1 --at code=7`` (schematic).

Figures printed
    ``tx.iso12_db`` of 8.68 dB and ``tx.loss13_db`` of 4.43 dB at tt.

Result
    The bank lowers the port 3 impedance, which buys 0.7 dB of isolation
    for 0.66 dB of loss. The loss is then 0.07 dB inside its limit, so no
    larger bank can help, and isolation stays far below 15 dB.
