..  -------------------------------------------------------------------------
..  history.rst: releases, hand runs and their records
..  -------------------------------------------------------------------------

===============
Release History
===============

1. Releases
===========

Each release and what it added are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Release
     - Contents
   * - 0.1
     - Every block as first-cut transistors, every testbench, and the whole
       circuit circulating at tt.
   * - 0.2
     - The measurement repairs of the review of release 0.1, every corner and
       the mismatch rows closed, and the switch core drawn in Magic, passing
       DRC and LVS, and simulated extracted in every whole-circuit row.
   * - 1.0
     - The harmonic transfer-matrix model held to the transistors at every
       corner, the band's two ends, clock feedthrough in ``tx``, the band
       sweep, the fourth planted fault and the datasheet. The shortest bench
       of each block run once at six crossed corners, and the case that
       failed there mended and held as a row.
   * - 1.1
     - Room in CI, the clock-loss guard, the rated TX level with the core's
       device voltages, lower clock feedthrough, the tuning bits biased off,
       the model's truncation check, and ``make`` passing on pending misses.

2. Release 1.0 Sign-off Runs
============================

The CI run of release 1.0 on a fresh clone of 862127e took 200 CPU-minutes
(11,884 s user, 96 s system) and 38 min 59 s wall, with two
configurations. The last run to finish was the ``circ`` row at the band's
high end at ff_cold (332 s), which ran alone for its last minutes. An
earlier CI run of that release, with eight whole-circuit runs at a time in
place of six, the sampled isolation row on the full ``circ`` deck, a 50 ns
``tx`` tail and the model's code table inside the bench, took about 290
CPU-minutes by the runs' start and end times (not timed by
``/usr/bin/time``), because each run then took up to 1.5 times the CPU time.

One ``tx`` run on the extracted core at tt took about 4 min 27 s with a
device a finger and about 1 min 48 s with the fingers merged (release 0.2,
one thread), so the whole-circuit rows use the merged extraction.

The CI run on a fresh clone of 7a6dc50, which changed one device of the
phase buffer and added the crossed-corner configuration, took 187
CPU-minutes (11,123 s user, 85 s system) and 34 min 8 s wall. Its per-run
times were not kept. The release runs of that commit are listed below.
``signoff run --release`` was run on the three configurations in the CI
clone after the CI run, side by side (six, one and one cores), while
``make sweep`` ran beside them.

.. list-table::
   :header-rows: 1
   :widths: 24 64 12

   * - Configuration
     - Last line
     - Exit
   * - ``signoff/core.toml``
     - ``SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals``
     - 0
   * - ``signoff/crossed.toml``
     - ``SIGNOFF PASS crossed: 2 passed; not applicable: logic, liberty,
       arcs, reference, rebuilt, goals, faults``
     - 0
   * - ``signoff/tumrin.toml``
     - ``SIGNOFF OPEN tumrin (not signed off): 2 passed; open: spec; not
       applicable: logic, liberty, arcs, reference, rebuilt, goals``
     - 0

Those release runs printed the same figures as the CI run (every value of
the three ``spec/values.csv`` tables compared equal) and caught the same
four faults. The whole circulator stayed open on ``iso12`` and
``iso12_mm`` only.

In that run ``rx_duty_mm`` was met with 0.006 % to spare at its worst
sample (sample 7), ``drv_gap`` was 56.3 ps at ss_hot against 60 ps, and
``circ_low`` had its least margin, 0.95 dB, at ff_cold, where the port 3
match sets it.

The fourth planted fault (``drv_a3_small_middle``) moved the model's port
1 to 3 loss at f_RF = f_LO by +0.66 dB at tt in release 1.0, while the
transistors moved by +1.38 dB (design review, section 4).

3. Crossed Corners
==================

The four locked corners pair slow transistors with high resistors and MIM
and the low supply, and fast ones with low passives, the high supply and
the cold. ``make crossed`` runs each block's shortest bench once, outside
CI, at six corners that cross them inside the specification's ranges: ss at
-40 C with low passives (ss_cold_rclow) or at 1.98 V (ss_cold_hv), ss at
85 C with low passives (ss_hot_rclow), ff at 85 C and 1.62 V with low or
high passives (ff_hot_lv, ff_hot_lv_rchigh), and ff at -40 C and 1.98 V
with high passives (ff_cold_rchigh). The benches are ``rxloop``,
``rxduty``, ``div``, ``drv``, ``idle``, ``circ`` at its three operating
points, ``model`` and, for the core alone, ``core``.

The first such run (the same two commands by hand, on f322565) met every
row at every crossed corner. Its least clearance between adjacent switch
gates was 11.7 ps at ss_cold_rclow, below the 15.3 ps of ff_cold, where the
mismatch row samples. Twelve mismatch samples of ``drv`` at ss_cold_rclow,
run by hand with ``signoff sim ... drv --samples 12``, then showed the
gates overlapping: -3.85 ps at worst, 7 samples below 0. The cause was the
phase buffer's first pull-down, a 0.75/0.15 um nfet whose mismatch moved
the end of a phase by up to 12.6 ps. It is now 1.15/0.3 um (Design
Failures, section 1), and the case is held in CI by the row
``drv_clear_mm_rclow`` of ``signoff/crossed.toml``, with its own corner.
Mismatch samples of ``rxloop`` at ss_cold_rclow gave a free-running margin
of 1.18 at worst (1.24 at ss_cold), met. Twelve samples of ``drv`` at
ff_hot_lv_rchigh in the same run showed the widest gap reaching 69.7 ps
(56.0 ps nominal) before the change. No row samples the gap.

``make crossed`` was run again on the sources of 7a6dc50 and met every row
at every crossed corner. Its tables are in ``doc/crossed_corners.md``. The
least margins there are 2.36 dB for ``circ`` (ss_hot_rclow), 1.12 dB for
``circ_low`` (ss_cold_rclow), 4.13 dB of loss for ``core_loss13``
(ss_hot_rclow), 52.0 ps of gap (ff_hot_lv_rchigh) and 18.6 ps of clearance
(ff_hot_lv). The ``div`` bench also prints a flag, ``first_ok``, that no
row holds: 1 when the first phase is whole and no two adjacent
phase-generator outputs are above 0.55 V together in the first two periods
after EN. It read 0 at ff_hot_lv (0.561 V) and ss_hot_rclow (0.604 V), and
read 0 at ss_cold_rclow and ss_hot_rclow before the change. It read 1 at
every locked corner (0.39 to 0.53 V in the CI run of 7a6dc50). The switch
gates behind those outputs kept 18.6 ps of clearance or more at every
crossed corner (``drv_clear``), so this is listed in the design failures
and not mended. ``make crossed`` ran 78 simulations of the whole circuit or
the clock path and six of the core in about 22 minutes on 7 cores. The sum
of their run times, from each run folder's first and last file, was 124
minutes for the whole circuit and clock path and 7 minutes for the core.

4. Band Sweep
=============

The band sweep of ``make sweep`` (transistors at tt, code 0, f_LO of 125,
200 and 300 MHz at ratios from 0.6 to 0.9) is in ``doc/band_sweep.csv``,
with the point that ``circ`` cannot read written as failed. ``make plots``
compares the model with it (``doc/band_sweep_model.csv``). Both were made
on the sources of 7a6dc50, the plots from its CI run. The sweep shared the
machine with the release runs of section 2, so the run time that its table
records (2863 CPU-seconds, 1128 s wall) is longer than it would be alone.

5. Release 1.1 Runs
===================

The first CI run of release 1.1 (``.ci/run`` on a fresh clone of 9762b52,
timed by ``/usr/bin/time``) ended with exit 2, because row ``tx_rated``
read -12.0012 dBm against its -12 dBm limit. The level had been read from
the tone at the source, which the record gives about 0.001 dB low.
``txstep`` now takes each step's level as the deck sets it, and checks the
tone at the source against it within 0.05 dB. That run took 280 CPU-minutes
(16,833 s user, 121 s system) and 52 min 48 s wall, while hand runs of
``tx``, ``drv`` and ``div`` on other copies of the design shared the
machine, and its model bench at ff_cold took 415 s of deck CPU time against
195 to 225 s at the other corners. Its figures equal those of the second
run in every row but ``tx_rated``.

While the second run was prepared, the single-thread CPU time of one run
was compared on copies of release 1.0 (ee2a96c) and release 1.1, each with
the other machine load of the time. ``div`` at ss_hot took 120 s on release
1.0 and 149 s on release 1.1, ``drv`` at tt 63 s and 71 s, and ``tx`` at tt
168 s and 186 s. A copy of release 1.1 without the clock-loss guard took
157 s for the same ``tx`` run, and one without the tuning-bit bias 175 s, so
most of the rise comes with the guard. The figures of those runs vary by
about 10 % with the load.

The rated TX level at ss_hot, ss_cold and ff_cold was read by hand with
``signoff sim signoff/tumrin.toml txstep --corner ss_hot,ss_cold,ff_cold
--at flo=2e8 --at ratio=0.8`` on commit 40e6098, whose core, drivers and
bias are those of the release (datasheet, section 10).

6. CI Run Time
==============

The CI run of 659e2ff took 255 CPU-minutes against the 180 that let CI
finish within two hours on a machine with only 2 cores. The runs below,
made by hand on 2765149 and ae696e7 (whose ``tx`` deck is the same outside
mismatch samples), looked for where that time goes. Each is one ngspice
run on one thread, timed by ``/usr/bin/time`` around ``signoff sim``; the
times in brackets are when each ended, in UTC, to within two minutes.

The time of one run depends on what else the machine is running. The same
``tx`` run (tt, f_LO 200 MHz, tone at f_LO, ``--samples 0``) took the CPU
times below, between 01:57 and 03:42 UTC on 21 December 2026. The machine
is a virtual one with 8 vCPUs, and other load on its host is not seen from
inside it: the pairs run two at a time took 116 and 125 s (ending at 02:06)
and 148 and 152 s (ending at 03:42), with the machine otherwise idle both
times.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Runs at once
     - CPU time of each ``tx`` run
   * - 1
     - 114 s (01:59), and 109 s (03:35)
   * - 2
     - 116 and 125 s (02:06), and 148 and 152 s (03:42)
   * - 3
     - 128, 136 and 157 s (02:09)
   * - 4
     - 157, 159, 160 and 165 s (02:04)
   * - 6
     - 173 to 186 s (03:40)
   * - 8 (CI run of 659e2ff)
     - 154 s on average over its 17 ``tx`` runs

CI therefore runs two simulations at a time, as a 2-core machine would, and
the three configurations one after another (``make check``, ``JOBS=2``).
The decks were cut where the rows' figures hold:

- The 12 mismatch samples of ``iso12_mm`` run ``tx`` on a 185 ns timeline
  in place of 335 ns (the deck reads ``MC_MM_SWITCH``, which the sign-off
  header sets to 1 for sampled runs alone). Against the whole timeline each
  sample's isolation moved by -0.037 to +0.013 dB, and the worst of the 12
  from 8.055 to 8.018 dB. A timeline of 215 ns with EN at 50 ns moved three
  samples by -0.035 to +0.017 dB, no nearer, so the shorter one was kept.
- The 24 mismatch samples of ``drv`` (``drv_clear_mm`` at ff_cold and
  ``drv_clear_mm_rclow``) run EN at 10 ns and stop at 45 ns in place of 20
  and 60 ns. Each sample's clearance moved by 0.24 ps or less.
- ``div`` steps up to 10 ps in place of 2 ps, in about a third of the time.
  ``iq_err_deg`` moved by 0.001 deg or less and the phase gaps by 0.3 ps or
  less at the four corners; the start-up overlap, a peak, moved by up to
  50 mV.
- ``rxduty`` steps up to 20 ps in place of 10 ps. One run at tt, 400 MHz,
  0.2 V took 39 s against 76 s, and the duty moved by 0.042 % or less over
  its 17 cases at the four corners. At tt and 600 MHz, 5 ps gave 50.140 %,
  10 ps 50.134 % and 20 ps 50.092 %.

Tried and not kept: steps of up to 20 ps in ``drv`` (``clear_ps`` moved by
-3.9 ps at ff_cold), steps of up to 50 ps in ``guard`` (trip time moved by up
to 0.03 ns, hold level by up to 1.1 mV), and ngspice's KLU and Sparse solvers
in ``tx`` (loss moved by up to 0.02 dB and the port 1 match by up to
0.04 dB). The clock-loss guard costs about a fifth of an ``rxduty`` run: 76 s
with it and 61 s with the guard's place taken by a 1 ohm tie, at tt,
400 MHz, 0.2 V.

A CI run of ae696e7, which had every change above but the short ``drv``
samples, was stopped after 57 minutes, so that the runs on ``drv`` could use
the machine; its figures were not kept. The CI run of f9ad02a (``.ci/run``
on a fresh clone with ``../shared`` beside it and an empty HOME, timed by
``/usr/bin/time``) ended with exit 0: 228 tests passed, ``signoff/core.toml``
and ``signoff/crossed.toml`` SIGNOFF PASS, ``signoff/tumrin.toml`` SIGNOFF
OPEN on the rows listed in ``signoff/pending``, and all five faults caught.
It took 179.9 CPU-minutes (10,698 s user, 97 s system) and 1 h 32 min 6 s
wall. Against the run of 659e2ff only ``iso12_mm``, ``drv_clear_mm``,
``drv_clear_mm_rclow``, ``div_iq`` and the duty rows moved, by the amounts
given above (the 12 samples of ``rx_duty_mm`` by -0.031 to -0.008 %); the
model's parameter files were repeated byte for byte. The short ``drv``
samples took 40 to 49 s each against 43 s for the nominal ``drv`` run at
ff_cold, so the time they save is not seen in this run. The README lists
each bench's CPU time in that run.

7. Release 1.2 Runs
===================

Release 1.2 draws the receiver, the divider with its guard, the phase
generator, the driver chains and the top cell, and simulates every
whole-circuit row on the merged extraction of the whole IP. The hand runs
below were made while it was built, each one ngspice run on one thread.

The run time of the extracted IP was measured first. One ``tx`` run at tt
(f_LO 200 MHz, tone at f_LO, whole timeline) on b30f2bb, with the clock
path as schematics, and the same run on dc9c257, with the whole IP
extracted and merged (1,243 capacitors against 147 for the core alone),
took 104.8 and 127.5 s of CPU time through ``signoff sim``, side by side.
The ngspice runs inside took 94.5 and 96.3 s (15,807 and 13,956 time
points, 68,099 and 59,597 iterations), so the extracted IP simulates as
fast as the schematic clock path, and the rest was the tool's own
extraction of the listed cells before the run.

CI had no room left (179.9 CPU-minutes on f9ad02a), and the release adds
five configurations, the drawn blocks in the block benches and a rebuild
of the layout and extraction under each fault. Room was made in the tone
decks, each change measured against the deck before it:

- ``circ`` runs 263 ns in place of 350 ns, one 80 ns common period a
  window at the band's low end and three at 0.8 f_LO. At tt its three
  margins moved by +0.014, +0.006 and -0.001 dB and at ff_cold by
  -0.002, +0.001 and -0.003 dB (817eed3, clock path as schematics). Its
  three tt runs took 47 to 90 s, with three at once, against 103 s and
  more before.
- ``tx`` at f_LO 200 MHz, the model bench's ``tx`` deck among them, runs
  the 185 ns timeline that release 1.1 gave its mismatch samples. On the
  drawn IP at tt the loss moved by +0.015 dB, the isolation by
  +0.046 dB, the wake-up by +0.3 ns, the power by +0.013 mW and the
  feedthrough by +0.04 dB (c30d425). The run at f_LO 100 MHz keeps the
  whole timeline, whose 10 ns common period does not fit the short one.
- ``ant`` runs 200 ns in place of 350 ns, 14 whole common periods a
  window. On the drawn IP at tt the loss moved by +0.0016 dB and the match
  by -0.007 dB (2c8b916). Release 1.1 saw the match move by up to 0.06 dB
  with 180 ns, and kept the whole timeline then.

Once the clock path was drawn, its gate timing missed the rows that the
schematic met (``drv_gap`` 89.6 ps and the new ``gate_skew`` 41.5 ps at
ss_hot on dc9c257). Three attempts on the drawn divider, phase generator and
top cell took the skew to 19.1 ps and the gap to 85.9 ps at ss_hot, and are
recorded in Attempts, section 5. The drawn receiver misses ``rx_duty_mm``
at one mismatch sample (Design Failures, section 3).

The CI run of edf6f5c (``.ci/run`` on a fresh clone with ``../shared``
beside it and an empty HOME, timed by ``/usr/bin/time``) ended with exit 2.
234 tests passed, ``signoff/core.toml``, ``crossed.toml``, ``div.toml``,
``drv.toml``, ``phgen.toml``, ``rx.toml`` and ``top.toml`` ended SIGNOFF
PASS, and ``signoff/tumrin.toml`` SIGNOFF FAIL on ``rx_duty_amp``
(49.43 % at ss_cold), ``rx_duty_rate`` (49.22 % at ss_cold, 600 MHz) and
``ckstop_gates`` (1.67 V at ss_cold), which the drawn IP misses, and on
``model_loss``, ``code_low`` and ``code_high``, whose model bench stopped at
ss_cold because its gate deck found the gates not switching for a whole
period before its steady window. The first three were listed in
``signoff/pending`` after the run. The gate deck's record now runs to 50 ns
in place of 40 ns, and ``signoff sim`` of ``model`` at the four corners on
that deck met ``model_loss`` (0.010 to 0.089 dB), ``iso_band``,
``code_low`` and ``code_high``, outside CI. All six faults were
caught. It took 227.1 CPU-minutes (13,492 s user, 132 s system) and 1 h
58 min 9 s wall, on a host that ran the core's unchanged bench at 41 to
53 s a run against 25 to 36 s in the run of f9ad02a. The README lists each
bench's CPU time in that run.

8. Start-up at the Band's High End
==================================

EN is asynchronous to the clock, but every whole-IP bench raised it at
20 ns against a clock started at 1 ns. At ss_hot with the 600 MHz clock of
the band's high end, EN raised at seven other times across one clock
period stopped the divider after one I edge. Row ``circ_high_en`` runs
``circ`` at f_LO 300 MHz, ratio 0.85 and code 0 at ss_hot, with EN at
20 ns plus 0 to 7 eighths of the 1.667 ns clock period. On f09a765, which
added it, the 20 ns point circulated with 2.25 dB of margin and the other
seven gave -24.64 dB (``signoff sim signoff/tumrin.toml circ --corner
ss_hot``). The cause and the repair are in Design Failures, section 1.

Each candidate was first run on the whole IP's merged extraction for 60 ns
with EN at the eight times, at ss_hot and then at every crossing of tt, ss
and ff with 1.62 and 1.98 V and -40 and 85 C and at tt (104 points),
reading whether I still toggled over the last 15 ns. These hand runs are
not kept. The old divider stopped at ss_hot alone, at all eight EN times.
Input stacks 2.5 times wider stopped there too. Keepers without clock
devices (4861f25) toggled at all 104 points and at 170 and 700 MHz at
ss_hot, and met ``circ_high_en`` with 2.211 to 2.221 dB. A sign-off run of
that drawing by hand met ``rx_duty_amp`` and ``rx_duty_rate`` but moved
``rx_duty_mm`` from 50.753 to 50.779 %. With the latches' clock devices
widened to keep the receiver's load (2934ae3) the divider toggled at all
104 points again, and ``rxduty`` gave ``rx_duty_mm`` 50.770 % at tt, and
``rx_duty_amp`` 49.60 % and ``rx_duty_rate`` 49.47 % at ss_cold.

``make start`` on 2934ae3 (its documents being edited, so the table names
the tree dirty) ran ``circ`` at the 104 points through ``signoff sim`` on
the whole IP's merged extraction. The IP circulated at every one, with
margins of 2.250 to 2.542 dB, the least at ss_hot (Start-up at the band's
high end).

The steady window of the ``drv`` measure was moved at the same time
(128d56b), because with the divider variants that were left out it cut a
gate's pulse at ss_cold_rclow and under the fault ``drv_bank_b_phase``
(Design Failures, section 2). On the records of the hand sign-off run of
4861f25 its figures moved by 0.8 ps or less.

The CI run of 2934ae3 (``.ci/run`` on a fresh clone with ``../shared``
beside it and an empty HOME, timed by ``/usr/bin/time``, with
``make check`` running the whole circulator's configuration in one lane
and the seven others in a second) ended with exit 0 in 34 min 0 s. 235
tests passed, the seven other configurations ended SIGNOFF PASS and
``signoff/tumrin.toml`` SIGNOFF OPEN on the rows of ``signoff/pending``
alone, and all six faults were caught. ``circ_high_en`` was met with 2.25
to 2.26 dB, ``circ_high`` with 2.26 to 2.54 dB and ``div_toggle`` at
700 MHz. ``rx_duty_amp`` was met (49.60 % at ss_cold), ``gate_skew`` fell
to 20.8 ps and ``div_iq`` to 0.10 deg. ``iso12_mm``, which is out of reach,
gave no value at sample 2, whose gain in window A moved 0.052 dB from one
common period earlier where the measure allows 0.05 dB. It took 76.9
CPU-minutes (4,542 s user, 73 s system). The host ran each bench 3 to 4
times faster than in the run of edf6f5c, and ``make start`` ran beside it
at the lowest priority for its first 22 minutes.
