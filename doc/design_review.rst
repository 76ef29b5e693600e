..  -------------------------------------------------------------------------
..  design_review.rst: findings against the plan and their coverage
..  -------------------------------------------------------------------------

=============
Design Review
=============

1. Findings
===========

The plan was reviewed before circuit design by reviewers who had no part in
it. A second reading of the plan and the specification added two cases
(DR8 and DR9), which were worked through by hand and not simulated. Each
finding is listed below with its failing case, its severity, the fix, and the
test or run that covers it in this release. Figures in the failing cases
come from the reviewers' hand and ideal-switch calculations, not from
simulations of this design. Row names are those of the sign-off
configuration, and tests are in the measurement test suite.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - Loss at f_RF = f_LO passes 4.5 dB at ss_hot, because every switch is
       open during the non-overlap gaps and a gap made of gate delay doubles
       from ff_cold to ss_hot (4.76 dB with Ron 8 ohm and a 120 ps gap).
     - Switches of 270 um for Ron of 4.5 ohm or less at ss_hot, gate edges
       within 80 ps, a gap at 50 % of 60 ps or less, and no overlap at 0.55 V.
     - Rows ``loss13`` and ``loss32`` at every corner on the extracted core.
       The driver testbench ``drv`` with rows ``drv_gap``, ``drv_clear`` and
       ``drv_edge`` at every corner, and ``drv_clear_mm`` (12 mismatch
       samples at ff_cold). Row ``core_loss13`` on the drawn core alone.
   * - DR2
     - high
     - At f_RF = f_LO the image at -f_LO folds onto the tone through the
       second clock harmonic, so one reading depends on the tone phase once
       the four phases are unequal.
     - ``tx`` and ``ant`` read two windows with the tone 90 degrees apart.
       The measure splits the direct term from the image term and prints the
       worst phase.
     - Tests ``test_split_known_direct_and_image``, ``test_tx_known_terms``
       and ``test_ant_known_terms``. Row ``iso12_mm``. The model
       computes the same split (row ``model_loss`` at every corner), and
       the model's time-domain test checks its image term.
   * - DR3
     - medium
     - A receiver duty of 48 % shifts the divider's quadrature by 3.6
       degrees.
     - Duty of 50 +/- 0.5 % at the divider's clock pins, and 1 degree of I/Q
       error for the divider itself.
     - Rows ``rx_duty`` (``rxduty``) and ``div_iq`` (``div``) at every
       corner, and ``rx_duty_mm`` (12 mismatch samples at tt).
   * - DR4
     - medium
     - With EN low and no clock, the synchroniser kept its state, so one
       switch of each bank could stay closed and tie P1 and P2 to P3.
     - EN low clears both synchroniser flops at once and gates every phase
       low. Release stays synchronous.
     - Testbench ``idle`` (power-up with EN low, and EN falling after the
       clock stops), row ``idle_gates`` at every corner.
   * - DR5
     - medium
     - The cross-coupled receiver free-runs with no clock when
       R_f (gm_x - g_o) exceeds 1 + C_L/C_t, and a single loop break and a
       duty test both pass it.
     - The pair is kept below the bound, with the ratio printed. The phase
       margin is the smaller of the common and the differential mode.
     - Rows ``rx_pm``, ``rx_start`` and ``idle_edges`` (1 us of static
       clock) at every corner, and ``rx_osc_mm`` on the free-running margin
       (12 mismatch samples at ss_cold).
   * - DR6
     - medium
     - Magic extracts one device per finger, so a core with narrow fingers
       makes every whole-circuit run several times slower.
     - Wide fingers, and the extracted ``tx`` time measured before the
       release 0.2 budget is set.
     - The core is drawn with the schematic's wide fingers, and extracts to
       206 transistors. One extracted ``tx`` run at tt took about 4 min 27 s
       on one thread with a device a finger, so whole-circuit rows use the
       extraction with each transistor's fingers merged (about 1 min 48 s,
       loss within 0.02 dB). Both times and the CI wall time are in the
       README.
   * - DR7
     - low
     - The P1dB stretch of 0 dBm is unlikely with ports at 0 V and grounded
       switch bodies, because off switches conduct once a path node falls
       below about -0.5 V.
     - The datasheet states the expected compression and its mechanism. The
       measure fails when the sweep ends without compression or compresses
       at its first step.
     - Row ``p1db`` (stretch). Tests ``test_p1db_known``,
       ``test_p1db_fails_without_compression`` and
       ``test_p1db_fails_at_first_step``.
   * - DR8
     - medium
     - A circuit that ignores EN, or leaves switches closed while disabled,
       meets every locked row: wake-up reads zero or less because the gain is
       already steady when EN rises, and loss, isolation and power are read
       with EN high.
     - The wake-up measure fails when the gain before EN is within 10 dB of
       its steady value. Project rows hold the idle gates and the receiver's
       static-clock edges at every corner.
     - Test ``test_wakeup_fails_with_gain_before_enable``. Rows
       ``idle_gates`` and ``idle_edges`` at every corner.
   * - DR9
     - medium
     - Mismatch is judged only at f_RF = f_LO, where the isolation row is
       expected to fail anyway, so a mismatch sample that makes adjacent
       phases overlap and ruins isolation at 0.8 f_LO blocks nothing.
     - A binding project row holds port 1 to 2 isolation at 0.8 f_LO over
       the same 12 fixed-seed samples at tt.
     - Row ``iso12_op_mm`` (``circshort``, the ``circ`` testbench with one
       common period a window, 12 samples, at least 12 dB).

2. Review of Release 0.1
========================

Release 0.1 was reviewed after it landed. Its netlists, testbenches and
records were read, the measurement package was fed synthetic records, and
the circuit was run at tones and clock rates that no row covered. Each
finding is listed below with the fix in release 0.2 and the test or run that
covers it. Tests are in the measurement test suite, and their synthetic
records are written by the generator in ``tests/cases``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - The gate-timing measure paired a fall only with a rise within an
       eighth of a period, so a gate on the wrong phase printed a passing
       40 ps gap, and a gate 700 ps late printed 40 ps.
     - Each fall is paired with the rise of the gate that the phase map
       names next, searched over the whole period. A missing or extra pulse,
       or bank B not one quarter ahead of bank A, fails. A gate on the wrong
       phase prints its true gap and overlap, so the rows fail on a figure.
     - Tests ``test_drv_wide_gaps`` (600 and 700 ps),
       ``test_drv_late_gate_prints_gap_and_overlap``,
       ``test_drv_gate_on_wrong_phase_prints_gap_and_overlap``,
       ``test_drv_swapped_gates_print_gap_and_overlap``,
       ``test_drv_bank_b_on_bank_a_phases_fails`` and
       ``test_drv_extra_pulse_fails``. Planted fault ``drv_bank_b_phase``
       (row ``drv_clear``).
   * - R2
     - medium
     - Wake-up took its steady gain from window A unchecked, so a gain
       settling with a 60 ns time constant printed 124.7 ns.
     - The measure fails unless window A agrees within 0.05 dB with the same
       window one common period earlier.
     - Tests ``test_wakeup_fails_when_window_a_has_not_settled`` (60 ns time
       constant) and ``test_wakeup_check_sees_a_gain_falling_into_window_a``.
   * - R3
     - medium
     - P1dB counted compression from the first step unchecked, so a limiter
       with a true P1dB of -0.36 dBm printed +0.14 dBm, and a sweep already
       compressed at its first step printed a figure.
     - The first two steps must agree within 0.1 dB, and the linear gain is
       taken from them.
     - Tests ``test_p1db_tanh_limiter`` (-0.41 dBm printed against -0.36 dBm)
       and ``test_p1db_fails_when_the_sweep_starts_compressed``.
   * - R4
     - medium
     - A record cut inside window B still parsed, and a supply current of the
       wrong sign printed -7.2 mW against a maximum.
     - Every deck writes its stop time as the column ``v(tstop)``, and a
       record must reach it and end with a newline. A mean supply power of
       zero or less fails.
     - Tests ``test_cut_inside_a_line_fails``,
       ``test_cut_inside_the_last_number_fails``,
       ``test_cut_at_a_line_inside_window_b_fails``,
       ``test_missing_vector_fails`` (the stop-time column) and
       ``test_flipped_supply_current_fails``.
   * - R5
     - medium
     - ``tx`` could not run at ratio 0.8 (EN rose inside the 25 ns common
       period), and the fixed 50 ns windows refused common periods of 80 and
       100 ns.
     - EN rises at 50 ns in ``tx``. Each window holds as many whole common
       periods as fit after its settling, so ``tx`` reads common periods up
       to about 50 ns and ``circ`` and ``ant`` up to about 100 ns.
     - Tests ``test_tx_at_ratio_08_on_the_deck_timeline``,
       ``test_tx_needs_a_common_period_before_enable``,
       ``test_circ_known_ports_and_margin`` (ratios 0.8, 0.85 and 0.7) and
       ``test_circ_windows_hold_whole_long_periods``. ``tx`` at ratio 0.8
       and ``circ`` at 0.85 (200 MHz) and 0.7 (125 MHz) ran at tt on the
       schematic (margins 2.42 and 2.02 dB). Rows ``circ_low`` and
       ``circ_high`` read common periods of 80 ns and 66.7 ns in ``circ`` at
       every corner on the extracted core, and test
       ``test_circ_reads_the_band_ends`` holds their windows.
   * - R6
     - high
     - The band's low end fails at f_LO = 85 MHz.
     - The band is stated as f_RF of 85 to 250 MHz, reached with f_LO of
       about 120 to 300 MHz.
     - Rows ``circ_low`` (f_LO 125 MHz, ratio 0.7, f_RF 87.5 MHz) and
       ``circ_high`` (f_LO 300 MHz, ratio 0.85, f_RF 255 MHz) with code 0 at
       every corner on the extracted core. The least margins are 0.95 dB
       (low end, ff_cold, port 3 match) and 2.40 dB (high end, ss_hot, port
       3 to 2 loss) in the CI run of 7a6dc50. The band sweep of ``make sweep`` at tt.
   * - R7
     - medium
     - Nothing measures the spikes that every switch edge puts on the ports,
       estimated at about -31, -27 and -25 dBm at P3 at 4, 8 and 12 f_LO
       (200 MHz, ss_hot).
     - ``tx`` stops its tone for a 40 ns tail and prints the clock
       feedthrough at each port, the power into 50 ohm of every f_LO
       harmonic up to 4 GHz.
     - Figures ``ft_p1_dbm``, ``ft_p2_dbm`` and ``ft_p3_dbm`` in every ``tx``
       run, so at every corner of rows ``loss13`` and ``wakeup``. Tests
       ``test_tx_feedthrough_known_levels``,
       ``test_tx_feedthrough_follows_a_harmonic_to_its_port``,
       ``test_tx_cut_before_the_tail_fails`` and
       ``test_tx_tail_with_no_whole_period_fails``.
   * - R8
     - low
     - The 64 MIM bottom plates on P3 carry 0.5 to 0.7 pF to substrate, and
       the schematic had 40 fF.
     - The drawn core is extracted, which puts 1.22 pF from P3 to VSS.
     - Every whole-circuit row simulates the extracted core.
   * - R9
     - medium
     - Mismatch was applied only to the isolation rows.
     - The duty, the driver clearance and the receiver's free-running margin
       are sampled.
     - Rows ``rx_duty_mm`` (tt), ``drv_clear_mm`` (ff_cold) and
       ``rx_osc_mm`` (ss_cold), 12 fixed-seed samples each, on short decks.
   * - R10
     - low
     - Several tests could not fail: the sign test negated every node, no
       test fed NaN, the wake-up test's gain before EN equalled the steady
       gain, and a wrong-sign current was expected to print -5.4 mW.
     - One port is negated, NaN and inf are fed, and a wrong-sign current
       fails. The measure still refuses a gain before EN that is within
       10 dB of steady (DR8), so an early gain 5 dB below steady is a case
       that must fail, and the known settling starts 20 dB below steady.
     - Tests ``test_flipped_port_1_moves_the_match``,
       ``test_flipped_port_3_moves_the_antenna_match``,
       ``test_nan_and_inf_fail``, ``test_wakeup_fails_with_gain_before_enable``
       (early gain at steady, +6, -1 and -5 dB),
       ``test_wakeup_known_settling_from_20db_low`` and
       ``test_flipped_supply_current_fails``.
   * - R11
     - medium
     - Nothing showed that the synchroniser was cleared after the clock
       stopped and EN fell.
     - ``idle`` prints the highest ENS from 5 ns after EN falls with the
       clock stopped.
     - Row ``idle_ens`` (0.1 V or less) at every corner. Tests
       ``test_idle_ens_stuck_high_prints_its_level``,
       ``test_idle_ens_worst_in_either_order`` and
       ``test_idle_ens_read_from_5ns_after_en_falls``.

3. Review of the Plan for Releases 0.2 and 1.0
==============================================

The plan's changes for releases 0.2 and 1.0 were reviewed before the work
began. Each finding is listed below with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - P1
     - high
     - The sampled rows, faults, band rows, model and extracted core would
       take CI to about 350 CPU-minutes.
     - Sampled rows and faults use short decks, the whole-circuit rows use
       the merged extraction, and CI runs two simulations at a time, the
       configurations one after another.
     - The CI run's CPU time, recorded in the README with each bench's time.
   * - P2
     - high
     - A fault that cuts the synchroniser's clear is caught by no bench, and
       swapped MIM plates move ``core_loss13`` by 0.001 dB.
     - The divider fault takes Q and QB from the wrong latch outputs, and
       the layout fault is judged by LVS.
     - Planted faults ``div_q_wrong_latch`` (row ``div_iq``) and
       ``core_mim_swap`` (LVS of the core). Row ``idle_ens`` (R11).
   * - P3
     - medium
     - The 350 ns ``tx`` deck cannot read a common period of 80 or 100 ns
       with EN after one period.
     - ``tx`` reads common periods up to about 50 ns, and the band rows use
       ``circ``.
     - As R5.
   * - P4
     - medium
     - A deck that includes the core's schematic could simulate it in place
       of the extracted core.
     - The top level no longer includes the core, which reaches every
       testbench through the sign-off tool alone.
     - Every whole-circuit row of the sign-off run reports the extracted
       core. The model bench builds its ``tx`` deck from the project's deck
       files and refuses one that defines a cell of the sign-off netlist
       again.

4. Planted Faults
=================

Four faults are planted, each a patch in ``tests/faults`` that the sign-off
run applies to a copy of the project. The fourth is a circuit slip that
moves the model's figures through the gate timing that its block bench
measures. The faults are listed below with the check that catches them.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Fault
     - Slip
     - Caught by
   * - ``drv_bank_b_phase``
     - Driver chain B2 takes PH2 in place of PH1.
     - Row ``drv_clear`` at every corner.
   * - ``div_q_wrong_latch``
     - Q and QB buffered from the wrong latch outputs.
     - Row ``div_iq`` at every corner.
   * - ``core_mim_swap``
     - One quadrant's MIM plates swapped in the layout.
     - LVS of the core (``signoff/core.toml``).
   * - ``drv_a3_small_middle``
     - The middle stage of driver chain A3 is the small first-stage cell,
       so gate A3 rises about 90 ps and falls about 70 ps late at tt.
     - Row ``drv_gap`` at every corner (101 to 191 ps against 60 ps, on
       patched copies of the ``drv`` bench in release 1.0; 99.8 to
       201.3 ps in the CI run of 7a6dc50).
   * - ``guard_unhooked``
     - The clock-loss guard's output is left off the synchroniser's clear,
       which takes EN alone as in release 1.0.
     - Row ``guard_trip`` at every corner (71.1 ns against 50 ns at tt on a
       patched copy of the ``guard`` bench, schematic).

The fourth fault moves the model's figures as listed below. The bench
``model`` was run at tt on a patched copy and on the clean design (model
parameters from the extracted core and the schematic clock path), in
release 1.0, before the phase buffer's first pull-down was enlarged.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure at tt, f_LO 200 MHz
     - Clean
     - Fault
     - Change
   * - Port 1 to 3 loss at f_RF = f_LO, model
     - 3.98 dB
     - 4.65 dB
     - +0.66 dB
   * - Port 1 to 3 loss at f_RF = f_LO, transistors
     - 3.94 dB
     - 5.32 dB
     - +1.38 dB
   * - Port 1 to 2 isolation at f_RF = 0.8 f_LO, model
     - 28.1 dB
     - 31.8 dB
     - +3.75 dB
   * - ``iso20_band_pct``, model
     - 14.7 %
     - 16.3 %
     - +1.6 %

The model follows about half of the transistors' rise in loss under this
fault, so its agreement row ``model_loss`` would fail too (0.68 dB). The
model gives every gate one edge time, but A3's own edge in place of the
mean moves its loss by less than 0.01 dB, and the cause of the difference
was not found. On the clean design the model agrees within 0.1 dB at every
corner.

5. Review of Releases 0.2 and 1.0
=================================

Releases 0.2 and 1.0 were reviewed after they landed, with the whole
circuit run at tones, TX levels, clock stops and supply ramps that no row
covered. Each finding is listed below with the fix in release 1.1 and the
test or run that covers it. Figures in the failing cases are the
reviewers' runs of release 1.0 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - high
     - A clock that stops while EN stays high leaves SA1 and SB2 at 1.8 V,
       so P1 reaches P2 through 8.1 dB with no sign in the supply current.
     - A clock-loss guard beside the synchroniser (``tumrin_div_guard``)
       clears both flops when no CK edge has come for 21 to 38 ns, and the
       returning clock restarts the circulator through the synchroniser.
     - Rows ``guard_trip``, ``guard_hold`` (bench ``guard``) and
       ``ckstop_gates``, ``ckstop_restart`` (bench ``ckstop``) at every
       corner, ``guard_hold_mm`` (12 mismatch samples at ss_cold), the
       planted fault ``guard_unhooked``, and the tests
       ``test_ckstop_*`` in the measurement suite.
   * - S2
     - high
     - Port 1 to 2 isolation at 0.8 f_LO collapses above about +1 dBm, and
       the compression point hides it.
     - Bench ``txstep`` prints the isolation and loss at each 3 dB step from
       -30 to +6 dBm, and the rated TX input is stated in the datasheet.
       Transmit power above it is left to the differential mode of release
       2.0.
     - Row ``tx_rated`` at tt (isolation of 20 dB or more is one of its
       conditions), ``txstep`` run by hand at the other three corners for
       the datasheet, and the tests ``test_known_levels_isolation_and_loss``
       and ``test_isolation_below_twenty_ends_the_rating_in_either_order``.
   * - S3
     - high
     - Device voltages leave the kit's modelled range: 2.14 V from an on
       switch's gate to its channel at -4 dBm (tt), 64 mV of gate overshoot
       at ff_cold with idle ports, and junctions forward biased by more than
       0.3 V from 0 dBm.
     - ``txstep`` reads the worst V_GS, V_GD, V_DS, any pair of terminals and
       junction forward bias over every core device at each step, and the
       rated level is the highest step within 2.0 V and 0.3 V. The last
       stage's overshoot was not cut in this release (Attempts, section 4).
     - Row ``tx_rated`` at tt and row ``gate_overshoot`` at every corner
       (``drv``), which stays missed and pending with three recorded
       attempts. Tests ``test_known_device_voltages``,
       ``test_gate_over_limit_ends_the_rating``,
       ``test_forward_bias_ends_the_rating``,
       ``test_pfet_junction_above_supply`` and ``test_drv_overshoot_*``.
   * - S4
     - high
     - Every port carries about -21 dBm of clock harmonics, a common-mode
       doublet at 4 f_LO from the switches' channel charge in the gap.
     - ``tx`` prints every f_LO harmonic at each port, the highest port's sum
       and the highest harmonic. Dummy switches were tried three times and
       taken out (Attempts, section 3).
     - Rows ``ft_port`` and ``ft_harm`` at every corner, which stay missed
       and pending with three recorded attempts, and the tests
       ``test_tx_feedthrough_*``.
   * - S5
     - medium
     - An off tuning bit's plate follows P3, so its switch conducts on
       negative peaks at high TX levels.
     - Each open plate is held near VDD - Vt by a pfet on its bit and an
       nfet diode, and the comment beside the bank says so.
     - ``txstep`` prints the off bits' highest V_GS at each step, and row
       ``tx_rated`` needs it below 0.3 V. Test
       ``test_off_bit_turning_on_ends_the_rating``.
   * - S6
     - medium
     - ``make`` on a fresh clone exited 2 without its table, because
       ``signoff sim`` exits non-zero on the out-of-reach row ``iso12``.
     - ``make`` prints the typical table and exits 0 when every row it
       misses is listed in ``signoff/pending``, and fails otherwise.
     - A run of ``make`` on a fresh clone with an empty HOME, recorded in
       the README.
   * - S7
     - medium
     - The model's error against an exact periodic steady state with step
       edges halved only when its harmonic count doubled (0.12 dB on S31
       and 10 dB on S21 in the notch at Ron 5 ohm).
     - The model doubles its harmonic count until no figure moves by
       0.01 dB, extrapolates over the counts, and refuses edges whose
       figures do not settle.
     - Tests ``test_step_edges_against_the_exact_steady_state`` (ratios 0.7
       to 1.0, within 0.1 dB on S31, S23 and S33 and 1 dB on S21 in the
       notch) and ``test_edges_too_sharp_for_the_harmonics_are_refused``.
   * - S8
     - low
     - The pending row ``table_extracted`` blamed the sign-off tool for
       calling runs with schematic clock-path cells schematic.
     - It is a plain pending row until the clock path is drawn (release
       1.2).
     - ``signoff/pending``, and the sign-off table of release 1.2.
   * - S9
     - low
     - The phase generator takes 0.369 mW at tt against its 0.3 mW budget,
       and the divider miscounts between 0.94 and 1.37 V during a 1 us
       supply ramp.
     - None in this release. The power of each block and the ramp are
       stated in the datasheet.
     - The datasheet's power table, from the ``div``, ``rxstart`` and
       ``tx`` runs of the sign-off run.

6. Review of the Plan for Releases 1.1, 1.2 and 2.0
===================================================

The plan for releases 1.1, 1.2 and 2.0 was reviewed before the work began.
Each finding is listed below with the test or run that covers it, or the
release that will.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - P5
     - high
     - At 1.98 V a 20 mV overshoot already puts an on gate 2.0 V above an
       idle channel, so no TX step would pass at ff_cold.
     - ``txstep`` starts at -30 dBm, the rated TX level is held at tt and
       printed at the other corners, and the overshoot budget covers
       undershoot too.
     - Row ``tx_rated`` at tt, the datasheet's table of the level at every
       corner (no step passes at ff_cold), and ``drv.overshoot_mv`` above
       VDD and below VSS.
   * - P6
     - high
     - Release 1.0 already spent 187 CPU-minutes against the 180 cap, and
       releases 1.1, 1.2 and 2.0 add more.
     - The receiver's decks were cut first, CI runs two simulations at a
       time, and the short timelines of release 1.1 took the CI run of
       f9ad02a to 179.9 CPU-minutes. Release 1.2 measured one extracted
       whole-IP ``tx`` run before it spent anything (the same ngspice time
       as with the clock path as schematics, Release History, section 7),
       then made room in ``circ``, ``tx`` at f_LO 200 MHz and ``ant`` for
       its five configurations and the drawn blocks.
     - The CI run of 2934ae3 by ``/usr/bin/time``: 76.9 CPU-minutes, on a
       host that ran each bench 3 to 4 times faster than that of edf6f5c
       (227.1 CPU-minutes), with each bench's CPU time in the README. Release 2.0 is to measure its own
       additions.
   * - P7
     - high
     - The differential mode's bias, gate drive and power budget do not hold
       at +10 dBm.
     - Left to release 2.0, whose plan names the scheme to be measured
       before the circuit is built.
     - None in this release.
   * - P8
     - medium
     - Aligned gate edges fail ``drv_clear``, and half-size dummies pass the
       1.5 pF port budget and add about 2.4 mW.
     - The feedthrough target is 10 dB below release 1.0. Dummies were
       tried and left out, so no dummy edge timing is held and the port
       capacitance and power are those of release 1.0.
     - Rows ``ft_port`` and ``ft_harm`` (pending, Attempts, section 3), and
       the loss and power rows at every corner.
   * - P9
     - medium
     - Once the clock path runs from its layout, a patch to a schematic no
       longer changes what is simulated.
     - Release 1.2 draws the clock path, and every circuit fault is a patch
       of its block's layout script, rebuilt by ``make layout merged``
       before the run: ``drv_bank_b_phase`` and ``drv_a3_small_middle`` in
       ``layout/tumrin_drv.tcl``, ``div_q_wrong_latch`` and
       ``guard_unhooked`` in ``layout/tumrin_div.tcl``. Each patch carries
       the same slip into the block's schematic too, because
       ``signoff extract`` writes no extraction of a layout that does not
       match its schematic, and the whole-circuit rows simulate that
       extraction. A sixth fault, ``top_ph_swap``, swaps the PH1 and PH2
       runs in the top cell alone and is caught by LVS.
     - The six faults of the CI run of 2934ae3 (four in
       ``signoff/tumrin.toml``, one each in ``signoff/core.toml`` and
       ``signoff/top.toml``).


7. Findings on the Drawn IP
===========================

Findings made on the drawn IP after release 1.2 are listed below with the
fix and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - high
     - At ss_hot and 600 MHz, EN at seven of eight times in a clock period
       left the latches common-mode and stalled the divider.
     - Keepers without clock devices drive each latch's outputs apart.
     - Row ``circ_high_en``, and ``make start``.
