..  -------------------------------------------------------------------------
..  model_bench.rst: block testbenches and the model bench
..  -------------------------------------------------------------------------

===========
Model Bench
===========

1. Design
=========

The sign-off bench ``model`` holds the harmonic transfer-matrix model to the
transistors at one corner. It is a command bench, ``benches/model_bench.py``,
which signoff runs once a corner. The script writes four decks into the
run's folder, each on the corner's models (``$SIGNOFF_HEADER``) and on the
cells that signoff supplies (``$SIGNOFF_NETLIST``), which are the extracted
core with its fingers merged and the clock-path leaves as schematics. It runs
them one after another on one thread.

The three block testbenches measure the model's parameters, which the script
writes to ``params.json``. The model then gives its port 1 to 3 loss at
f_LO 200 MHz with the tone at f_LO, and the ``tx`` deck gives the same figure
on the whole circuit. Their difference is ``loss_err_db``, the figure of row
``model_loss``. The model's widest band of 20 dB isolation at f_LO 200 MHz
is ``iso20_band_pct``, the figure of the stretch row ``iso_band``. The
script also prints the model's loss, isolation, match and margin at ratios 1
and 0.8, the noise estimate at ratio 0.8 (``nf32_est_db``), and the code of
best margin at the operating points of the band-end rows (``code_low`` and
``code_high``, held to 0 by rows of the same names). The model's tuning-code
table over the band is left to ``make plots``, which computes it from each
corner's ``params.json`` and keeps it out of CI's time. A deck that
fails, a table that cannot be read or a parameter set that the model refuses
ends the run with an error.

The block testbenches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Deck
     - Circuit and analysis
     - Parameters
   * - ``benches/model/switch.sp``
     - Core alone, gates held static. AC at 10 kHz over a sweep of the
       core's supply, and AC at 200 MHz.
     - ``switch.ron``, ``switch.vth``, ``switch.c_off``
   * - ``benches/model/caps.sp``
     - Core alone, gates held static. AC at 200 MHz with P3 driven.
     - ``c_path``, ``c_node``, ``bank``
   * - ``benches/model/gates.sp``
     - Whole circuit on the testbench fixture, ports idle. Transient of
       40 ns with EN at 10 ns.
     - ``gates.rise``, ``gates.fall``, ``gates.edge``
   * - ``benches/tx.sp``
     - Whole circuit, as in the ``tx`` row, at f_LO 200 MHz and ratio 1.
     - ``tx_loss13_db``

The core reaches the decks only through ``$SIGNOFF_NETLIST``. The script
refuses a deck whose own files define a cell of the netlist again, because
ngspice keeps the first definition of a subcircuit. The caps deck probes
the tuning bank's bottom plates by their extracted names, so the bench needs
the extracted core.

2. Parameters
=============

Each static run drives one port with 1 V AC while the other ports are held,
and two runs that differ in one switch leave every node but one X node
unmoved. The change in a port's current over the change at that node is the
capacitance between them, wiring included. P1 and P2 are held 1 mV either
side of 0 V, because an off switch with exactly 0 V across it took its
capacitances from whichever side the solution left higher, which differed
from path to path (up to 30 fF at X4, ss_hot). The parameters are defined
below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Definition
   * - ``switch.ron``
     - Small-signal resistance of each switch at 10 kHz with its gate at
       vdd, from the path's current and the voltage across the switch (P1 to
       X k, or X k to P2). Both switches of one path are closed at a time.
   * - ``switch.vth``
     - The sweep moves the core's supply from 0 to vdd in 0.1 V steps with
       the path's driver inputs low, so each gate follows the supply. The
       threshold is that of the straight line from vth to vdd that encloses
       the same area as the measured conductance over the sweep, so that a
       linear gate edge passes the same charge. The mean of the eight
       switches is used.
   * - ``switch.c_off``
     - Capacitance between a port and X k with the switch open, from the
       runs with every switch open and with the path's other switch closed.
       The mean of the eight switches is used.
   * - ``c_path``
     - Capacitance between X k and P3, from the runs with every switch open
       and with switch A k closed.
   * - ``c_node``
     - Admittance of each node to ground and to the held ports with every
       switch open and every tuning bit off, less the model's branches at
       that node (path capacitors, off switches, tuning bits). It holds the
       switch junctions and overlaps, the wiring and the MIM bottom plates.
   * - ``bank``
     - ``c_bit`` from the run with the bit on. ``ron_bit`` and ``c_off_bit``
       from the admittance below the bit's bottom plate, which is the MIM's
       current over the plate's voltage, with the bit on and off.
   * - ``gates.rise``, ``gates.fall``
     - 50 % crossings of SA1 to SB4 inside the core, as the circular mean
       over the last three whole periods that end half a period before the
       record does, from the start of that window.
   * - ``gates.edge``
     - Mean 10 to 90 % time of every edge of the eight gates in the window.

An on switch adds its channel charge to P1 or P2 and to its X node, which
``c_node`` leaves out because every switch is open there. The extraction
holds capacitance only, so no parameter carries wiring resistance.

3. Results
==========

The parameters measured at each corner are listed below. Each comes from
``params.json`` of the model bench in the CI run of 659e2ff (release 1.1),
whose files the CI run of f9ad02a repeated byte for byte, on the extracted core (fingers merged) with the clock path as schematics.
Ron and c_off are the means of bank A and of bank B, whose four switches
agree within 0.01 ohm and 0.1 fF. The gap is the widest at 50 % between
adjacent gates of one bank, from the measured rise and fall times. It is a
second reading of the gap that the ``drv`` bench prints as ``gap_ps``, taken
from the model's own timing parameters rather than by pairing edges through
the phase map, and the two agree within 0.2 ps at every corner of the CI
runs of 862127e, 7a6dc50 and 659e2ff. Against release 1.0 (CI run of
7a6dc50) only three rows moved: the gap and the mean edge by 0.1 ps at
most, and each tuning bit's off capacitance (c_off_bit), which the bias
that holds an open plate near VDD - Vt brought from 36, 63 and 145 fF to
38, 61 and 136 fF at tt.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Ron, bank A and B (ohm)
     - 2.792, 2.789
     - 3.900, 3.894
     - 2.721, 2.717
     - 1.524, 1.523
   * - vth (V)
     - 0.486
     - 0.555
     - 0.653
     - 0.419
   * - c_off, bank A and B (fF)
     - 56.0, 53.1
     - 61.3, 49.3
     - 54.8, 53.9
     - 54.7, 54.1
   * - Widest gap at 50 % (ps)
     - 42.8
     - 56.4
     - 54.4
     - 33.8
   * - Mean edge, 10 to 90 % (ps)
     - 53.0
     - 66.6
     - 62.8
     - 41.2
   * - c_path (pF)
     - 19.29
     - 21.56
     - 21.56
     - 17.14
   * - c_node P1, P2, P3 (fF)
     - 926, 1015, 1388
     - 1015, 1100, 1388
     - 972, 1063, 1388
     - 840, 930, 1388
   * - c_node X1 to X4 (fF)
     - 492 to 494
     - 541 to 543
     - 518 to 520
     - 444 to 446
   * - c_bit (pF)
     - 1.044, 2.089, 4.179
     - 1.168, 2.338, 4.676
     - 1.168, 2.338, 4.676
     - 0.926, 1.854, 3.709
   * - ron_bit (ohm)
     - 47.3, 23.7, 11.8
     - 66.3, 33.1, 16.6
     - 46.3, 23.1, 11.6
     - 25.8, 12.9, 6.5
   * - c_off_bit (fF)
     - 38, 61, 136
     - 39, 63, 140
     - 39, 63, 140
     - 37, 60, 133

The model is compared with the transistors below, from the model bench of
the CI run of 659e2ff (release 1.1), whose model settles its own harmonic
count. The
transistor figure is that of the ``tx`` deck, whose core is extracted and
whose clock path is schematic. Row ``model_loss`` is met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Port 1 to 3 loss, model (dB)
     - 3.993
     - 4.188
     - 4.100
     - 3.841
   * - Port 1 to 3 loss, transistors (dB)
     - 3.955
     - 4.077
     - 4.062
     - 3.797
   * - ``loss_err_db`` (at most 0.5)
     - 0.038
     - 0.111
     - 0.038
     - 0.043
   * - ``iso20_band_pct``, model (stretch, at least 10)
     - 14.8
     - 13.3
     - 13.2
     - 16.3
   * - Port 1 to 2 isolation at ratio 0.8, model (dB)
     - 28.1
     - 23.6
     - 23.7
     - 28.4
   * - ``nf32_est_db`` at ratio 0.8, model estimate (dB)
     - 1.26
     - 1.58
     - 1.14
     - 1.02

The CPU time of each run, taken by ``/usr/bin/time`` around ``signoff sim``
while other simulations shared the machine, is listed below. The decks'
share is mostly the ``tx`` transient, and the script's share was then
mostly the model's code table, which has since moved to ``make plots``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - CPU time (s)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Decks (``cpu_spice_s``)
     - 180
     - 162
     - 168
     - 331
   * - Script and model (``cpu_python_s``)
     - 65
     - 56
     - 68
     - 104
   * - Whole run, signoff included
     - 260
     - 232
     - 250
     - 450

4. Planted Fault
================

The fault ``drv_a3_small_middle`` instantiates the middle stage of bank A
driver chain 3 as the first-stage cell ``tumrin_drv_inv1``. Gate A3 then
rises about 90 ps and falls about 70 ps late at tt, which opens the gap
before it and makes it overlap A4. Row ``drv_gap`` catches it at every
corner, as listed below (``drv`` on a patched copy, ``signoff sim
signoff/tumrin.toml drv --corner C --samples 0``). These runs, and the model
runs below, were made on release 1.0, before the phase buffer's first
pull-down was enlarged (commit 7a6dc50). The CI run of 7a6dc50 catches the
fault at every corner with gaps of 99.8 to 201.3 ps, and the model runs
below were not repeated.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure with the fault
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``drv.gap_ps`` (at most 60)
     - 129.6
     - 168.4
     - 190.5
     - 101.0
   * - ``drv.clear_ps`` (at least 0)
     - -51.2
     - -71.6
     - -54.5
     - -41.1

The slip moves the model's figures through the gate timing. The bench
``model`` was run at tt on a patched copy, and its figures are compared
with the clean run below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure at tt
     - Clean
     - Fault
     - Change
   * - Port 1 to 3 loss at ratio 1, model (dB)
     - 3.983
     - 4.647
     - +0.66
   * - Port 1 to 3 loss at ratio 1, transistors (dB)
     - 3.943
     - 5.321
     - +1.38
   * - ``loss_err_db`` (dB)
     - 0.040
     - 0.675
     - +0.63
   * - Port 1 to 2 isolation at ratio 0.8, model (dB)
     - 28.07
     - 31.82
     - +3.75
   * - Port 1 to 3 loss at ratio 0.8, model (dB)
     - 1.906
     - 2.250
     - +0.34
   * - ``iso20_band_pct``, model (%)
     - 14.7
     - 16.3
     - +1.6

The model follows about half of the transistors' loss increase under the
fault, so row ``model_loss`` fails at tt with the fault as well. The model
gives one edge time to every gate, but a 65 ps edge in place of the mean
moves its loss by less than 0.01 dB, and the model's figure is converged in
its harmonic count, so the cause lies elsewhere and was not found.
