# Tumrin

Tumrin is an inductorless four-path Shekel circulator for SKY130, built as
product IP for a duty-cycled full-duplex sub-GHz radio. Port 1 (TX) passes to
port 3 (antenna), and port 3 passes to port 2 (RX), over a clock-tuned band
of about 85 to 250 MHz, with no coil on chip or board. It carries the
large-RC N-path Shekel circulator of *Inductorless, Widely-Tunable N-Path
Shekel Circulators Based on Harmonic Engineering* (sections II and III) from
65 nm CMOS to SKY130. Release 1.0 holds the circuit over the corners of
process, supply and temperature and a fixed-seed mismatch run, with the
switch core drawn in Magic and every whole-circuit row simulated on the
extracted core. It adds a harmonic transfer-matrix model of the four-path
network, held within 0.1 dB of the transistors at every corner, the band's
two ends on the transistors, and the [datasheet](doc/datasheet.rst). Each
block's shortest bench has also been run once at six corners crossed inside
the specification's ranges, and the one case that failed there is mended
and held as a row (section 3).

## 1. Block Diagram

The clock arrives at twice the switch rate f_LO. It is received, divided into
quadrature, decoded into four non-overlapping 25 % phases and buffered onto
the eight switch gates. Bank A connects P1 to the four path capacitors and
bank B connects P2, one phase ahead. The capacitors' bottom plates join as P3.

```
 CKP ─┐  ┌──────┐ CK   ┌───────────────┐ I IB Q QB ┌───────┐ PH1..4 ┌───────┐ GA1..4 GB1..4
 CKN ─┴─►│  rx  ├─────►│ div, EN sync  ├──────────►│ phgen ├───────►│  drv  ├──────┐
         └──────┘ CKB  └───────▲───────┘    ENS    └───▲───┘        └───────┘      │
 EN ───────────────────────────┴───── EN, ENS ─────────┘                          ▼
        ┌───────────────────────────────── core ─────────────────────────────────┐
 P1 ────┤ last driver stages, 4 bank-A nfets ─► paths X1..X4 ◄─ 4 bank-B nfets    ├──── P2
        │ 4 x cap_mim_m3_1 (18.4 pF), bottom plates joined as P3                 │
 T2..T0 ┤ 3-bit binary MIM bank (1, 2, 4 pF) from P3 to ground through nfets     │
        └───────────────────────────────────┬────────────────────────────────────┘
                                            P3 (antenna)
```

The blocks and their files are listed below. Leaf cells are xschem
schematics, and every block above them is hand-written SPICE.

| Block | File | Leaf cells |
|---|---|---|
| `tumrin` (top) | `spice/tumrin.spice` | |
| `tumrin_rx` | `spice/tumrin_rx.spice` | `tumrin_rx_bias`, `_inv`, `_latch`, `_buf` |
| `tumrin_div` | `spice/tumrin_div.spice` | `tumrin_div_latch`, `_dffr`, `_inv`, `_invs` |
| `tumrin_phgen` | `spice/tumrin_phgen.spice` | `tumrin_ph_dec`, `_buf`, `_en` |
| `tumrin_drv` | `spice/tumrin_drv.spice` | `tumrin_drv_inv1`, `_inv2`, `_inv3` |
| `tumrin_core`, `tumrin_tune` | `spice/tumrin_core.spice`, `spice/tumrin_tune.spice`, layout `layout/tumrin_core.tcl` | devices only |

The core is drawn by `layout/tumrin_core.tcl` with the PDK's Magic device
generators, and `make layout` writes it under `build/`. Four path quadrants
are mirrored in x and y about the central P3 node. Each holds its 4 x 4 MIM
array, its two switches and their last driver stages, and the tuning bank
sits at the centre. P1 and P2 reach the four switches by buses of equal
length, and every switch finger's gate is contacted at both ends. The core
is 392.5 by 359.2 um (0.141 mm2). The script prints each path's wiring
resistance, estimated from the drawn squares (0.39 ohm a path against a
budget of 0.5 ohm), and writes no layout past that budget.

![Drawn core](doc/core_layout.png)

## 2. Pins

The pins of the top cell `tumrin` are listed below, in subcircuit order.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply |
| CKP, CKN | input | differential clock at 2 f_LO (170 to 600 MHz), 0.2 to 0.6 V peak a side, AC-coupled inside |
| EN | input | CMOS enable, asynchronous to the clock. Low opens every switch at once, with or without a clock |
| T2, T1, T0 | input | CMOS tuning code, static while EN is high; nominal code 000 |
| P1, P2, P3 | RF | TX, RX and antenna ports at 0 V DC, 50 ohm |

## 3. Results

The [datasheet](doc/datasheet.rst) gives the electrical characteristics, the
band and its tuning code, the typical curves, the noise estimate, the clock
feedthrough and what changed from the 65 nm reference.

The table below is `spec/table.md` of the sign-off run
`signoff run signoff/tumrin.toml` of 2026-12-20, made by `.ci/run` on a fresh
clone of 7a6dc50. Every whole-circuit row (the benches `tx`, `ant`, `circ`,
`circshort`, `p1db`, `drv`, `idle` and the `tx` deck inside `model`)
simulates the extracted core, with each transistor's fingers merged, while
the receiver, divider, phase generator and first driver stages are
schematics. The table calls those rows "on the schematic" because the clock
path is not drawn, which is listed in `signoff/pending`. The receiver and
divider rows (`rxstart`, `rxloop`, `rxduty`, `div`) are schematic only. The
rows on `model` compare the harmonic transfer-matrix model, fed with
parameters that block benches measure on the extracted core at the same
corner, with the transistors. Each row ran at every corner that it names: tt,
ss_hot, ss_cold and ff_cold. Sampled rows ran 12 fixed-seed mismatch samples
at the corner that they name. The worst value is shown, with where it
occurred.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Port 1 to 3 loss, f_LO 200 MHz, tone at f_LO, nominal code | at most 4.5 | 4.0974 | dB | ss_hot flo=200000000.0 ratio=1.0 | 3.8015 | 4.0974 | met on the schematic |
| Port 3 to 2 loss, f_LO 200 MHz, tone at f_LO, nominal code | at most 4.5 | 4.214 | dB | ss_hot flo=200000000.0 ratio=1.0 | 3.9396 | 4.214 | met on the schematic |
| Port 1 to 3 loss, f_LO 100 MHz, tone at f_LO, nominal code | at most 4.5 | 4.1832 | dB | tt flo=100000000.0 ratio=1.0 | 4.1832 | 4.1832 | met on the schematic |
| Port 3 to 2 loss, f_LO 100 MHz, tone at f_LO, nominal code | at most 4.5 | 4.2647 | dB | tt flo=100000000.0 ratio=1.0 | 4.2647 | 4.2647 | met on the schematic |
| Port 1 to 2 isolation, f_LO 200 MHz, tone at f_LO, one fixed (nominal) code | at least 15 | 7.9869 | dB | ff_cold flo=200000000.0 ratio=1.0 | 7.9869 | 8.2483 | missed on the schematic |
| Port 1 to 2 isolation at the worst of 12 fixed-seed mismatch samples, no trim, nominal code, typical | at least 12 | 7.9961 | dB | tt flo=200000000.0 ratio=1.0 sample 1 | 7.9961 | 8.1162 | missed on the schematic |
| Port 3 match (reflection), f_LO 200 MHz, tone at f_LO, nominal code | at most -10 | -12.448 | dB | tt flo=200000000.0 ratio=1.0 | -12.448 | -12.448 | met on the schematic |
| Wake-up: from enable to port 1 to 3 gain within 0.5 dB of steady state | at most 150 | 16.875 | ns | ss_cold flo=200000000.0 ratio=1.0 | 12.5 | 16.875 | met on the schematic |
| Supply power with clock reception, division, phase generation and drivers, f_LO 200 MHz | at most 10 | 5.8836 | mW | tt flo=200000000.0 ratio=1.0 | 5.8836 | 5.8836 | met on the schematic |
| Model port 1 to 3 loss against the transistors at the same corner, f_LO 200 MHz, tone at f_LO | at most 0.5 | 0.09199 | dB | ss_hot | 0.040348 | 0.09199 | met on the schematic |
| Widest band with port 1 to 2 isolation of at least 20 dB, f_LO 200 MHz (model) | at least 10 | 13.143 | % | ss_cold | 13.143 | 16.3 | met on the schematic (stretch) |
| Port 1 to 3 input 1 dB compression point, f_LO 200 MHz, tone at f_LO, typical | at least 0 | 2.7609 | dBm | tt flo=200000000.0 ratio=1.0 | 2.7609 | 2.7609 | met on the schematic (stretch) |
| Circulation at f_RF = 0.8 f_LO, f_LO 200 MHz, nominal code: least margin to the loss, isolation and match limits, typical | at least 0 | 2.5442 | dB | tt flo=200000000.0 ratio=0.8 | 2.5442 | 2.5442 | met on the schematic |
| Circulation at f_RF = 0.8 f_LO, f_LO 200 MHz, one fixed code: least margin to the loss, isolation and match limits, every corner | at least 0 | 2.4937 | dB | ss_hot flo=200000000.0 ratio=0.8 | 2.4937 | 2.5823 | met on the schematic |
| Receiver start-up: from a 10 ns supply ramp with every node at 0 V to a divider clock at the input period with 45 to 55 % duty, input 0.2 V peak a side | at most 1000 | 58.331 | ns | ss_hot | 37.878 | 58.331 | met on the schematic |
| Phase margin of the receiver's self-bias loops, the smaller of the common and the differential mode | at least 60 | 84.406 | deg | ss_cold | 84.406 | 95.9 | met on the schematic |
| Clock duty at the divider's clock pins, input 0.2 V peak a side | at least 49.5, at most 50.5 | 50.2 | % | ss_cold fck=400000000.0 vck=0.2 | 49.991 | 50.2 | met on the schematic |
| I/Q error of the divider itself, f_LO 200 MHz | at most 1 | 0.00216 | deg | tt flo=200000000.0 | 0.00072 | 0.00216 | met on the schematic |
| Widest gap at 50 % between adjacent switch gates, f_LO 200 MHz | at most 60 | 56.349 | ps | ss_hot flo=200000000.0 | 33.8 | 56.349 | met on the schematic |
| Least time between adjacent switch gates both below 0.55 V (no overlap), f_LO 200 MHz | at least 0 | 14.597 | ps | ff_cold flo=200000000.0 | 14.597 | 34.118 | met on the schematic |
| Slowest 10 to 90 % edge at the switch gates, f_LO 200 MHz | at most 80 | 70.74 | ps | ss_cold flo=200000000.0 | 45.077 | 70.74 | met on the schematic |
| Highest switch gate with EN low, at power-up and after the clock stops | at most 0.1 | 5.1974e-07 | V | ss_hot flo=200000000.0 | 1.1367e-10 | 5.1974e-07 | met on the schematic |
| Receiver clock edges in 1 us of static clock input | at most 0 | 0 |  | tt flo=200000000.0 | 0 | 0 | met on the schematic |
| Port 1 to 2 isolation at f_RF = 0.8 f_LO, worst of 12 fixed-seed mismatch samples, nominal code, typical | at least 12 | 28.258 | dB | tt flo=200000000.0 ratio=0.8 sample 9 | 28.258 | 28.615 | met on the schematic |
| Highest synchroniser output ENS from 5 ns after EN falls with the clock stopped | at most 0.1 | 7.1764e-07 | V | ss_hot flo=200000000.0 | 2.043e-07 | 7.1764e-07 | met on the schematic |
| Clock duty at the divider's clock pins in steady state, input 0.2 V peak a side, worst of 12 fixed-seed mismatch samples | at least 49.5, at most 50.5 | 50.494 | % | tt fck=400000000.0 vck=0.2 sample 7 | 49.725 | 50.494 | met on the schematic |
| Receiver free-running margin 1 - R_f (gm_x - g_o) / (1 + C_L/C_t), worst of 12 fixed-seed mismatch samples. At least 0 means that the cross-coupled pair cannot free-run | at least 0 | 1.2351 |  | ss_cold sample 9 | 1.2351 | 1.5802 | met on the schematic |
| Least time between adjacent switch gates both below 0.55 V, worst of 12 fixed-seed mismatch samples, f_LO 200 MHz | at least 0 | 11.183 | ps | ff_cold flo=200000000.0 sample 5 | 11.183 | 14.707 | met on the schematic |
| Clock duty at the divider's clock pins, input 0.6 V peak a side at 400 MHz | at least 49.5, at most 50.5 | 50.075 | % | ss_hot fck=400000000.0 vck=0.6 | 49.96 | 50.075 | met on the schematic |
| Clock duty at the divider's clock pins, input 0.2 V peak a side at 170 and 600 MHz | at least 49.5, at most 50.5 | 50.246 | % | ss_hot fck=170000000.0 vck=0.2 | 49.973 | 50.246 | met on the schematic |
| Ratio of the I period to the CK period with a 700 MHz input of 0.4 V peak a side, 2 while the divider toggles | at least 1.99, at most 2.01 | 2 |  | ss_hot fck=700000000.0 vck=0.4 | 2 | 2 | met on the schematic |
| Circulation at the band's low end: f_LO 125 MHz, ratio 0.7, f_RF 87.5 MHz, code 0. Least margin to the loss, isolation and match limits, every corner | at least 0 | 0.95054 | dB | ff_cold code=0 flo=125000000.0 ratio=0.7 | 0.95054 | 2.3544 | met on the schematic |
| Circulation at the band's high end: f_LO 300 MHz (600 MHz clock), ratio 0.85, f_RF 255 MHz, code 0. Least margin to the loss, isolation and match limits, every corner | at least 0 | 2.4 | dB | ss_hot code=0 flo=300000000.0 ratio=0.85 | 2.4 | 2.5811 | met on the schematic |
| Tuning code of best margin in the model at f_LO 125 MHz, ratio 0.7, the code that circ_low runs | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Tuning code of best margin in the model at f_LO 300 MHz, ratio 0.85, the code that circ_high runs | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The rows at f_RF = f_LO are measured as the specification writes them. Their
isolation stays near 8 dB, because the baseband then sits at DC, where the
path capacitors give no phase. Three recorded attempts and the plan's
ideal-switch analysis show those two rows out of reach, and they stay
printed as unmet (datasheet section 11). The circulator isolates below its
clock. The rows `circ_tt` and `circ` judge it at f_RF = 0.8 f_LO, and
`circ_low` and `circ_high` at the band's two ends (f_RF 87.5 MHz at f_LO
125 MHz, and 255 MHz at 300 MHz), each with the code that the model picks
there (rows `code_low` and `code_high`). Note that `rx_duty_mm` is met with 0.006 % to spare at its worst sample (sample 7), that `drv_gap` is 56.3 ps at ss_hot against 60 ps since the phase buffer change, and that `circ_low` has its least margin, 0.95 dB, at ff_cold, where the port 3 match sets it. Every row not met is listed
with its reason in `signoff/pending`.

The drawn core alone is judged by `signoff run signoff/core.toml` in the
same CI run. It has no DRC error in the PDK's KLayout deck or in Magic's
full rules, its LVS matches (34 devices and 16 ports), and the planted
layout fault is caught by LVS. Its loss at each corner, with its gates
driven by the testbench through the third driver stage's resistance, is
listed below (extracted, one device a finger).

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Port 1 to 3 loss, f_LO 200 MHz, tone at f_LO (at most 4.5 dB) | 3.94 dB | 4.05 dB | 4.01 dB | 3.89 dB |

The crossed-corner row is judged by `signoff run signoff/crossed.toml` in
the same CI run, which ends `SIGNOFF PASS crossed: 2 passed; not
applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`. Its
table is listed below (whole circuit with the extracted core and the clock
path as schematics; section "Crossed corners" below).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least time between adjacent switch gates both below 0.55 V, worst of 12 fixed-seed mismatch samples, f_LO 200 MHz, at ss, 1.62 V, -40 C with low resistors and MIM | at least 0 | 13.072 | ps | ss_cold_rclow flo=200000000.0 sample 1 | 13.072 | 19.046 | met on the schematic |

Four faults are planted, each a patch in `tests/faults/` that the sign-off
run applies to a copy. All four were caught in that run.

| Fault | Slip | Caught by |
|---|---|---|
| `drv_bank_b_phase` | bank B chain 2 fed from PH2 in place of PH1 | row `drv_clear` (-1236 ps at ff_cold) |
| `div_q_wrong_latch` | Q and QB buffered from the wrong latch outputs | row `div_iq` (179.96 deg) |
| `core_mim_swap` | one quadrant's MIM plates swapped in the layout | LVS of the core |
| `drv_a3_small_middle` | middle stage of driver chain A3 is the small first-stage cell | row `drv_gap` (201.3 ps at ss_cold, 99.8 ps at least) |

The fourth fault moved the model's port 1 to 3 loss at f_RF = f_LO by
+0.66 dB at tt (the transistors moved by +1.38 dB) in release 1.0, before
the phase buffer change, as section 4 of the design review records.

### Crossed corners

The four locked corners pair slow transistors with high resistors and MIM
and the low supply, and fast ones with low passives, the high supply and
the cold. `make crossed` runs each block's shortest bench once, outside CI,
at six corners that cross them inside the specification's ranges: ss at
-40 C with low passives (ss_cold_rclow) or at 1.98 V (ss_cold_hv), ss at
85 C with low passives (ss_hot_rclow), ff at 85 C and 1.62 V with low or
high passives (ff_hot_lv, ff_hot_lv_rchigh), and ff at -40 C and 1.98 V
with high passives (ff_cold_rchigh). The benches are `rxloop`, `rxduty`,
`div`, `drv`, `idle`, `circ` at its three operating points, `model` and,
for the core alone, `core`. The locked corners stay as they are.

The first such run (the same two commands by hand, on f322565) met every
row at every crossed corner. Its
least clearance between adjacent switch gates was 11.7 ps at
ss_cold_rclow, below the 15.3 ps of ff_cold, where the mismatch row
samples. Twelve mismatch samples of `drv` at ss_cold_rclow, run by hand
with `signoff sim ... drv --samples 12`, then showed the gates
overlapping: -3.85 ps at worst, 7 samples below 0. The cause was the phase
buffer's first pull-down, a 0.75/0.15 um nfet whose mismatch moved the end
of a phase by up to 12.6 ps. It is now 1.15/0.3 um ([Design Failures](doc/failures.rst), section 1),
and the case is held in CI by the row `drv_clear_mm_rclow` of
`signoff/crossed.toml`, with its own corner. Mismatch samples of
`rxloop` at ss_cold_rclow gave a free-running margin of 1.18 at worst
(1.24 at ss_cold), met. Twelve samples of `drv` at ff_hot_lv_rchigh in
the same run showed the widest gap reaching 69.7 ps (56.0 ps nominal)
before the change; no row samples the gap.

`make crossed` was run again on the sources committed as 7a6dc50 and met
every row at every crossed corner. Its tables are in
[Crossed corners](doc/crossed_corners.md). The least margins there are 2.36 dB for `circ`
(ss_hot_rclow), 1.12 dB for `circ_low` (ss_cold_rclow), 4.13 dB of loss for
`core_loss13` (ss_hot_rclow), 52.0 ps of gap (ff_hot_lv_rchigh) and 18.6 ps
of clearance (ff_hot_lv). The `div` bench also prints a flag, `first_ok`,
that no row holds: 1 when the first phase is whole and no two adjacent
phase-generator outputs are above 0.55 V together in the first two periods
after EN. It reads 0 at ff_hot_lv (0.561 V) and ss_hot_rclow (0.604 V),
and read 0 at ss_cold_rclow and ss_hot_rclow before the change; it reads 1
at every locked corner (0.39 to 0.53 V in the CI run of 7a6dc50). The
switch gates behind those outputs keep 18.6 ps of clearance or more at
every crossed corner (`drv_clear`), so this is listed here and not mended.

The band sweep of `make sweep` (transistors at tt, code 0, f_LO of 125, 200
and 300 MHz at ratios from 0.6 to 0.9) is in `doc/band_sweep.csv`, with the
point that `circ` cannot read written as failed. `make plots` compares the
model with it (`doc/band_sweep_model.csv`) and writes the model's tuning
tables and the datasheet's plots from the sign-off run. Both were made
again on the sources of 7a6dc50, the plots from its CI run. The sweep
shared the machine with the release runs of section 6, so the run time
that its table records (2863 CPU-seconds, 1128 s wall) is longer than it
would be alone.

![S-parameters at f_LO 200 MHz, tt](doc/sparams_tt.png)

## 4. Use

The sign-off tool `signoff` is required, with ngspice, xschem, Magic,
netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, and Python 3 with numpy,
threadpoolctl and pytest (`requirements.txt`). `make plots` also needs
matplotlib. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. This release ends on `SIGNOFF OPEN`, with every open item in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, draws and extracts the core, runs `tx`, `ant` and `circ` at tt, and prints their results table |
| `make layout` | draws the core into `build/layout/tumrin_core.gds` and prints the wiring estimate |
| `make merged` | extracts the core and merges each transistor's fingers, for the whole-circuit rows |
| `make test` | runs the measurement, model and merge tests |
| `make check` | builds everything from source, runs the tests, then `signoff run` on `signoff/core.toml`, `signoff/crossed.toml` and `signoff/tumrin.toml` side by side |
| `make sweep` | runs `circ` at tt with code 0 over the band, four runs at a time, and writes `doc/band_sweep.csv` |
| `make crossed` | runs each block's shortest bench once at six corners crossed inside the specification's ranges, outside CI, and writes `doc/crossed_corners.md` |
| `make plots` | after a sign-off run, writes the datasheet's plots, the model's tuning tables (`doc/tuning_*.csv`) and `doc/band_sweep_model.csv` |
| `python3 -m model figures PARAMS.json --flo HZ --ratio R` | the model's figures for a parameter set, such as a run's `params.json` (also `band`, `table` and `noise`) |

CI runs `.ci/run`, which installs the Python packages, prints
`signoff/pending` and calls `make check`.

## 5. Run Time

The run times of each bench are listed below. They were taken on the
8-core machine that runs CI, in the CI run of 862127e (release 1.0), from
each simulation's start and end while the other runs shared the machine;
the later CI run of 7a6dc50 changed one device of the phase buffer and no
deck, and its per-run times were not kept. One ngspice run uses one thread,
and `signoff/tumrin.toml` runs six at a time.

| Bench | Runs | Each run | All runs |
|---|---|---|---|
| `ant` | 5 | 149 s | 12.4 min |
| `circ` | 12 | 158 s | 31.6 min |
| `circshort` (sampled row at 0.8 f_LO) | 12 | 72 s | 14.5 min |
| `div` | 4 | 91 s | 6.1 min |
| `drv` | 16 | 33 s | 8.8 min |
| `idle` | 4 | 126 s | 8.4 min |
| `model` (block decks, model and `tx` deck) | 4 | 187 s | 12.5 min |
| `p1db` | 1 | 178 s | 3.0 min |
| `rxduty` | 29 | 87 s | 42.2 min |
| `rxloop` | 16 | 1 s | 0.4 min |
| `rxstart` | 4 | 221 s | 14.7 min |
| `tx` | 17 | 122 s | 34.6 min |
| `core` (core alone, one device a finger) | 4 | 53 s | 3.6 min |
| `drv` in `signoff/crossed.toml` (12 samples at ss_cold_rclow, one core; CI run of 7a6dc50, from its log's spec line) | 12 | 37 s | 7.5 min |

The planted faults rerun `drv` and `div` at every corner in a copy, and
those reruns are not in the counts. `make crossed`, which is not part of
CI, ran 78 simulations of the whole circuit or the clock path and six of
the core in about 22 minutes on 7 cores on 7a6dc50's sources: the sum of
their run times, from each run folder's first and last file, is 124
minutes for the whole circuit and clock path and 7 minutes for the core. The totals of the CI run, taken by
`/usr/bin/time` around `.ci/run`, are listed below.

| What | Time |
|---|---|
| `.ci/run` on a fresh clone of 7a6dc50, CPU (builds, tests and the three configurations) | 187 CPU-minutes (11,123 s user, 85 s system) |
| `.ci/run` on a fresh clone of 7a6dc50, wall | 34 min 8 s |
| `.ci/run` on a fresh clone of 862127e (release 1.0, two configurations), CPU | 200 CPU-minutes (11,884 s user, 96 s system) |
| `.ci/run` on a fresh clone of 862127e, wall | 38 min 59 s |

CI is held under 240 CPU-minutes. An earlier CI run of this release, with
eight whole-circuit runs at a time in place of six, the sampled isolation
row on the full `circ` deck, a 50 ns `tx` tail and the model's code table
inside the bench, took about 290 CPU-minutes by the same start-and-end count
(it was not timed by `/usr/bin/time`), because each run then took up to 1.5
times the CPU time. The wall time is over the 30 minutes that CI aims at.
In the run of 862127e the last run to finish was the `circ` row at the
band's high end at ff_cold (332 s), which ran alone for its last minutes.
In the run of 7a6dc50 the core and the crossed-corner row took one core
each beside the whole circulator's six, and finished first. One `tx` run on the extracted core at tt took
about 4 min 27 s with a device a finger and about 1 min 48 s with the
fingers merged (release 0.2, one thread), so the whole-circuit rows use the
merged extraction. On a machine with 2 cores the same CI run
is expected to take about four times as long, which was not measured.

## 6. Release Runs

`signoff run --release` was run on the three configurations in the CI
clone of 7a6dc50 after the CI run, side by side (six, one and one cores),
while `make sweep` ran beside them. Their last lines are listed below.

| Configuration | Last line | Exit |
|---|---|---|
| `signoff/core.toml` | `SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals` | 0 |
| `signoff/crossed.toml` | `SIGNOFF PASS crossed: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults` | 0 |
| `signoff/tumrin.toml` | `SIGNOFF OPEN tumrin (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals` | 0 |

The whole circulator stays open on two rows, `iso12` and `iso12_mm`,
which are out of reach with three recorded attempts and printed as unmet
with their best figures (7.99 dB and 8.00 dB). It is not signed off, and
only a last line of `SIGNOFF PASS` would be. The drawn core alone and the
crossed-corner row are signed off. Those release runs printed the same
figures as the CI run (every value of the three `spec/values.csv` tables
compared equal) and caught the same four faults.
