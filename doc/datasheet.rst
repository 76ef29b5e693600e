..  -------------------------------------------------------------------------
..  datasheet.rst: Tumrin circulator datasheet
..  -------------------------------------------------------------------------

==========================================================
Tumrin: Inductorless Four-Path Circulator, 85 to 250 MHz
==========================================================

1. Description
==============

Tumrin is a three-port, clock-tuned circulator for a duty-cycled full-duplex
radio in SKY130. Port 1 (TX) passes to port 3 (antenna) and port 3 passes to
port 2 (RX), with no coil on chip or board. It is a four-path Shekel
circulator in the large-RC regime. Eight nfet switches connect P1 and P2 to
four path capacitors, whose bottom plates join as P3. Bank B reaches each
path one quarter of the switch period before bank A, and that fixed 90
degree step makes the network non-reciprocal at an offset below the switch
rate f_LO. The operating tone f_RF spans 85 to 250 MHz, reached with f_LO of
about 113 to 300 MHz and a clock at 2 f_LO.

The clock is received by a self-biased differential inverter pair, divided
into quadrature by two static master-slave latches, decoded into four
non-overlapping 25 % phases and buffered onto the switch gates. EN is
synchronised to the clock as it rises. As it falls, it clears the
synchroniser and every phase at once, so every switch opens with or without
a clock. A clock-loss guard does the same when the clock stops while EN is
high, and the returning clock restarts the circulator through the
synchroniser. A 3-bit MIM bank at P3 trims the antenna port's impedance,
and each open bit's bottom plate is biased near VDD - Vt so that its switch
stays off.

::

   CKP ─┐  ┌──────┐ CK   ┌─────────────────────┐ I IB Q QB ┌───────┐ PH1..4 ┌───────┐ GA1..4 GB1..4
   CKN ─┴─►│  rx  ├─────►│ div, EN sync, guard ├──────────►│ phgen ├───────►│  drv  ├──────┐
           └──────┘ CKB  └──────────▲──────────┘    ENS    └───▲───┘        └───────┘      │
   EN ──────────────────────────────┴───────── EN, ENS ────────┘                          ▼
          ┌───────────────────────────────── core ─────────────────────────────────┐
   P1 ────┤ last driver stages, 4 bank-A nfets ─► paths X1..X4 ◄─ 4 bank-B nfets    ├──── P2
          │ 4 x cap_mim_m3_1 (18.4 pF), bottom plates joined as P3                 │
   T2..T0 ┤ 3-bit binary MIM bank (1, 2, 4 pF) from P3 to ground through nfets     │
          └───────────────────────────────────┬────────────────────────────────────┘
                                              P3 (antenna)

The whole IP is drawn in Magic. The figures of section 5 simulate its
extraction, and the later sections give release 1.1's figures with the
clock path as schematics.

2. Pins
=======

The pins of the top cell ``tumrin`` are listed below in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Description
   * - VDD, VSS
     - supply
     - One supply, 1.62 to 1.98 V
   * - CKP, CKN
     - input
     - Differential clock at 2 f_LO (170 to 600 MHz), 0.2 to 0.6 V peak a
       side from 50 ohm, square, edges of 100 ps or less, AC-coupled
       inside. A clock that stops for 20 to
       40 ns opens every switch (section 11)
   * - EN
     - input
     - CMOS enable, asynchronous to the clock. Low opens every switch at
       once, with or without a clock
   * - T2, T1, T0
     - input
     - CMOS tuning code, static while EN is high. Nominal code 000
   * - P1, P2, P3
     - RF
     - TX, RX and antenna ports at 0 V DC, 50 ohm. Rated TX input at P1
       -12 dBm at tt (section 10)

3. Absolute Maximum Ratings
===========================

Stresses beyond the ratings below may damage the device or move it outside
the models' valid range. The core's devices are held to 2.0 V between any
two terminals and 0.3 V of junction forward bias, just above the 1.95 V top
of the 1.8 V devices' modelled range in the SkyWater SKY130 device
documentation.
The clock path's devices are not held to these limits, and no bench in CI
reads them. A hand run of the ``div`` bench at ff_cold (1.98 V) with every
node saved, on the deck of the CI run of 0a42e77 (extracted divider, guard,
phase generator and drivers, a rail-to-rail clock with 100 ps edges from
50 ohm, f_LO 200 and 300 MHz, not kept) read the divider's, guard's and
phase generator's devices, not the drivers'. It found up to 2.20 V between two
terminals of a synchroniser device, 2.22 V in the phase generator and
2.13 V in a divider latch, and at most 0.24 V of junction forward bias: the
clock's edges couple through the gates into internal nodes above VDD and
below VSS. These lie above the 1.95 V of the modelled range and are listed
in ``signoff/pending`` (part ``clock_path_voltages``).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Parameter
     - Minimum
     - Maximum
     - Note
   * - Supply VDD to VSS
     - -0.3 V
     - 1.98 V
     - No margin is rated above the operating range, because at 1.98 V the
       switch gates already stand 2.03 V over their channels with idle
       ports (section 10).
   * - EN, T2, T1, T0
     - VSS - 0.3 V
     - VDD + 0.3 V
     - Junction forward bias.
   * - CKP, CKN
     -
     - 0.6 V peak a side
     - The operating maximum. The receiver's device voltages were not read
       above it.
   * - P1 available power, f_RF = 0.8 f_LO
     -
     - -12 dBm at tt, -9 dBm at ss_hot and ss_cold
     - The rated TX input (section 10). No level is rated at ff_cold.
   * - DC at P1, P2, P3
     - 0 V
     - 0 V
     - The ports must be AC-coupled or held at 0 V, because a negative DC
       level forward biases the switch junctions.
   * - Temperature
     - -40 C
     - 85 C
     - The characterised range.

4. Operating Conditions
=======================

The conditions under which the figures of this datasheet hold are listed
below. The four sign-off corners span them, and six crossed corners check
their crossings with each block's shortest bench (below).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Process
     - tt, ss and ff, with the resistors and MIM capacitors at their high
       or low corner (the sign-off corners pair high with ss and low with
       ff, and the crossed corners below the reverse)
   * - Clock frequency (2 f_LO)
     - 170 to 600 MHz
   * - Clock amplitude and waveform
     - 0.2 to 0.6 V peak a side, square, edges of 100 ps or less, 50 ohm
       source
   * - Ratio f_RF / f_LO in use
     - 0.7 to 0.85 (section 6)
   * - Port DC level
     - 0 V

A sine clock of 0.2 V peak a side fails at ss_cold: the receiver gives no
output at 600 MHz, and under mismatch its clock can stop for good at
400 MHz.

The sign-off corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and MIM
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low

The sign-off corners pair slow transistors with high passives and fast
ones with low passives. The corners below cross them inside the same
ranges. Each block's shortest bench (``rxloop``, ``rxduty``, ``div``,
``drv``, ``idle``, ``circ`` at its three operating points, ``model``, and
``core`` for the core alone) was run once at each of them by
``make crossed``, outside CI, on the sources committed as 7a6dc50, and
every row of those benches was met (Crossed corners, the tables that the
run writes). One case is held in CI, as row ``drv_clear_mm_rclow`` of the
crossed configuration: the clearance between adjacent switch gates over 12
mismatch samples at ss_cold_rclow. There the gates overlapped by up to
3.85 ps until the phase buffer's first pull-down was enlarged (Design
Failures, section 1). The crossed corners were run on the sources of
release 1.0 and not again for release 1.1, so the clock-loss guard, the
tuning bits' bias and the changed ``rxduty`` deck have not been run there.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and MIM
   * - ss_cold_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_cold_hv
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_hot_rclow
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_lv_rchigh
     - ff
     - 1.62 V
     - 85 C
     - high
   * - ff_cold_rchigh
     - ff
     - 1.98 V
     - -40 C
     - high

The least margins found at the crossed corners are listed below
(``make crossed``: the whole-circuit rows on the extracted core with the
clock path as schematics, the receiver rows on the schematic, and
``core_loss13`` on the core alone, extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - Worst at the crossed corners
     - Where
   * - ``circ`` margin, f_RF = 0.8 f_LO
     - at least 0 dB
     - 2.36 dB
     - ss_hot_rclow
   * - ``circ_low`` margin
     - at least 0 dB
     - 1.12 dB
     - ss_cold_rclow
   * - ``circ_high`` margin
     - at least 0 dB
     - 2.31 dB
     - ss_hot_rclow
   * - ``core_loss13``
     - at most 4.5 dB
     - 4.13 dB
     - ss_hot_rclow
   * - ``drv_gap``
     - at most 60 ps
     - 52.0 ps
     - ff_hot_lv_rchigh
   * - ``drv_clear``
     - at least 0 ps
     - 18.6 ps
     - ff_hot_lv
   * - ``drv_edge``
     - at most 80 ps
     - 70.5 ps
     - ss_cold_rclow
   * - ``rx_duty_rate``
     - 49.5 to 50.5 %
     - 50.21 %
     - ss_cold_hv, 600 MHz
   * - ``rx_pm``
     - at least 60 deg
     - 84.0 deg
     - ss_cold_rclow
   * - ``model_loss``
     - at most 0.5 dB
     - 0.088 dB
     - ss_cold_rclow

EN is asynchronous to the clock, so the whole IP was also started at the
band's high end (f_LO 300 MHz from a 600 MHz clock, ratio 0.85, code 0)
with EN raised at eight times across one clock period, at every crossing
of tt, ss and ff transistors with 1.62 and 1.98 V and -40 and 85 C, and at
tt. It circulated at all 104 points, with a least margin of 2.25 dB at
ss_hot (``make start`` on 2934ae3, extracted, outside CI; Start-up at the
band's high end). Row ``circ_high_en`` holds the eight EN times at ss_hot in
CI.

5. Electrical Characteristics
=============================

The figures below are from the sign-off runs ``signoff run
signoff/tumrin.toml`` and ``signoff run signoff/crossed.toml`` made by
``.ci/run`` on a fresh clone of 2934ae3. Every whole-circuit figure (marked
extracted) simulates the merged extraction of the whole IP, the clock path
drawn beside the core, with each transistor's fingers merged. The block
benches of the receiver, divider, guard and phase generator simulate the
extractions of the drawn blocks they hold, and are marked extracted too;
the wires between those blocks are estimates there (6 fF on each of CK and
CKB where the top cell draws about 110 fF, and 15 fF a phase), listed in
``signoff/pending`` (part ``block_bench_wires``).
The receiver's loop figures are from its leaf schematics (marked
schematic), and figures marked model are from the harmonic
transfer-matrix model fed with parameters that block benches measured on
the extracted core at the same corner. Each range spans the four corners
unless stated. Rows of the specification come first, then the project's
own rows. The sections after this one give the figures of release 1.1's
sign-off run on f9ad02a, with the core extracted and the clock path as
schematics, unless a figure names another run. They were not made again on
the drawn IP, whose figures are those of this section.

.. list-table::
   :header-rows: 1
   :widths: 22 20 12 18 14 14

   * - Parameter
     - Conditions
     - Limit
     - Value
     - Source
     - Row
   * - Loss, P1 to P3
     - f_RF = f_LO = 200 MHz
     - at most 4.5 dB
     - 3.80 to 4.34 dB
     - extracted
     - ``loss13``
   * - Loss, P3 to P2
     - f_RF = f_LO = 200 MHz
     - at most 4.5 dB
     - 4.07 to 4.40 dB
     - extracted
     - ``loss32``
   * - Loss, P1 to P3
     - f_RF = f_LO = 100 MHz, tt
     - at most 4.5 dB
     - 4.21 dB
     - extracted
     - ``loss13_100``
   * - Loss, P3 to P2
     - f_RF = f_LO = 100 MHz, tt
     - at most 4.5 dB
     - 4.29 dB
     - extracted
     - ``loss32_100``
   * - Isolation, P1 to P2
     - f_RF = f_LO = 200 MHz, code 0
     - at least 15 dB
     - 7.96 to 8.30 dB, not met (section 13)
     - extracted
     - ``iso12``
   * - Isolation, P1 to P2, worst of 12 mismatch samples
     - f_RF = f_LO = 200 MHz, tt
     - at least 12 dB
     - 8.06 to 8.18 dB at 11 samples on the 185 ns timeline of the sampled runs, and no value at sample 2, whose gain had not settled within 0.05 dB, not met (section 13)
     - extracted
     - ``iso12_mm``
   * - Match, P3
     - f_RF = f_LO = 200 MHz, tt
     - at most -10 dB
     - -11.16 dB
     - extracted
     - ``match3``
   * - Wake-up, EN to gain within 0.5 dB
     - f_RF = f_LO = 200 MHz
     - at most 150 ns
     - 16.3 to 16.9 ns
     - extracted
     - ``wakeup``
   * - Supply power
     - f_LO 200 MHz, tt
     - at most 10 mW
     - 7.12 mW
     - extracted
     - ``power``
   * - Model loss P1 to P3 against the transistors
     - f_RF = f_LO = 200 MHz
     - at most 0.5 dB
     - 0.021 to 0.103 dB
     - model and extracted
     - ``model_loss``
   * - Band of 20 dB isolation (stretch)
     - f_LO 200 MHz, code 0
     - at least 10 %
     - 13.2 to 16.3 %
     - model
     - ``iso_band``
   * - P1dB, P1 to P3 (stretch)
     - f_RF = f_LO = 200 MHz, tt
     - at least 0 dBm
     - 0.49 dBm
     - extracted
     - ``p1db``
   * - Circulation margin
     - f_RF = 0.8 f_LO, f_LO 200 MHz, tt
     - at least 0 dB
     - 2.50 dB
     - extracted
     - ``circ_tt``
   * - Circulation margin
     - f_RF = 0.8 f_LO, f_LO 200 MHz
     - at least 0 dB
     - 2.37 to 2.52 dB
     - extracted
     - ``circ``
   * - Circulation margin, low band end
     - f_LO 125 MHz, ratio 0.7, code 0
     - at least 0 dB
     - 0.98 to 2.39 dB
     - extracted
     - ``circ_low``
   * - Circulation margin, high band end
     - f_LO 300 MHz, ratio 0.85, code 0
     - at least 0 dB
     - 2.26 to 2.54 dB
     - extracted
     - ``circ_high``
   * - Circulation margin, high band end, EN at eight times in a clock period
     - f_LO 300 MHz, ratio 0.85, code 0, ss_hot
     - at least 0 dB
     - 2.25 to 2.26 dB
     - extracted
     - ``circ_high_en``
   * - Isolation, P1 to P2, worst of 12 mismatch samples
     - f_RF = 0.8 f_LO, 200 MHz, tt
     - at least 12 dB
     - 27.6 to 28.5 dB
     - extracted
     - ``iso12_op_mm``
   * - Gap between adjacent switch gates at 50 %
     - f_LO 200 MHz
     - at most 60 ps
     - 50.6 to 85.6 ps, not met (Attempts, section 5)
     - extracted
     - ``drv_gap``
   * - Clearance between adjacent gates below 0.55 V
     - f_LO 200 MHz
     - at least 0 ps
     - 20.3 to 42.3 ps
     - extracted
     - ``drv_clear``
   * - Clearance, worst of 12 mismatch samples
     - f_LO 200 MHz, ff_cold
     - at least 0 ps
     - 17.1 to 23.8 ps on the 45 ns timeline of the sampled runs
     - extracted
     - ``drv_clear_mm``
   * - Clearance, worst of 12 mismatch samples
     - f_LO 200 MHz, ss_cold_rclow (section 4)
     - at least 0 ps
     - 16.1 to 29.1 ps on the 45 ns timeline of the sampled runs
     - extracted
     - ``drv_clear_mm_rclow``
   * - Switch gate edge, 10 to 90 %
     - f_LO 200 MHz
     - at most 80 ps
     - 47.3 to 74.2 ps
     - extracted
     - ``drv_edge``
   * - Spread of the eight gates' rises about their quarters
     - f_LO 200 MHz
     - at most 15 ps
     - 6.3 to 20.8 ps, not met (Attempts, section 5)
     - extracted
     - ``gate_skew``
   * - Clock duty at the divider
     - 400 MHz, 0.2 V peak a side
     - 49.5 to 50.5 %
     - 49.77 to 50.06 %
     - extracted
     - ``rx_duty``
   * - Clock duty, worst of 12 mismatch samples
     - 400 MHz, 0.2 V peak, tt
     - 49.5 to 50.5 %
     - 49.69 to 50.77 %, not met (pending)
     - extracted
     - ``rx_duty_mm``
   * - Receiver start-up
     - 10 ns supply ramp, 0.2 V peak
     - at most 1000 ns
     - 38.1 to 61.2 ns
     - extracted
     - ``rx_start``
   * - Receiver loop phase margin
     - common and differential mode
     - at least 60 deg
     - 84.4 to 95.9 deg
     - schematic
     - ``rx_pm``
   * - Divider I/Q error
     - f_LO 200 MHz
     - at most 1 deg
     - 0.01 to 0.10 deg
     - extracted
     - ``div_iq``
   * - Switch gates with EN low
     - at power-up and after the clock stops
     - at most 0.1 V
     - below 1 uV
     - extracted
     - ``idle_gates``
   * - Rated TX input, P1
     - f_RF = 0.8 f_LO, f_LO 200 MHz, tt
     - at least -12 dBm
     - -12 dBm
     - extracted
     - ``tx_rated``
   * - Clock feedthrough, highest port's sum of f_LO harmonics
     - f_LO 200 MHz, tone off
     - at most -31 dBm
     - -19.9 to -18.3 dBm, not met (section 9)
     - extracted
     - ``ft_port``
   * - Clock feedthrough, highest single harmonic
     - f_LO 200 MHz, tone off
     - at most -37 dBm
     - -25.9 to -24.3 dBm, not met (section 9)
     - extracted
     - ``ft_harm``
   * - Switch gate above VDD or below VSS
     - f_LO 200 MHz, idle ports
     - at most 20 mV
     - 58.3 to 87.0 mV, not met (section 10)
     - extracted
     - ``gate_overshoot``
   * - Clock-loss guard trip
     - clock stopped high or low
     - at most 50 ns
     - 26.6 to 49.1 ns
     - extracted
     - ``guard_trip``
   * - Lowest ENS at the slowest clock
     - 170 MHz, 0.2 V peak a side
     - at least 1.2 V
     - 1.60 to 1.97 V
     - extracted
     - ``guard_hold``
   * - Lowest ENS, worst of 12 mismatch samples
     - 170 MHz, 0.2 V peak, ss_cold
     - at least 1.2 V
     - 1.601 to 1.603 V
     - extracted
     - ``guard_hold_mm``
   * - Highest switch gate with the clock stopped
     - EN high, from 50 ns after the last edge
     - at most 0.1 V
     - 0.07 to 0.19 mV, and 1.69 V at ss_cold, not met (pending)
     - extracted
     - ``ckstop_gates``
   * - Restart after a 200 ns clock stop
     - f_RF = 0.8 f_LO, f_LO 200 MHz
     - at most 150 ns
     - 31.2 to 43.8 ns
     - extracted
     - ``ckstop_restart``

The circulation figures behind the margins at f_RF = 0.8 f_LO (rows
``circ_tt`` and ``circ``) are listed below for each corner (extracted).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 16 18

   * - Corner
     - Loss 1 to 3 (dB)
     - Loss 3 to 2 (dB)
     - Isolation 1 to 2 (dB)
     - Match P3 (dB)
     - Margin (dB)
   * - tt
     - 1.95
     - 2.00
     - 27.9
     - -14.06
     - 2.50
   * - ss_hot
     - 2.08
     - 2.13
     - 23.6
     - -14.65
     - 2.37
   * - ss_cold
     - 2.01
     - 2.05
     - 23.8
     - -14.45
     - 2.45
   * - ff_cold
     - 1.89
     - 1.98
     - 27.5
     - -13.38
     - 2.52

The model is held to the transistors at each corner by the bench ``model``.
Its block benches measure the switches' Ron, threshold and off capacitance,
the path, node and bank capacitances on the extracted core, and each switch
gate's timing on the whole circuit. The model's port 1 to 3 loss at
f_RF = f_LO = 200 MHz is then compared with the ``tx`` deck's, run in the
same bench. The figures are listed below (model and extracted, sign-off
run).

.. list-table::
   :header-rows: 1
   :widths: 10 12 13 13 13 13 13 13

   * - Corner
     - Loss 1 to 3, model (dB)
     - Loss 1 to 3, transistors (dB)
     - Difference (dB, at most 0.5)
     - Isolation 1 to 2, model (dB)
     - Isolation 1 to 2, transistors (dB)
     - 20 dB isolation band, model (%)
     - Model's code at the low and high band ends
   * - tt
     - 4.082
     - 4.046
     - 0.036
     - 8.13
     - 8.13
     - 14.8
     - 0 and 0
   * - ss_hot
     - 4.316
     - 4.337
     - 0.021
     - 8.26
     - 8.30
     - 13.3
     - 0 and 0
   * - ss_cold
     - 4.241
     - 4.314
     - 0.073
     - 8.15
     - 8.17
     - 13.2
     - 0 and 0
   * - ff_cold
     - 3.901
     - 3.798
     - 0.103
     - 8.00
     - 7.96
     - 16.3
     - 0 and 0

The model settles its own truncation. Its harmonic count is doubled until
no figure (S31, S23, S33 and S21 in dB, read as ``meas`` reads the
transistors) moves by more than 0.01 dB, with an extrapolation over the
last three counts for sharp edges, and a figure that settles neither way
within three doublings is refused. Against an exact periodic steady state
of the ideal circuit with step edges (Ron 5 ohm, 18.4 pF a path, 50 ohm
ports, ratios 0.7 to 1.0), computed in the model's own test, the settled
model agrees within 0.001 dB on every figure, where the single count of
release 1.0 was off by 0.12 dB on S31 and by 10 dB on S21 in the notch.

6. Operating Band and Tuning Code
=================================

The circulator isolates below its clock. For a given f_LO the 20 dB
isolation notch sits at a ratio f_RF / f_LO set by the path time constant,
from about 0.72 at f_LO 125 MHz to 0.8 at 200 MHz and 0.85 to 0.9 at
300 MHz. A receiver tunes by choosing f_LO for its f_RF at the ratio of the
notch. The rows ``circ_low`` and ``circ_high`` hold the band's two ends at
every corner with the nominal code, and their figures are listed below
(extracted, from release 1.1's sign-off run on f9ad02a). The margin is the least of 4.5 dB less
each loss, the isolation less 15 dB, and -10 dB less the port 3 match.

.. list-table::
   :header-rows: 1
   :widths: 10 14 15 15 16 15 15

   * - End
     - Corner
     - Loss 1 to 3 (dB)
     - Loss 3 to 2 (dB)
     - Isolation 1 to 2 (dB)
     - Match P3 (dB)
     - Margin (dB)
   * - low
     - tt
     - 2.03
     - 2.08
     - 21.8
     - -11.69
     - 1.69
   * - low
     - ss_hot
     - 2.03
     - 2.08
     - 22.1
     - -12.35
     - 2.35
   * - low
     - ss_cold
     - 1.98
     - 2.04
     - 22.2
     - -12.26
     - 2.26
   * - low
     - ff_cold
     - 2.06
     - 2.13
     - 20.3
     - -10.95
     - 0.95
   * - high
     - tt
     - 1.92
     - 2.01
     - 23.1
     - -13.75
     - 2.49
   * - high
     - ss_hot
     - 2.03
     - 2.10
     - 19.7
     - -13.90
     - 2.40
   * - high
     - ss_cold
     - 2.00
     - 2.08
     - 19.7
     - -13.93
     - 2.42
   * - high
     - ff_cold
     - 1.81
     - 1.92
     - 29.7
     - -13.54
     - 2.58

The model chooses a tuning code per frequency. For each f_RF from 85 to
250 MHz it searches f_LO from 85 to 300 MHz, ratios from 0.6 to 0.95 whose
common period is 80 ns or less, and the eight codes, and keeps the point of
best margin. At every corner it keeps code 0, because every step of the P3
bank lowers the port 3 impedance and worsens the match, both losses and the
isolation together. The same holds on the transistors at both band ends
(codes 1, 2 and 4 at the low end and 1, 2, 4 and 7 at the high end, at tt).
The rows ``code_low`` and ``code_high`` hold the model to code 0 at the
band-end rows' operating points at every corner, so the rows run the code
that the model picks. An extract of the table at tt and at ff_cold, the
corner of least margin, is listed below. The whole tables are
``doc/tuning_tt.csv`` and ``doc/tuning_ff_cold.csv``, written by ``make
plots`` from release 1.1's sign-off run on f9ad02a.

.. list-table::
   :header-rows: 1
   :widths: 8 8 8 8 8 8 8 8 8 8 8 8

   * - f_RF (MHz)
     - f_LO, tt (MHz)
     - Ratio, tt
     - Code, tt
     - Loss 1 to 3, tt (dB)
     - Isolation, tt (dB)
     - Match, tt (dB)
     - Margin, tt (dB)
     - f_LO, ff_cold (MHz)
     - Ratio, ff_cold
     - Code, ff_cold
     - Margin, ff_cold (dB)
   * - 85
     - 113.3
     - 3/4
     - 0
     - 2.23
     - 19.4
     - -12.1
     - 2.12
     - 113.3
     - 3/4
     - 0
     - 1.26
   * - 100
     - 133.3
     - 3/4
     - 0
     - 2.06
     - 22.8
     - -12.7
     - 2.44
     - 128.6
     - 7/9
     - 0
     - 2.23
   * - 115
     - 153.3
     - 3/4
     - 0
     - 1.95
     - 25.2
     - -13.0
     - 2.55
     - 147.9
     - 7/9
     - 0
     - 2.44
   * - 130
     - 173.3
     - 3/4
     - 0
     - 1.89
     - 23.7
     - -13.1
     - 2.61
     - 167.1
     - 7/9
     - 0
     - 2.56
   * - 145
     - 193.3
     - 3/4
     - 0
     - 1.86
     - 20.8
     - -13.0
     - 2.64
     - 186.4
     - 7/9
     - 0
     - 2.64
   * - 160
     - 213.3
     - 3/4
     - 0
     - 1.85
     - 18.4
     - -12.9
     - 2.65
     - 205.7
     - 7/9
     - 0
     - 2.69
   * - 175
     - 225.0
     - 7/9
     - 0
     - 1.86
     - 19.9
     - -13.3
     - 2.64
     - 225.0
     - 7/9
     - 0
     - 2.72
   * - 190
     - 237.5
     - 4/5
     - 0
     - 1.87
     - 21.4
     - -13.6
     - 2.63
     - 244.3
     - 7/9
     - 0
     - 2.75
   * - 205
     - 256.2
     - 4/5
     - 0
     - 1.87
     - 19.2
     - -13.4
     - 2.63
     - 256.2
     - 4/5
     - 0
     - 2.73
   * - 220
     - 264.0
     - 5/6
     - 0
     - 1.91
     - 23.9
     - -14.0
     - 2.59
     - 275.0
     - 4/5
     - 0
     - 2.74
   * - 235
     - 282.0
     - 5/6
     - 0
     - 1.91
     - 21.4
     - -13.8
     - 2.59
     - 293.8
     - 4/5
     - 0
     - 2.72
   * - 250
     - 300.0
     - 5/6
     - 0
     - 1.91
     - 19.5
     - -13.6
     - 2.59
     - 300.0
     - 5/6
     - 0
     - 2.70

Note that the best margin is set by the losses wherever the isolation
passes about 17.5 dB, so the table keeps the ratio of least loss there,
beside the notch rather than on it. A receiver that wants the deepest
isolation runs at the notch ratio of the band sweep below, for about
0.1 dB more loss.

The band sweep of ``make sweep`` ran ``circ`` on the transistors at tt with
code 0 (extracted core, run recorded in ``doc/band_sweep.csv``) on the
sources of 7a6dc50. The model
with the tt parameters of release 1.1's sign-off run on f9ad02a is compared with it below
(``doc/band_sweep_model.csv``, written by ``make plots``). The margin is
listed in dB, transistors first and model second.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - f_LO
     - ratio 0.6
     - ratio 0.7
     - ratio 0.75
     - ratio 0.8
     - ratio 0.85
     - ratio 0.9
   * - 125 MHz
     - 0.02 / -0.02
     - 1.69 / 1.67
     - 2.36 / 2.38
     - 2.19 / 2.24
     - not read
     - -2.83 / -2.78
   * - 200 MHz
     - -2.57 / -2.65
     - 1.27 / 1.16
     - 2.61 / 2.65
     - 2.54 / 2.59
     - 2.37 / 2.42
     - 0.78 / 0.88
   * - 300 MHz
     - -5.75 / -5.80
     - -3.82 / -3.91
     - -2.11 / -2.20
     - 0.91 / 0.78
     - 2.49 / 2.56
     - 2.23 / 2.32

Over the 17 points that were read, the model's losses are within
0.09 dB of the transistors' and its isolation within 0.5 dB. The model
reads the port 3 to 2 loss lower than the transistors, most at f_LO
300 MHz (0.085 dB at ratio 0.9); in the sweep of release 1.0, before the
phase buffer change, the losses agreed within 0.06 dB. The point at f_LO 125 MHz and ratio 0.85 has a common
period of 160 ns, which no ``circ`` window holds, and it is written in the
table as failed. The model's widest band of 20 dB isolation at f_LO
200 MHz with code 0 is 13.1 to 16.3 % of its centre frequency (stretch row
``iso_band``, at least 10 %).

7. Typical Curves
=================

The curves below are drawn by ``make plots`` from release 1.1's sign-off run on f9ad02a and the
band sweep.

.. figure:: sparams_tt.png

   S-parameters against f_RF at f_LO 200 MHz, code 0, tt. Lines are the
   model with the tt parameters of release 1.1's sign-off run on f9ad02a, and points are the
   transistor band sweep (extracted core).

.. figure:: isolation_band.png

   Port 1 to 2 isolation at the f_LO, ratio and code that the model's
   tuning table chooses for each f_RF from 85 to 250 MHz, at tt and at
   ff_cold (model).

.. figure:: wakeup_tt.png

   Wake-up at f_RF = f_LO = 200 MHz, tt: port 1 to 3 gain in one-period
   windows against the settled gain (extracted core).

.. figure:: gates_tt.png

   The eight switch gates over one and a half periods at f_LO 200 MHz, tt
   (extracted core, clock path as schematics).

.. figure:: core_layout.png

   The drawn core, 392.5 by 359.2 um.

8. Noise Figure Estimate
========================

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the port 3 to 2 noise figure is an estimate from the model,
not a simulation of the transistors. Each switch is a noise current of
4kT g(t) across its conductance, and each tuning-bit switch and each port
resistor is a thermal source. The model folds every source through the
harmonic transfer matrices to P2, and the estimate is the spot
single-sideband noise figure at f_RF, with the port resistors at 290 K, the
switches at the corner's temperature and the P2 load noiseless. It leaves
out the clock path's noise and jitter, flicker noise and the noise of the
switches' substrate. The estimates at f_RF = 0.8 f_LO, f_LO 200 MHz and
code 0 are listed below (model, from the ``model`` bench of release 1.1's sign-off run on f9ad02a).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Noise figure estimate, P3 to P2 (dB)
     - Loss P3 to P2, model (dB)
   * - tt
     - 1.26
     - 1.91
   * - ss_hot
     - 1.58
     - 2.01
   * - ss_cold
     - 1.14
     - 1.93
   * - ff_cold
     - 1.02
     - 1.87

The estimate lies below the 3 to 2 loss (about 1.9 dB). The network
converts noise between the harmonics of f_LO, and part of the noise that
reaches P2 at f_RF is the P2 load's own noise from other bands, which the
definition leaves out with the load, so the figure is not bounded by the
loss as it would be for a time-invariant passive network. At tt the noise
at P2 and f_RF is 64 % the P2 load's own, 27 % the P3 source's band, 6 %
the switches, 3 % P1 and 1 % P3's other bands (model estimate, the sign-off
run's tt parameters). The 65 nm reference measured 2.6 to 4.2 dB on its
large-RC chip, which includes what this estimate leaves out.

9. Clock Feedthrough
====================

Every switch edge puts a short spike on all three ports. In the
non-overlap gap the switches turning off let their channel charge go onto
P1, the path nodes, P3 and P2 together, a common-mode spike of about 60 ps,
so nearly all of the power lies at multiples of 4 f_LO. The ``tx``
testbench stops its tone at 295 ns, reads each port from 315 to 335 ns over
whole f_LO periods, and prints the power into the port's 50 ohm of every
f_LO harmonic up to 4 GHz (20 harmonics at f_LO 200 MHz, 40 at 100 MHz),
each port's sum, the highest port's sum (row ``ft_port``, at most -31 dBm)
and the highest single harmonic (row ``ft_harm``, at most -37 dBm). The
figures at f_LO 200 MHz are listed below for each corner (extracted,
sign-off run).

.. list-table::
   :header-rows: 1
   :widths: 16 8 13 13 13 13 13 11

   * - Corner
     - Port
     - 4 f_LO (dBm)
     - 8 f_LO (dBm)
     - 12 f_LO (dBm)
     - 16 f_LO (dBm)
     - 20 f_LO (dBm)
     - Sum (dBm)
   * - tt
     - P1
     - -31.9
     - -28.1
     - -27.1
     - -26.9
     - -27.1
     - -20.9
   * - tt
     - P2
     - -31.9
     - -28.1
     - -27.0
     - -26.9
     - -27.1
     - -20.9
   * - tt
     - P3
     - -31.9
     - -28.1
     - -27.0
     - -26.9
     - -27.1
     - -20.9
   * - ss_hot
     - P3
     - -31.7
     - -28.2
     - -27.4
     - -27.5
     - -28.0
     - -21.3
   * - ss_cold
     - P3
     - -30.0
     - -26.5
     - -25.7
     - -25.8
     - -26.5
     - -19.7
   * - ff_cold
     - P1
     - -33.1
     - -29.0
     - -27.7
     - -27.3
     - -27.3
     - -21.5

The rows at ss_hot, ss_cold and ff_cold are each corner's highest port,
and the other ports lie within 0.6 dB of it. At tt and f_LO 100 MHz the
highest port's sum is -23.4 dBm. Both rows miss by about 10 dB at every
corner. Dummy switches on the ports cut the feedthrough by at most 4 dB in
three recorded attempts and were taken out (Attempts, section 3), so the
feedthrough is that of release 1.0 within 0.5 dB. The spectrum stays flat
up to 4 GHz, so the total grows with the upper limit of the sum. In
release 1.0 a copy of ``tx`` with steps of 20 ps in place of 100 ps read
-21.4 dBm at tt against -20.9 dBm, so these figures read about 0.5 dB high.
A receiver
after P2 sees these tones at 4 f_LO and above (500 MHz or more over the
band), and a transmitter at P1 sees the same level.

10. Rated TX Input and Compression
==================================

The rated TX input is -12 dBm of available power at P1 at tt, with the tone
at 0.8 f_LO and f_LO 200 MHz (row ``tx_rated``). Up to that level every core
device (the eight switches, the sixteen transistors of the last driver
stages, and the tuning bank's switches and bias devices) stays within 2.0 V
between any two terminals and within 0.3 V of junction forward bias, the
off tuning bits stay off, and the port 1 to 2 isolation stays at 20 dB or
more. The bench ``txstep`` steps the tone from -30 to +6 dBm in 3 dB steps
in one run and reads each step over its last common period. Its figures at
tt are plotted below (extracted core, sign-off run).

.. image:: txstep_tt.png

The level is set by the device voltages, not by the isolation. The on
switch's gate stands at the supply plus its overshoot over a path node
that swings below ground, so the largest voltage between two terminals
passes 2.0 V one step above the rating, where the path nodes also forward
bias their junctions by more than 0.3 V. At tt the isolation holds 28 dB up
to 0 dBm and falls below 20 dB at +6 dBm. The level at each corner is listed
below (extracted core, ``signoff sim signoff/tumrin.toml txstep --corner
ss_hot,ss_cold,ff_cold`` on commit 40e6098, and tt from release 1.1's sign-off run on f9ad02a).

.. list-table::
   :header-rows: 1
   :widths: 16 16 34 34

   * - Corner
     - Highest level within every limit
     - Largest voltage between terminals at -30 dBm and at that level
     - What ends it at the next step
   * - tt
     - -12 dBm
     - 1.86 V, 1.96 V
     - 2.01 V between terminals and 0.32 V of forward bias at -9 dBm
   * - ss_hot
     - -9 dBm
     - 1.69 V, 1.83 V
     - 0.33 V of forward bias at -6 dBm
   * - ss_cold
     - -9 dBm
     - 1.71 V, 1.83 V
     - 0.35 V of forward bias at -6 dBm
   * - ff_cold
     - none
     - 2.03 V at -30 dBm
     - 2.03 V between terminals at -30 dBm

At ff_cold no step meets the limits. With idle ports the switch gates
already stand 2.03 V over a path node that the switching spikes take
below ground, because the supply is 1.98 V and the last stage overshoots
(Design Failures, section 1). The single-ended core therefore carries no
rated TX level at ff_cold. The differential mode with bootstrapped switch
clocks planned for release 2.0 is meant to hold every corner.

The port 1 to 3 input 1 dB compression point at f_RF = f_LO = 200 MHz is
2.20 dBm at tt (extracted, stretch row ``p1db``, at least 0 dBm). It lies
above the rated TX input, so the compression point is read with the core's
devices outside their modelled range and is not a rating. The ports
sit at 0 V and the switch bodies at ground, so compression starts when a
path node swings below about -0.5 V and an off switch begins to conduct.
The 65 nm reference measured +0.8 to +3.4 dBm.

11. Clock-Loss Guard
====================

A clock that stops while EN is high would leave one switch of each bank
closed, so P1 would reach P2 through about 8 dB. A guard beside the
synchroniser (``tumrin_div_guard``) clears both synchroniser flops when no
CK edge has come for 20 to 40 ns, so every switch opens as it does with EN
low. Two timers, each a res_high_po resistor of about 330 kohm charging a
MIM capacitor of about 0.13 pF, are reset by CK and by CKB through 22 kohm
into minimum gates. A clock stopped at either level therefore lets one
timer charge past a long inverter's threshold. When the clock returns, the
timers reset within a cycle, and the synchroniser releases on CK as it does
after EN rises, so the first phase is whole. The guard takes 24.6 uW at
tt, within its 0.05 mW budget: 21.2 uW on its own supply and 3.4 uW more
in the receiver for the reset load (a copy of the ``guard`` bench with the
guard on a supply of its own and the clock at 400 MHz, run by hand and not
kept). No bench in CI reads the guard's device voltages. In the hand run
of section 3 at ff_cold its node ``rbn`` reached 2.14 V, 0.16 V above VDD,
from the clock edges' coupling. The figures are listed below (sign-off
run).

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 16 14

   * - Parameter
     - Conditions
     - Limit
     - Value
     - Row
   * - Trip, from the last CK edge to ENS below 0.1 V
     - 170 MHz, 0.2 V peak, stopped high or low
     - at most 50 ns
     - 20.6 (ff_cold) to 37.8 ns (ss_cold)
     - ``guard_trip``
   * - Lowest ENS while the clock runs
     - 170 MHz, 0.2 V peak a side
     - at least 1.2 V
     - VDD, no trip (1.62 V at ss_cold)
     - ``guard_hold``
   * - Lowest ENS, 12 mismatch samples
     - 170 MHz, 0.2 V peak, ss_cold
     - at least 1.2 V
     - 1.616 V, no trip
     - ``guard_hold_mm``
   * - Highest switch gate from 50 ns after the last edge
     - EN high, P1 tone, clock stopped 200 ns
     - at most 0.1 V
     - 0.20 mV (all gates below 0.1 V 21 to 39 ns after the last edge)
     - ``ckstop_gates``
   * - Port 1 to 2 isolation while stopped
     - f_RF = 0.8 f_LO, f_LO 200 MHz
     -
     - 49.4 dB
     - printed by ``ckstop``
   * - Restart, first returning edge to gain within 0.5 dB
     - f_RF = 0.8 f_LO, f_LO 200 MHz
     - at most 150 ns
     - 31.3 to 39.1 ns
     - ``ckstop_restart``

12. Power, Wake-up and Area
===========================

The supply power at f_LO 200 MHz, tt, is 5.91 mW (extracted, row ``power``,
at most 10 mW). Most of it charges the eight switch gates, so the power
scales with f_LO. The power of each block at tt is listed below, from the
runs of release 1.1's sign-off run on f9ad02a. The receiver's figure is from ``rxstart`` with a
0.2 V input at 400 MHz, the divider's (with the guard) and the phase
generator's from ``div`` with the first driver stages as load, and the rest
is the total of ``tx`` less those three.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - Power (mW)
     - Budget (mW)
     - Source
   * - Receiver ``tumrin_rx``
     - 0.46
     - 1.0
     - schematic, ``rxstart``
   * - Divider, synchroniser and guard ``tumrin_div``
     - 0.21
     - 0.45
     - schematic, ``div``
   * - Phase generator ``tumrin_phgen``
     - 0.37
     - 0.3
     - schematic, ``div``
   * - Drivers and core
     - 4.87
     - 5.0
     - extracted core, ``tx`` less the above
   * - Total
     - 5.91
     - 10 (limit)
     - extracted core, ``tx``

The phase generator is over its 0.3 mW budget by 0.07 mW, which the total
absorbs, and no change was made for it. The guard's 0.05 mW budget is
included in the divider's line. During a supply ramp of 1 us the divider
miscounts between about 0.94 and 1.37 V before it settles (a review run of
release 1.0, not kept), so EN should be held low until the supply is
within its range. The wake-up from EN rising to port 1 to 3 gain within
0.5 dB of steady is at most 16.9 ns over the corners (row ``wakeup``, at
most 150 ns). With EN low every switch gate stays below 0.1 V with or
without a clock (row ``idle_gates``).

The whole IP is drawn in Magic and measures 443.5 by 359.2 um
(0.159 mm2). The core is drawn as four path quadrants mirrored about the
central P3 node, each with its 4 x 4 MIM array, its two switches and their
last driver stages, and the tuning bank with its bias devices at the
centre, in 392.5 by 359.2 um. The receiver (70 by 36 um), the divider with
its guard (95 by 36 um) and the phase generator (68 by 36 um) stand in a
strip along the core's west edge, and the eight driver chains (102.5 by
36 um) in the core's west pocket between its two west quadrants. Every
gate run from a chain to its core input is drawn 395.4 um long. The top
cell and each block have no DRC error in the PDK's KLayout deck or in
Magic's full rules, and match their schematics in LVS (``signoff run`` of
``signoff/top.toml``, ``signoff/core.toml`` and the four block
configurations, 2934ae3). Extraction is capacitance only, and the core's
drawn wiring is estimated at 0.39 ohm a path from its squares.

.. image:: tumrin_layout.png
   :alt: Layout of the whole IP, the clock path west of the core

13. Isolation with the Tone at f_LO
===================================

The specification places its loss, isolation, match and wake-up rows at
f_LO 200 MHz with the tone at f_LO, and those rows are judged as written.
The losses, match and wake-up are met there. The port 1 to 2 isolation is
not. It is about 8 dB at every corner (rows ``iso12``, at least 15 dB, and
``iso12_mm``, at least 12 dB at the worst mismatch sample), and both rows
are out of reach.

With the tone at f_LO, each path sees its signal at DC, where the path
capacitors give no phase, so the non-reciprocal part of the port 1 to 2
transfer cannot cancel the reciprocal one. The plan's ideal-switch
calculation keeps the isolation below 9.5 dB wherever both losses are
within 4.5 dB, over path capacitances of 3 to 150 pF, tuning capacitance of
0 to 30 pF, Ron of 0 to 8 ohm, unequal banks, non-overlap gaps of up to
50 %, a series capacitor at P3 and resistors across the path capacitors.
The model agrees (8.0 to 8.2 dB at the four corners, section 5).

Three attempts were made on the transistors in release 0.1 (schematic)
and are recorded in *Attempts*, section 1, each with a record of its own.
The first cut gave 7.99 dB at tt. The largest tuning capacitance (code 111) gave 8.68 dB
with 4.43 dB of loss. Path capacitors quartered to 4.6 pF gave 10.0 dB with
6.02 dB of loss, past the loss limit. Isolation rises only where loss rises
with it. Both rows stay printed as unmet in every sign-off run, with their
best figures, and are listed as pending. The circulator isolates below its
clock, where the rows ``circ_tt``, ``circ``, ``circ_low`` and ``circ_high``
judge it.

14. Changes from the 65 nm Reference
====================================

Tumrin carries the large-RC circulator of *Inductorless, Widely-Tunable
N-Path Shekel Circulators Based on Harmonic Engineering* (sections II and
III) from 65 nm CMOS to SKY130. The changes are listed below with their
reasons.

.. list-table::
   :header-rows: 1
   :widths: 18 26 26 30

   * - Item
     - 65 nm reference
     - Tumrin
     - Reason
   * - Band
     - 0.11 to 1.1 GHz of operation, ratio 0.75 to 0.95
     - f_RF of 85 to 250 MHz, f_LO of about 113 to 300 MHz, ratio 0.7 to
       0.85
     - A static 1.8 V divider in this kit tops out near a 600 MHz input,
       so f_LO stops at 300 MHz. Below about 115 MHz of f_LO the path time
       constant no longer puts a 20 dB notch in the band, and the P3 bank
       cannot restore it.
   * - Clock and divider
     - operation up to 1.1 GHz
     - divide-by-two of two static master-slave latches from a clock at
       2 f_LO of at most 600 MHz, shown to toggle at 700 MHz at ss_hot
       (row ``div_toggle``) and to start at 600 MHz whenever EN rises
       (row ``circ_high_en``, section 4)
     - A 1.8 V divider in this kit tops out near a 600 MHz input, which
       sets the top of the band, and the 700 MHz row keeps a margin above
       it at the slow hot corner.
   * - Switch width
     - sized for loss in 65 nm
     - 270 um nfet_01v8 in ten 27 um fingers, gates contacted at both ends
     - Ron of 4.5 ohm or less at the slow hot corner (3.9 ohm measured on
       the extracted core), since every switch is open during the
       non-overlap gaps and the f_RF = f_LO loss rows are the tightest.
   * - Path capacitance
     - 17.5 pF, 4 paths
     - 18.4 pF of cap_mim_m3_1 a path, 4 paths
     - The large-RC regime is kept. The notch sits at 0.8 f_LO at 200 MHz
       with the nominal code.
   * - Phase shift
     - fixed 90 degrees, non-overlapping clocks
     - fixed 90 degrees, non-overlapping 25 % phases
     - Kept, so the clocks stay quadrature phases from the divider and no
       phase shifter is needed.
   * - P3 tuning bank
     - 3 bits, 0.2 to 1 pF
     - 3 bits, 1, 2 and 4 pF
     - Scaled to the lower band. The model finds the nominal code best
       everywhere in the band (section 6), so the bank is a trim, not a
       band selector.
   * - Coils
     - none
     - none
     - Kept. Every capacitor is MIM and every resistor is poly.
   * - Area and power
     - 0.176 mm2, 9.6 mW at 500 MHz
     - core 0.141 mm2, 5.9 mW at f_LO 200 MHz
     - The area is mostly the four 18.4 pF MIM arrays, 74 pF in all against
       the reference's 70 pF. The power is mostly the gate drive, which
       scales with f_LO.
