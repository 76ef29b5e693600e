..  -------------------------------------------------------------------------
..  gate_overshoot_2.rst: switch gate overshoot, attempt 2
..  -------------------------------------------------------------------------

============================================================
Switch Gate Overshoot, Attempt 2: the Last Stage Resized
============================================================

What changed
    The last driver stage in the core (pfet 130 um, nfet 44 um) was resized:
    the nfet doubled, the pfet cut to 80 um, and the whole stage scaled by
    0.6, 0.8, 1.5 and 2.

Command
    ``signoff sim signoff/tumrin.toml drv --corner ff_cold --samples 0`` and
    the same at ss_cold, on hand-edited copies of the run's netlist, not
    kept, with the extracted core (fingers merged), on the sources of 8c1c071 to 54316f6, whose drivers and switches are those of release 1.0.

Figures printed
    At ff_cold ``drv.overshoot_mv`` of 65.8 mV (nfet doubled) and 48.5 mV
    (pfet 80 um). At ss_cold 71, 79, 94 and 95 mV for the stage scaled by
    0.6, 0.8, 1.5 and 2, with the slowest edge (``drv.edge_ps``) at 101, 81,
    59 and 56 ps.

Result
    The overshoot follows the last stage's own channel charge and gate to
    drain capacitance, which scale with the stage, so a smaller stage gives
    little and a larger one more. Below about 0.8 of its size the edges pass
    their 80 ps limit (row ``drv_edge``) before the overshoot falls to 20 mV.
