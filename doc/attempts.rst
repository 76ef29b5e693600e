..  -------------------------------------------------------------------------
..  attempts.rst: recorded attempts at missed limits
..  -------------------------------------------------------------------------

========
Attempts
========

1. Port 1 to 2 Isolation at f_RF = f_LO
=======================================

The specification asks for at least 15 dB of port 1 to 2 isolation with the
tone at f_LO (row ``iso12``), and 12 dB at the worst of 12 mismatch samples
(row ``iso12_mm``). At f_RF = f_LO the baseband sits at DC, where the path
capacitors give no phase, and the plan's ideal-switch calculation keeps the
isolation below 9.5 dB wherever both losses are 4.5 dB or less. Each attempt
is listed below with what changed, the figure and the run.

.. list-table::
   :header-rows: 1
   :widths: 6 44 20 30

   * - No.
     - What changed
     - Figure
     - Run
   * - 1
     - The first cut as built: 18.4 pF a path, nominal code 000, switches of
       270 um.
     - 7.99 dB at tt, 7.84 dB at ff_cold (worst corner), 7.93 dB at the
       worst mismatch sample. Loss 1 to 3 is 3.77 dB at tt.
     - Schematic. Sign-off run of ``signoff/tumrin.toml``, rows ``iso12``
       and ``iso12_mm``.
   * - 2
     - Largest tuning capacitance at P3: code 111 (7 pF) in place of 000.
     - 8.68 dB at tt, with loss 1 to 3 at 4.43 dB.
     - Schematic. ``signoff sim signoff/tumrin.toml tx --corner tt
       --samples 0 --at flo=2e8 --at ratio=1 --at code=7``.
   * - 3
     - Path capacitors quartered to 4.6 pF (4 MIM units a path) in a copy of
       the core that was not kept.
     - 10.0 dB at tt, with loss 1 to 3 at 6.02 dB, past its 4.5 dB limit.
     - Schematic. ``signoff sim signoff/tumrin.toml tx --corner tt
       --samples 0 --at flo=2e8 --at ratio=1`` on that copy.

Each attempt also has a record of its own under ``doc/attempts/`` (with
what changed, the command and the figures it printed), which the locked
rows name as their ``out_of_reach`` records. The three attempts agree with
the plan's analysis. Isolation at f_RF = f_LO
rises only where the loss rises with it, and it stays near 8 dB while both
losses are within their limit. Row ``iso12_mm`` rests on the same
measurement with mismatch added, and its samples spread by 0.1 dB, so these
attempts stand for it too. Both rows are marked out of reach in the locked
limits, and stay printed as unmet with their best figure and listed as
pending. At
f_RF = 0.8 f_LO the release 0.1 schematic isolated by 33.9 dB at tt and
33.1 dB at the worst mismatch sample (rows ``circ_tt`` and ``iso12_op_mm``).

2. Gap Between Adjacent Switch Gates
====================================

The project row ``drv_gap`` holds the widest gap at 50 % between adjacent
switch gates to 60 ps at every corner, and ``drv_clear`` and
``drv_clear_mm`` keep the gates from overlapping at ff_cold. The attempts are
listed below. Each ran the ``drv`` testbench on the schematic with
``signoff sim signoff/tumrin.toml drv --corner C --samples 0``, and the
sampled clearance with ``--samples 12`` at ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 44 20 30

   * - No.
     - What changed
     - Figure
     - Run
   * - 1
     - The first cut: the phase generator's interlock sets about 30 ps at tt,
       and the drivers add to it.
     - 44.8 ps at tt, 68.7 ps at ss_hot, 61.3 ps at ss_cold, 28.4 ps at
       ff_cold. Clearance 7.3 ps at ff_cold, -0.93 ps at the worst of 12
       samples.
     - Schematic. Sign-off run of release 0.1, and the sampled run at
       ff_cold.
   * - 2
     - A res_high_po resistor (L 3.5 um) slows the rise of the first
       phase-buffer stage, whose pfet grows from 1.8 to 4 um. The decode
       stack and enable footer are wider, and the first and third driver
       stages larger.
     - 36.7 ps at tt, 45.6 ps at ss_hot, 38.8 ps at ss_cold, 31.3 ps at
       ff_cold. Clearance 12.6 ps at ff_cold, 7.04 ps at the worst sample.
       The ``div`` testbench showed adjacent phases both at 0.587 V during
       start-up at tt.
     - Schematic, ``drv`` at each corner.
   * - 3
     - The resistor lengthened to 4 um (about 4.6 kohm).
     - 40.7 ps at tt, 50.7 ps at ss_hot, 43.3 ps at ss_cold, 34.5 ps at
       ff_cold. Clearance 15.6 ps at ff_cold, 10.3 ps at the worst sample
       (sample 5). Start-up overlap 0.514 V.
     - Schematic, ``drv`` at each corner.

The row is met from attempt 2 on, and attempt 3 is kept. The gap now grows
1.47 times from ff_cold to ss_hot, against 2.43 times in the first cut.
