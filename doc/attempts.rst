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

3. Clock Feedthrough
====================

The project rows ``ft_port`` and ``ft_harm`` hold the clock feedthrough
into each port's 50 ohm to -31 dBm as the highest port's sum of f_LO
harmonics up to 4 GHz, and to -37 dBm in any one harmonic, at every corner,
10 dB below release 1.0. The feedthrough is a common-mode spike of about
60 ps on every port at each switch edge, as the switches turning off let
their channel charge go in the non-overlap gap. Each attempt added dummy
switches, a device with drain and source tied to the switch's port, to
take up that charge. Each ran ``tx`` at tt with the core as a schematic
(``signoff sim signoff/tumrin.toml tx --corner tt --schematic --samples 0
--at flo=2e8 --at ratio=1.0``), against -18.67 dBm (sum) and -24.20 dBm
(harmonic) for the same command without dummies.

.. list-table::
   :header-rows: 1
   :widths: 6 44 20 30

   * - No.
     - What changed
     - Figure
     - Run
   * - 1
     - A half-size dummy (135 um) on the port of each switch, driven by a
       two-inverter buffer from the last stage's input.
     - -20.11 and -24.57 dBm. The dummies' edges were 77 and 128 ps late.
       Power 6.94 mW.
     - Schematic core, ``tx`` and ``drv`` at tt.
   * - 2
     - The buffers removed and each half-size dummy's gate tied to its last
       stage's input (GA k or GB k), the complement of the switch gate.
     - -21.42 and -27.09 dBm. Power 6.36 mW, loss 1 to 3 3.87 dB (3.77 dB
       without dummies).
     - Schematic core, ``tx`` at tt.
   * - 3
     - Full-size dummies (270 um) on GA k and GB k.
     - -22.65 and -28.27 dBm. Power 7.26 mW, loss 1 to 3 3.91 dB.
     - Schematic core, ``tx`` at tt.

Both rows stay missed by more than 8 dB, and the dummies were taken out.
To cut the harmonics near 4 GHz by 10 dB the cancelling charge would have
to arrive within a few picoseconds of the switch's at every corner, which
neither a buffered dummy nor one on the last stage's input does. Each
attempt has a record under ``doc/attempts/`` (``ft_port_1.rst`` to
``ft_port_3.rst``), and both rows are listed in ``signoff/pending`` with
their best figures on the extracted core.

4. Switch Gate Overshoot
========================

The project row ``gate_overshoot`` holds every switch gate to 20 mV or less
above VDD or below VSS at every corner (``drv.overshoot_mv``). It is
65 to 87 mV on the extracted core. The overshoot comes from the last
driver stage itself. While its input starts to rise and its nfet is not yet
on, the pfet's channel charge and gate to drain capacitance push the output
above VDD, and the falling edge does the same below VSS through the nfet.
The switch channel plays no part, because the path node and port are still
flat at the peak. Each attempt ran ``drv`` on hand-edited copies of the
netlist with the extracted core (fingers merged), which were not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 44 20 30

   * - No.
     - What changed
     - Figure
     - Run
   * - 1
     - A smaller third stage, for a slower input edge at the last stage
       (two thirds, half, and 27/14 um).
     - 53.9, 49.5 and 51.4 mV at ff_cold (65.1 mV before), with clearance
       of 4.2, -3.8 and -14.7 ps.
     - ``drv`` at ff_cold.
   * - 2
     - The last stage resized: nfet doubled, pfet cut to 80 um, and the
       stage scaled by 0.6 to 2.
     - 65.8 and 48.5 mV at ff_cold. At ss_cold 71 to 95 mV, with edges of
       101 ps (0.6) to 56 ps (2).
     - ``drv`` at ff_cold and ss_cold.
   * - 3
     - The last stage's pfet and nfet gates split, each driven by its own
       skewed third stage.
     - 21 to 56 mV at ss_cold, with edges of 73 to 117 ps.
     - ``drv`` at ss_cold.

The row stays missed, and the drivers are those of release 1.0. Only split
gates came near 20 mV, with edges near or past their 80 ps limit and a
second set of gate inputs on the core. The records are
``gate_overshoot_1.rst`` to ``gate_overshoot_3.rst`` under
``doc/attempts/``, and the row is listed in ``signoff/pending`` with its
best figure.

5. Gap and Skew of the Drawn Clock Path
=======================================

With the clock path drawn, the gate timing of the whole IP's extraction
no longer meets the rows that the schematic met: ``drv_gap`` (widest gap
at 50 % between adjacent switch gates, at most 60 ps, 56.4 ps at ss_hot on
the schematic of f9ad02a) and the release's new row ``gate_skew`` (the
spread of the eight gates' rises about their quarters, at most 15 ps, the
drivers' skew budget). Each attempt ran ``drv`` on the merged extraction of
the whole IP with ``signoff sim signoff/tumrin.toml drv --corner C
--samples 0 --at flo=2e8``. The figures are gap and skew at ss_hot, and
the clearance at ff_cold, in ps.

.. list-table::
   :header-rows: 1
   :widths: 6 44 20 30

   * - No.
     - What changed
     - Figure
     - Run
   * - 1
     - The first whole drawing: every block drawn to its own rules and the
       top cell's runs as first placed. The phase generator's drawn
       decode nodes widened its gaps (38.0 to 46.7 ps at ss_hot against
       30.3 ps on the schematic), CKB carried 13 fF more than CK, and the
       interlock wire from slice 4 to slice 1 made decode node x4 the
       heaviest.
     - gap 89.6, skew 41.5, clearance 20.4
     - dc9c257, tt, ss_hot and ff_cold
   * - 2
     - Loads balanced: CK and CKB side by side between EN and a VSS shield,
       the phase runs paired by direction and 2 um apart, and the four
       decode nodes over one common span between EN shields (24.1 to
       25.8 fF each).
     - gap 95.6, skew 19.2, clearance 27.0
     - 671b110, tt, ss_hot and ff_cold
   * - 3
     - The phase buffer's resistor cut from 4 to 3.5 um (about 4.0 kohm),
       in the schematic and the layout, against the heavier decode nodes.
     - gap 85.9, skew 19.1 (28.7 at ss_cold), clearance 21.3
     - 6a6aba2 and f9815b2, every corner

A trim study on the extraction of 671b110 (the buffer's resistor and the
width of its nfet changed in the netlist) found no size that brings the
gap at ss_hot to 60 ps and keeps the gates apart: 2 um of resistor gave
55.8 ps with 1.6 ps of clearance at ff_cold, and a narrower nfet gave
58.1 ps with the gates overlapping by 10.1 ps at ss_cold with low
passives. The remaining skew comes from the divider as drawn (QB 8 to
10 ps late and I about 9 ps early at ss_hot and ss_cold, against 2.5 to
4 ps on the schematic, cause not found) and from the gate runs, whose
east runs cross the core and carry 90 to 105 fF against 53 to 59 fF on the
west runs (11 to 15 ps between the two gates of one phase). Both rows stay
listed in ``signoff/pending`` with their best figures, and the fault
``drv_a3_small_middle``, which ``drv_gap`` no longer tells apart, is aimed
at ``drv_clear`` (met at 21.3 to 43.5 ps clean, -41.1 to -12.1 ps with the
fault, every corner).
