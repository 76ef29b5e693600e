..  -------------------------------------------------------------------------
..  failures.rst: design failures met, with cause and fix
..  -------------------------------------------------------------------------

===============
Design Failures
===============

1. Circuits
===========

Each failure met while the blocks were sized or drawn is listed below with
its cause and fix. Unless a row names a kept testbench or the extracted
core, its figures are from the schematic, in block testbenches run while
sizing at the corner named, which are not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Block
     - Failure
     - Cause and fix
   * - Receiver
     - Duty at the divider off 50 % by more than the 0.5 % budget.
     - R_f biases each input at its inverter's output mean, so the duty
       follows the inverter's trip point. The input inverter's p/n ratio was
       set to 3.5 to put the trip point near vdd/2, and the buffer was made a
       differential cell with cross-coupled inverters on both inner pairs.
   * - Receiver
     - Right-half-plane pole in the differential loop at ss_cold, the
       free-running case of DR5.
     - The cross-coupled pair was too strong for
       R_f (gm_x - g_o) < 1 + C_L/C_t. Its nfet was lengthened to 3 um, so
       gm_x - g_o is negative at every corner.
   * - Drivers
     - Adjacent switch gates overlapped at tt with a 30 ps gap at the
       phase generator.
     - A chain of ordinary p/n ratio made falling gates slower than rising
       ones and took 43 ps off the gap. The second stage was made n-heavy
       (5/7 um) to balance the slow rise of the first.
   * - Core
     - Ron of 4.57 ohm at ss_hot with 260 um switches.
     - The plan's width was at the edge of the budget. The switches were
       widened to 270 um, for 4.44 ohm.

   * - Phase generator and drivers
     - Gap at 50 % between adjacent switch gates of 68.8 ps at ss_hot and
       61.3 ps at ss_cold, against 60 ps (``drv``, schematic, sign-off run
       of release 0.1).
     - The interlock's gate delay and the driver chain's skew both grew
       about 2.4 times from ff_cold to ss_hot. The first phase-buffer stage
       now rises through a res_high_po resistor (about 4.6 kohm), whose
       delay spreads less over the corners, the decode stack is wider, and
       the first and third driver stages are larger. The gap grows 1.47
       times over the corners and is 50.7 ps at ss_hot.
   * - Drivers
     - Under mismatch the release 0.1 driver clearance fell to -0.93 ps at
       ff_cold (worst of 12 samples, ``drv``, schematic).
     - The first driver stage (1/2 um) was small, and the nominal clearance
       only 7.3 ps. The stage was doubled, which raised the nominal
       clearance to 15.6 ps and the worst sample to 10.3 ps.
   * - Phase generator
     - With the buffer resistor at L 3.5 um, adjacent phases were both at
       0.587 V during start-up at tt (``div``, schematic).
     - Part of the gap had moved from the phase generator into the driver
       chain. The resistor was lengthened to 4 um, which gives 0.514 V.
   * - Phase generator
     - At a crossed corner (ss, 1.62 V, -40 C, resistors and MIM low), the
       least clearance between adjacent switch gates was 11.7 ps nominal
       and -3.85 ps at the worst of 12 mismatch samples, 7 of them below
       0 (``drv``, whole circuit with the extracted core and the clock path
       as schematics, a run outside CI). The locked corners had shown
       9.9 ps at worst (ff_cold).
     - The end of each phase waited on the buffer's first pull-down, a
       0.75/0.15 um nfet discharging the node ahead of the second stage
       in about 84 ps at that corner. Its mismatch moved that edge by up to 12.6 ps
       (per-stage timing of the worst sample against the nominal run).
       The nfet became 1.15/0.3 um, with three times the area: the spread
       of the clearance fell from 4.2 to 1.9 ps (sigma) there, and its
       worst sample rose to 13.1 ps. The widest nominal gap is 56.3 ps at
       ss_hot against 60 ps, and the least nominal clearance 14.6 ps at
       ff_cold. Fifteen other sizes were run on ``drv`` at three to ten
       corners: those with more drive widened the gap to 62 to 104 ps at
       ss_hot or ss_cold, those with less left under 10 ps of nominal
       clearance at ff_cold or at ff, 85 C and 1.62 V, and 1.10/0.3 um left
       9.0 ps at ff_cold under mismatch. The crossed case is kept as row
       ``drv_clear_mm_rclow``.
   * - Phase generator
     - The ``div`` bench's flag ``first_ok`` (first phase whole, and no two
       adjacent phase-generator outputs above 0.55 V together in the first
       two periods after EN) reads 0 at two crossed corners: ff, 1.62 V,
       85 C, passives low (0.561 V) and ss, 1.62 V, 85 C, passives low
       (0.604 V) (``make crossed`` on 7a6dc50's sources). It read 0 at
       ss_cold_rclow and ss_hot_rclow before the pull-down change. No row
       holds the flag; it is 1 at every locked corner.
     - The outputs' own non-overlap shrinks to about 17 ps at 50 % where
       the buffer's resistor is low, so adjacent outputs cross above
       0.55 V. Not fixed: the 0.55 V level belongs to the switch gates,
       which keep 18.6 ps of clearance or more at every crossed corner
       (``drv_clear``), and widening the outputs' gap is expected to widen the gate
       gap at ss_hot, 56.3 ps against 60 ps.
   * - Core layout
     - The device generators drew every device at the cell origin, which
       gave hundreds of DRC errors.
     - Each device size is drawn in a cell of its own and placed as an
       instance.
   * - Core layout
     - Every path node was shorted to P3 in the first extraction.
     - The MIM generator brings each unit's bottom plate up to met4 even
       with bottom connection off, so a met4 sheet on the top plates shorted
       them. Top plates are now joined on met5 through via4, and bottom
       plates by a met3 sheet.
   * - Core layout
     - Via1 lay outside met2 at the body ties (DRC).
     - The met2 spines now span the whole finger.
   * - Core layout
     - P1 carried 1.44 pF at ss_hot, close to its 1.5 pF budget, with
       192 fF of coupling to P3 (extracted core, in an AC testbench at
       200 MHz that is not kept).
     - The P1 trunk ran over the tuning capacitors' top plates. The tuning
       rows were moved off the buses, which cut the coupling to 19 fF and
       P1 to 1.27 pF.
   * - Tuning bank
     - The plan expected codes other than 000 to deepen the notch at the
       top of the band. Every step of the bank instead worsens the match,
       both losses and the isolation together, at both band ends on the
       transistors (tt) and at every f_RF in the model at every corner.
     - The bank sits from P3 to ground and only lowers the port 3
       impedance, which the notch does not need in this band. No fix in
       this release. Code 000 is used everywhere, rows ``code_low`` and
       ``code_high`` hold the model to it, and the bank remains a trim.

   * - Model
     - Under the planted driver fault ``drv_a3_small_middle`` the model's
       port 1 to 3 loss at f_RF = f_LO rose by 0.66 dB at tt while the
       transistors' rose by 1.38 dB (model bench on a patched copy of
       release 1.0).
     - Not found. One edge time for every gate is not the cause (A3's own
       edge moves the model by less than 0.01 dB), and the figure is
       converged in harmonic count. No fix. On the clean design the model
       agrees within 0.1 dB at every corner.
   * - Clock-loss guard
     - The trip time at ss_cold spread from 29.5 to 42.2 ns over 12
       mismatch samples (sigma about 3.5 ns) with minimum threshold
       inverters (``guard`` bench, schematic).
     - The timer crosses the threshold slowly, at about 16 mV/ns, so the
       inverters' offset moves the trip. Inverters of L 1 um with a weak
       feedback pull-up cut the spread to 33.1 to 34.1 ns.
   * - Clock-loss guard
     - The guard took 35 uW with timer resistors of 200 kohm.
     - Both timers' resistors conduct all the time while the clock runs,
       not half of it. Resistors of about 330 kohm bring the guard to
       21 uW on its own supply (24.6 uW with the receiver's extra load).
   * - Clock-loss guard
     - Reset gates of W 1 um on CK and CKB loaded the receiver, and
       ``rx_duty_mm`` read 50.504 % at its worst sample (limit 50.5 %).
     - Minimum gates gave 50.498 %. The resets now take CK and CKB through
       22 kohm into minimum gates, which gives 50.492 % on the duty deck of
       release 1.0.
   * - Tuning bank
     - The open bottom plate of an off bit followed P3 (-0.52 to +0.49 V at
       +7 dBm), so the bit switch saw +0.52 V of V_GS on negative peaks and
       conducted, and P3's capacitance depended on the TX level.
     - Each open plate is now held near VDD - Vt by a pfet on its bit and
       an nfet diode, so the plate swings above that level and the off
       switch's V_GS stays at 0 V or below (1.24 to 1.86 V on the plate
       from -10 to 0 dBm over tt and ff_cold, hand-edited ``tx`` decks).
   * - Last driver stage
     - The switch gates go 65 to 87 mV above VDD or below VSS (row
       ``gate_overshoot``, at most 20 mV, ``drv`` on the extracted core).
     - The last stage's own channel charge and gate to drain capacitance
       push its output past the rail as its input starts to move, before
       the opposite device turns on. Not fixed in this release: three
       recorded attempts (Attempts, section 4) met the row only with edges
       past their 80 ps limit.
   * - Core
     - The clock feedthrough is about -21 dBm a port (-19.8 dBm at ss_cold),
       10 dB above the rows ``ft_port`` and ``ft_harm``.
     - Every switch edge lets its channel charge go onto the ports in the
       non-overlap gap, a common-mode spike of about 60 ps. Dummy switches
       cut it by at most 4 dB in three recorded attempts (Attempts,
       section 3) and were taken out. Not fixed in this release.
   * - Divider
     - At ss_hot with a 600 MHz clock the divider gave one I edge after
       ENS rose and then stopped, with EN raised at 7 of 8 times across one
       clock period (row ``circ_high_en``, -24.6 dB, ``circ`` on the whole
       IP's merged extraction, f09a765). CK kept running, the guard did not
       trip and no switch gate moved again.
     - Each latch drove its two outputs apart only while transparent, by
       two clocked inverters that do not see each other, and its keepers
       were clocked and weak. The first flip after the clear was still
       under way when the next latch opened, so both of that latch's
       outputs fell, and the loop then carried a common-mode state (I
       latch both high, Q latch both low) that the keepers could not pull
       apart in half a period. Input stacks 2.5 times wider still stalled
       (hand runs). The keepers' clock devices are removed, so each keeper
       is a cross-coupled inverter that always drives the outputs apart.
       The divider starts at every EN time at every crossing of process,
       supply and temperature (``make start``, Start-up at the band's high
       end). That alone lightened the receiver's load and moved
       ``rx_duty_mm`` from 50.753 to 50.779 % at its worst sample (50.765
       to 50.793 % with 5 ps steps), more than a tenth of its miss, so the
       input stacks' clock devices were widened by the gate area that the
       keepers gave up (nfet 1.2 to 1.62 um, pfet 4 to 4.84 um), which
       gives 50.770 %. Keeping the clocked keepers and adding a minimum
       unclocked pair on the header and footer also started everywhere,
       but moved ``rx_duty_amp`` from 49.43 to 49.41 %, and the same pair
       on the rails, drawn after the Q latch, stopped toggling at 700 MHz
       at ss_hot and missed ``circ_high`` at ss_cold (-8.7 dB). Both were
       left out.

2. Testbenches and Measurement
==============================

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Part
     - Failure
     - Cause and fix
   * - Tone testbenches
     - A 350 ns whole-circuit run took about 7 minutes on one thread, too
       slow for the CI budget.
     - Without a maximum step, ngspice holds every step to the print step of
       20 ps. A maximum step of 100 ps moved the figures by less than
       0.03 dB and cut the run to about 2 minutes, in two ``tx`` runs at tt
       on one copy of the design (schematic).
   * - ``meas``
     - Window A read 50 ps of the changed stimulus, which put a 1.2 dB error
       on a 34 dB isolation in the synthetic ``circ`` record of the tests.
     - Window A ended at the stimulus change's midpoint. It now ends 1 ns
       before the change.
   * - ``meas``
     - The clearance of the last gate in the window was taken to the previous
       gate's rise, giving -2.5 ns.
     - In release 0.1 a fall was paired only with a rise within an eighth
       of a period, which hid a gate on the wrong phase (review finding
       R1). A fall is now paired with the next gate's rise by the phase map,
       and the window closes half a period before the record ends.
   * - ``rxstart``
     - Duty read to only 1 ps of each edge time, about 0.04 % of duty.
     - The duty is computed from time differences. It is now read in
       ``rxduty`` alone, which sums each high time in the same way.
   * - Whole-circuit decks
     - ngspice warned in release 0.1 that ``tumrin_tune`` was defined twice.
     - The top level included the core as well as the sign-off tool. It no
       longer includes the core.
   * - Whole-circuit decks
     - One ``tx`` run on the extracted core took about 4 min 27 s on one
       thread, against 1 min 40 s on the schematic (tt).
     - Magic extracts one device per finger (206 transistors). The
       whole-circuit rows use the extraction with each transistor's fingers
       merged into one device (1 min 48 s), whose figures differ by at most
       0.02 dB from the per-finger netlist at tt.
   * - ``rxduty``
     - The duty read 50.77 % at ss_hot with a 0.6 V input.
     - The 300 ns run was too short for the bias nodes to settle with
       R_f C_t. The run now lengthens with the input amplitude (800 ns at
       0.6 V), which reads 50.08 %.
   * - ``meas``
     - A gate on the wrong phase first made the gate-timing measure raise
       an error, which the sign-off tool counts as no figure rather than a
       failed row, so the planted driver fault would not count as caught.
     - A gate on the wrong phase now prints its true gap and overlap, and
       only a missing or extra pulse or a shifted bank raises an error.
   * - Model bench
     - The switch deck's capacitances differed from path to path by up to
       30 fF at ss_hot, and at ff_cold every operating point fell back to
       source stepping, which made the deck ten times slower.
     - An off switch with exactly 0 V across it took its capacitances from
       whichever side the solution left higher. P1 and P2 are held 1 mV
       either side of 0 V, and the gate nets get an initial guess.
   * - CI
     - The first CI run of release 1.0 took about 290 CPU-minutes by the
       runs' start and end times, against a budget of 240.
     - With eight whole-circuit runs at once each took up to 1.5 times the
       CPU time that it took alone. The whole circulator now runs six at a
       time, the sampled row at 0.8 f_LO has its own short deck
       (``circshort``), the ``tx`` tail is 40 ns, and the model's code
       table moved to ``make plots``. The next CI run took 200 CPU-minutes.
   * - ``rxduty``
     - The duty deck of release 1.0 read the duty before the receiver had
       settled, up to 0.23 % high (50.25 % against 50.03 % settled at
       ss_hot, 170 MHz).
     - The clock started at its low level, which put the bias nodes about
       250 mV off their clocked level, still settling in the 200 to 300 ns
       window. The clock now starts halfway up an edge, and the duty is
       within 0.02 % of runs of 600 to 800 ns at every case checked.
   * - CI time
     - Shorter tone windows in ``tx`` (230 ns in place of 335 ns) and
       ``ant`` (180 ns in place of 350 ns) moved the port 3 match by up to
       0.06 dB and the feedthrough by up to 0.3 dB (four corners, extracted
       core).
     - Not kept, because the figures were to stay within 0.01 dB. Looser
       tolerances, a 200 ps maximum step, gear integration and a 50 ps
       record step were tried on ``circ`` and moved the isolation by up to
       0.8 dB, and were not kept either.
   * - ``guard``
     - The hold figure was read before ENS rose when the receiver started
       late from its operating point, and a guard that never tripped gave
       no figure, which the sign-off tool counts as not measured rather
       than failed.
     - The hold is read from ENS's first rise, and the trip and rearm are
       read from the samples, so that a guard that never trips prints a
       trip time past its limit.
   * - ``txstep``
     - Row ``tx_rated`` read -12.0012 dBm against its -12 dBm limit in the
       first CI run of release 1.1 (9762b52), with the same circuit that
       meets it at every step up to -12 dBm.
     - The level was read from the tone at the source, which the record
       gives about 0.001 dB low. Each step's level is now the one the deck
       sets (``v(level)``), and the tone at the source must agree with it
       within 0.05 dB. The row's device voltages and isolation were not
       changed by this, so it is met through the measure alone.

   * - CI time
     - The CI run of 659e2ff took 255 CPU-minutes against 180, with six
       whole-circuit runs and two other runs at once. One ``tx`` run at tt
       took 109 to 114 s of CPU time alone, 116 to 152 s with two at once,
       157 to 165 s with four and 173 to 186 s with six, and 154 s on
       average in that CI run (hand runs on 2765149 and ae696e7).
     - The time of each run grows with the runs beside it on this machine,
       so CI now runs two simulations at a time, as a 2-core machine would,
       and the three configurations one after another. The mismatch samples
       of ``tx`` run a 185 ns timeline and those of ``drv`` a 45 ns one,
       ``div`` steps up to 10 ps and ``rxduty`` up to 20 ps (Release
       History, section 6). The CI run of f9ad02a took 179.9 CPU-minutes.
   * - CI time
     - Steps of up to 20 ps in ``drv`` moved ``clear_ps`` by -3.9 ps at
       ff_cold, steps of up to 50 ps in ``guard`` moved the trip time by up
       to 0.03 ns and the hold level by up to 1.1 mV, and ngspice's KLU and
       Sparse solvers in ``tx`` moved the loss by up to 0.02 dB and the port
       1 match by up to 0.04 dB, KLU taking 9 % more time.
     - Not kept. ``drv`` and ``guard`` keep their steps and ``tx`` ngspice's
       default solver.

   * - Faults
     - ``signoff extract`` writes no extraction of a layout that does not
       match its schematic, so a fault drawn in a block's layout alone
       stopped ``make merged`` and the whole IP's extraction could not
       carry it.
     - Each circuit fault patches the block's layout script and its
       schematic alike, so that the faulty drawing still passes LVS and
       reaches the extraction that the rows simulate. Only the top cell's
       swapped phase runs are drawn alone, for LVS to catch.
   * - ``model``
     - The model bench refused its ``tx`` and ``gates.sp`` decks once the
       whole IP was listed, because the fixture defines the drawn blocks
       again, and then stopped on ``v(xdut.xcore.sa1)``, which the flat
       extraction names ``xcore_sa1``.
     - The bench drops a deck's own copy of a cell that the sign-off
       netlist holds, as the sign-off tool does for a plain deck, and
       joins an inner net's path with underscores where the netlist holds
       that name.
   * - ``div``
     - With the Q buffers swapped (fault ``div_q_wrong_latch``) the bench
       gave no I/Q error at ss_hot and ss_cold, because the last window's
       Q edges fell past the stop.
     - The windows end two and a half periods before the stop, so that the
       fault reads 180.3 to 181.6 deg at every corner.
   * - ``drv``
     - With the divider variants left out of the ``circ_high_en`` repair
       (section 1) the measure stopped on "gate_b3 has 3 rises and 4
       falls" at ss_cold_rclow (sample 3 of ``drv_clear_mm_rclow``), and
       under the fault ``drv_bank_b_phase`` at ss_cold, so that the fault
       gave an error in place of a failed row.
     - The steady window ended a whole number of periods back from the
       record's end less half a period, which falls on a quarter boundary,
       where every gate edge lies. Its ends now sit midway through a
       quarter, an eighth of a period after a rise of gate_a1. A test
       drifts every edge across the old ends.

3. Layout
=========

Each failure met while the clock path and the top cell were drawn is listed
below with its cause and fix. The figures are from the block's own bench
with the block drawn and extracted, at the commit named, unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Block
     - Failure
     - Cause and fix
   * - Receiver
     - No CK edges at ss_cold, 600 MHz and 0.2 V a side in the first
       drawing (93b28c8), where the schematic gives a duty of 50.18 %.
     - The inner nodes yp and yn carried about 80 um of wire (25.7 fF
       against a 2 fF estimate), so the first stage swung only 0.34 to
       1.10 V and the buffer's cross-coupled pairs stayed latched. Each
       stage now stands over the one it drives, with the latch and cross
       inverters in the middle column (a6dc803).
   * - Receiver
     - Duty of 50.62 % at the same point in an intermediate redraw.
     - The second-stage nodes carried metal2 along wide drain fingers.
       metal2 is kept off drain fingers wider than 2 um except at vias, and
       the paired P and N runs are spread apart. The duty there is
       50.22 %.
   * - Divider
     - 274 nets unmatched in the first LVS, and unconnected resistor ends.
     - Vias were painted at their cut size, which Magic turns into no cut
       at all, and the folded resistor without a guard ring has no contact
       at its ends. Vias are painted with their metal overlap (via1 0.26,
       via2 0.28, via3 0.32 um or more) and the ends are contacted.
   * - Divider
     - Guard resistors extracted at 306.5 and 16.3 um against 300 and
       20 um.
     - The extraction takes 4.16 um off the ends and adds 0.13 um a bend.
       The finger length is set from that fit (300.03 and 20.01 um).
   * - Guard
     - ``guard_trip`` 50.81 ns at ss_cold against 50 ns.
     - The timer nodes carried 22 and 30 fF of wire and coupled to their
       inverters' outputs. The resistors now sit beside the guard's devices
       and the two timer nodes are balanced and spaced (49.09 ns at
       ss_cold, 1602431).
   * - Divider
     - I/Q error of 0.45 to 1.08 deg with some track orders.
     - Coupling between the latch output nets was not symmetric. The four
       output tracks are spaced and each buffer's nfet stands under its own
       pfet (0.06 to 0.27 deg).
   * - Phase generator
     - Widest gap at its outputs of 68 to 86 ps in the first drawing,
       against 25 to 32 ps on the schematic.
     - Adjacent decode outputs switching in opposite directions coupled,
       and the buffer's slow resistor node ran long between the rows. The
       tracks are spaced and the nfets raised under the pfets (30 to
       51 ps, 5922b84).
   * - Top cell
     - Every run of the clock path open in the first LVS of the top cell.
     - Its vias too were painted at the cut size. They are 0.4 um squares
       with 0.6 um of metal around them, and metal corners and via landings
       are painted as whole rectangles, which also cleared the metal3 width
       and spacing errors at the corners.
   * - Top cell
     - I and Q latches switching about 20 ps apart in the whole IP, and the
       gate rises spread over 41.5 ps at ss_hot (dc9c257).
     - CKB ran beside EN alone in the channel and carried 13 fF more than
       CK. CK and CKB now run side by side between EN and a VSS shield
       (108.3 and 111.1 fF), which took the spread to 28.9 ps.
   * - Phase generator
     - Decode node x4 about 9 ps late against the other three.
     - The interlock wire from slice 4 back to slice 1 made x4 the heaviest
       decode node (20.7 fF against about 14.5 fF). The four decode nodes
       run over one common span between EN shields (24.1 to 25.8 fF).
   * - Top cell
     - Phase runs that switch together lay side by side and coupled.
     - The runs are paired by direction, PH1 with PH3 and PH2 with PH4 on
       one channel track each, and the pairs that switch together are
       2 um apart.
   * - Phase generator
     - The heavier decode nodes widened the phase gaps, ``ph_gap`` to
       63.96 ps at ss_cold (limit 60) and ``drv_gap`` to 95.6 ps at ss_hot.
     - The phase buffer's resistor was cut from 4 to 3.5 um, in the
       schematic and the layout (``ph_gap`` 55.3 ps at ss_cold, ``drv_gap``
       85.9 ps at ss_hot, still missed; Attempts, section 5).
   * - Receiver and divider
     - Duty at the divider's clock pins of 49.43 % at 0.6 V and 49.22 % at
       600 MHz at ss_cold (limit 49.5 %), on the drawn receiver and
       divider in the CI run of edf6f5c, where the receiver drawn alone met
       them with the divider as schematic.
     - The drawn divider's clock inputs load the receiver's outputs. The
       divider's latches since lost their keepers' clock devices and carry
       the same clock load on their input stacks (section 1), which gives
       49.60 and 49.47 % there (``rxduty`` on 2934ae3). ``rx_duty_amp`` is
       met, and ``rx_duty_rate`` stays listed in ``signoff/pending``.
   * - Guard
     - ``ckstop_gates`` 1.67 V at ss_cold in the CI run of edf6f5c: 50 ns
       after the last clock edge the gates were not yet cleared.
     - The drawn guard trips at 49.1 ns at ss_cold in its own bench against
       37.8 ns on the schematic, from its timer nodes' wiring, and in the
       whole IP later still. Not mended in this release, and listed in
       ``signoff/pending``.
