..  -------------------------------------------------------------------------
..  gate_overshoot_3.rst: switch gate overshoot, attempt 3
..  -------------------------------------------------------------------------

====================================================================
Switch Gate Overshoot, Attempt 3: Split Gates for the Last Stage
====================================================================

What changed
    The last stage's pfet and nfet gates were driven apart, each from its
    own third stage with skewed p/n ratios, so that the device turning off
    leaves before the other turns on.

Command
    ``signoff sim signoff/tumrin.toml drv --corner ss_cold --samples 0`` on
    hand-edited copies of the run's netlist, not kept, with the extracted
    core (fingers merged), on the sources of 8c1c071 to 54316f6, whose drivers and switches are those of release 1.0.

Figures printed
    ``drv.overshoot_mv`` of 21 to 56 mV over the skews tried at ss_cold,
    with the slowest edge (``drv.edge_ps``) at 73 to 117 ps.

Result
    The only change that came near 20 mV, and only where the edges were
    near or past their 80 ps limit. It also needs sixteen in place of eight
    gate inputs on the core, a change of the core's ports, the top cell and
    the drawn core that was not made.
