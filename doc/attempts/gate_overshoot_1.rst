..  -------------------------------------------------------------------------
..  gate_overshoot_1.rst: switch gate overshoot, attempt 1
..  -------------------------------------------------------------------------

============================================================
Switch Gate Overshoot, Attempt 1: a Smaller Third Stage
============================================================

What changed
    The third driver stage, which drives the last stage's input (GA k and
    GB k), was made smaller so that the last stage's input edge is slower:
    two thirds of its size, half of its size, and a pfet of 27 um with an
    nfet of 14 um.

Command
    ``signoff sim signoff/tumrin.toml drv --corner ff_cold --samples 0`` on
    hand-edited copies of the run's netlist, not kept, with the extracted
    core (fingers merged), on the sources of 8c1c071 to 54316f6, whose drivers and switches are those of release 1.0. The reference is the same command on
    54316f6 itself (65.1 mV at ff_cold, 67.1, 70.7 and 86.6 mV at tt,
    ss_hot and ss_cold).

Figures printed
    ``drv.overshoot_mv`` of 53.9 mV (two thirds), 49.5 mV (half) and
    51.4 mV (27/14 um), with ``drv.clear_ps`` of 4.2, -3.8 and -14.7 ps.

Result
    The overshoot falls by at most 16 mV while the gates begin to overlap,
    so row ``drv_clear`` fails before row ``gate_overshoot`` is met.
