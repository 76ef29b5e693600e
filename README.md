# Tumrin

Tumrin is an inductorless four-path Shekel circulator for SKY130, built as
product IP for a duty-cycled full-duplex sub-GHz radio. Port 1 (TX) passes to
port 3 (antenna), and port 3 passes to port 2 (RX), over a clock-tuned band
of about 85 to 250 MHz, with no coil on chip or board. It carries the
large-RC N-path Shekel circulator of *Inductorless, Widely-Tunable N-Path
Shekel Circulators Based on Harmonic Engineering* (sections II and III) from
65 nm CMOS to SKY130. The switch core is drawn in Magic, and every
whole-circuit figure is simulated on its extraction. A harmonic
transfer-matrix model of the four-path network is held to the transistors at
every corner. The [datasheet](doc/datasheet.rst) gives the electrical
characteristics, and [Release History](doc/history.rst) the earlier
releases and hand runs.

## 1. Block Diagram

The clock arrives at twice the switch rate f_LO. It is received, divided into
quadrature, decoded into four non-overlapping 25 % phases and buffered onto
the eight switch gates. Bank A connects P1 to the four path capacitors and
bank B connects P2, one phase ahead. The capacitors' bottom plates join as P3.
A clock-loss guard beside the synchroniser clears it when no clock edge has
come for about 20 to 40 ns, so a stopped clock opens every switch as EN low
does.

```
 CKP ─┐  ┌──────┐ CK   ┌─────────────────────┐ I IB Q QB ┌───────┐ PH1..4 ┌───────┐ GA1..4 GB1..4
 CKN ─┴─►│  rx  ├─────►│ div, EN sync, guard ├──────────►│ phgen ├───────►│  drv  ├──────┐
         └──────┘ CKB  └──────────▲──────────┘    ENS    └───▲───┘        └───────┘      │
 EN ──────────────────────────────┴───────── EN, ENS ────────┘                          ▼
        ┌───────────────────────────────── core ─────────────────────────────────┐
 P1 ────┤ last driver stages, 4 bank-A nfets ─► paths X1..X4 ◄─ 4 bank-B nfets    ├──── P2
        │ 4 x cap_mim_m3_1 (18.4 pF), bottom plates joined as P3                 │
 T2..T0 ┤ 3-bit binary MIM bank (1, 2, 4 pF) from P3 to ground through nfets,    │
        │ each open plate biased near VDD - Vt                                   │
        └───────────────────────────────────┬────────────────────────────────────┘
                                            P3 (antenna)
```

The blocks and their files are listed below. Leaf cells are xschem
schematics, and every block above them is hand-written SPICE.

| Block | File | Leaf cells |
|---|---|---|
| `tumrin` (top) | `spice/tumrin.spice` | |
| `tumrin_rx` | `spice/tumrin_rx.spice` | `tumrin_rx_bias`, `_inv`, `_latch`, `_buf` |
| `tumrin_div` | `spice/tumrin_div.spice` | `tumrin_div_latch`, `_dffr`, `_inv`, `_invs`, `_guard` |
| `tumrin_phgen` | `spice/tumrin_phgen.spice` | `tumrin_ph_dec`, `_buf`, `_en` |
| `tumrin_drv` | `spice/tumrin_drv.spice` | `tumrin_drv_inv1`, `_inv2`, `_inv3` |
| `tumrin_core`, `tumrin_tune` | `spice/tumrin_core.spice`, `spice/tumrin_tune.spice`, layout `layout/tumrin_core.tcl` | devices only |

The core is drawn by `layout/tumrin_core.tcl` with the PDK's Magic device
generators, and `make layout` writes it under `build/`. Four path quadrants
are mirrored in x and y about the central P3 node. Each holds its 4 x 4 MIM
array, its two switches and their last driver stages, and the tuning bank
with its bias devices sits at the centre. P1 and P2 reach the four switches
by buses of equal length, and every switch finger's gate is contacted at both
ends. The core is 392.5 by 359.2 um (0.141 mm2). The script prints each
path's wiring resistance, estimated from the drawn squares (0.39 ohm a path
against a budget of 0.5 ohm), and writes no layout past that budget.

![Drawn core](doc/core_layout.png)

## 2. Pins

The pins of the top cell `tumrin` are listed below, in subcircuit order.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply |
| CKP, CKN | input | differential clock at 2 f_LO (170 to 600 MHz), 0.2 to 0.6 V peak a side, AC-coupled inside |
| EN | input | CMOS enable, asynchronous to the clock. Low opens every switch at once, with or without a clock |
| T2, T1, T0 | input | CMOS tuning code, static while EN is high; nominal code 000 |
| P1, P2, P3 | RF | TX, RX and antenna ports at 0 V DC, 50 ohm. Rated TX input at P1: -12 dBm at tt (datasheet section 9) |

## 3. Results

The [datasheet](doc/datasheet.rst) gives the electrical characteristics, the
band and its tuning code, the typical curves, the rated TX input and
absolute maximum ratings, the clock-loss guard, the noise estimate, the
clock feedthrough and what changed from the 65 nm reference.

The table below is `spec/table.md` of the sign-off run
`signoff run signoff/tumrin.toml` made by `.ci/run` on a fresh clone of
f9ad02a. Every whole-circuit row simulates the extracted core, with each
transistor's fingers merged, while the receiver, divider with its guard,
phase generator and first driver stages are schematics. The table calls
those rows "on the schematic" because the clock path is not drawn, which
is listed in `signoff/pending`. The receiver, divider and guard rows
(`rxstart`, `rxloop`, `rxduty`, `div`, `guard`) are schematic only. The rows
on `model` compare the harmonic transfer-matrix model, fed with parameters
that block benches measure on the extracted core at the same corner, with
the transistors. Each row ran at every corner that it names: tt, ss_hot,
ss_cold and ff_cold. Sampled rows ran 12 fixed-seed mismatch samples at the
corner that they name. The worst value is shown, with where it occurred.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Port 1 to 3 loss, f_LO 200 MHz, tone at f_LO, nominal code | at most 4.5 | 4.0774 | dB | ss_hot flo=200000000.0 ratio=1.0 | 3.7973 | 4.0774 | met on the schematic |
| Port 3 to 2 loss, f_LO 200 MHz, tone at f_LO, nominal code | at most 4.5 | 4.2146 | dB | ss_hot flo=200000000.0 ratio=1.0 | 3.9353 | 4.2146 | met on the schematic |
| Port 1 to 3 loss, f_LO 100 MHz, tone at f_LO, nominal code | at most 4.5 | 4.1809 | dB | tt flo=100000000.0 ratio=1.0 | 4.1809 | 4.1809 | met on the schematic |
| Port 3 to 2 loss, f_LO 100 MHz, tone at f_LO, nominal code | at most 4.5 | 4.2559 | dB | tt flo=100000000.0 ratio=1.0 | 4.2559 | 4.2559 | met on the schematic |
| Port 1 to 2 isolation, f_LO 200 MHz, tone at f_LO, one fixed (nominal) code | at least 15 | 7.9803 | dB | ff_cold flo=200000000.0 ratio=1.0 | 7.9803 | 8.2239 | missed on the schematic |
| Port 1 to 2 isolation at the worst of 12 fixed-seed mismatch samples, no trim, nominal code, typical | at least 12 | 8.0181 | dB | tt flo=200000000.0 ratio=1.0 sample 12 | 8.0181 | 8.1195 | missed on the schematic |
| Port 3 match (reflection), f_LO 200 MHz, tone at f_LO, nominal code | at most -10 | -12.485 | dB | tt flo=200000000.0 ratio=1.0 | -12.485 | -12.485 | met on the schematic |
| Wake-up: from enable to port 1 to 3 gain within 0.5 dB of steady state | at most 150 | 16.875 | ns | ss_hot flo=200000000.0 ratio=1.0 | 12.5 | 16.875 | met on the schematic |
| Supply power with clock reception, division, phase generation and drivers, f_LO 200 MHz | at most 10 | 5.9125 | mW | tt flo=200000000.0 ratio=1.0 | 5.9125 | 5.9125 | met on the schematic |
| Model port 1 to 3 loss against the transistors at the same corner, f_LO 200 MHz, tone at f_LO | at most 0.5 | 0.11102 | dB | ss_hot | 0.038297 | 0.11102 | met on the schematic |
| Widest band with port 1 to 2 isolation of at least 20 dB, f_LO 200 MHz (model) | at least 10 | 13.153 | % | ss_cold | 13.153 | 16.284 | met on the schematic (stretch) |
| Port 1 to 3 input 1 dB compression point, f_LO 200 MHz, tone at f_LO, typical | at least 0 | 2.1986 | dBm | tt flo=200000000.0 ratio=1.0 | 2.1986 | 2.1986 | met on the schematic (stretch) |
| Circulation at f_RF = 0.8 f_LO, f_LO 200 MHz, nominal code: least margin to the loss, isolation and match limits, typical | at least 0 | 2.5358 | dB | tt flo=200000000.0 ratio=0.8 | 2.5358 | 2.5358 | met on the schematic |
| Circulation at f_RF = 0.8 f_LO, f_LO 200 MHz, one fixed code: least margin to the loss, isolation and match limits, every corner | at least 0 | 2.4937 | dB | ss_hot flo=200000000.0 ratio=0.8 | 2.4937 | 2.5854 | met on the schematic |
| Receiver start-up: from a 10 ns supply ramp with every node at 0 V to a divider clock at the input period with 45 to 55 % duty, input 0.2 V peak a side | at most 1000 | 58.331 | ns | ss_hot | 37.878 | 58.331 | met on the schematic |
| Phase margin of the receiver's self-bias loops, the smaller of the common and the differential mode | at least 60 | 84.406 | deg | ss_cold | 84.406 | 95.9 | met on the schematic |
| Clock duty at the divider's clock pins, input 0.2 V peak a side | at least 49.5, at most 50.5 | 50.18 | % | ss_cold fck=400000000.0 vck=0.2 | 49.984 | 50.18 | met on the schematic |
| I/Q error of the divider itself, f_LO 200 MHz | at most 1 | 0.00216 | deg | tt flo=200000000.0 | 0.00072 | 0.00216 | met on the schematic |
| Widest gap at 50 % between adjacent switch gates, f_LO 200 MHz | at most 60 | 56.361 | ps | ss_hot flo=200000000.0 | 33.784 | 56.361 | met on the schematic |
| Least time between adjacent switch gates both below 0.55 V (no overlap), f_LO 200 MHz | at least 0 | 14.607 | ps | ff_cold flo=200000000.0 | 14.607 | 34.142 | met on the schematic |
| Slowest 10 to 90 % edge at the switch gates, f_LO 200 MHz | at most 80 | 70.733 | ps | ss_cold flo=200000000.0 | 44.966 | 70.733 | met on the schematic |
| Highest switch gate with EN low, at power-up and after the clock stops | at most 0.1 | 5.1972e-07 | V | ss_hot flo=200000000.0 | 9.0108e-11 | 5.1972e-07 | met on the schematic |
| Receiver clock edges in 1 us of static clock input | at most 0 | 0 |  | tt flo=200000000.0 | 0 | 0 | met on the schematic |
| Port 1 to 2 isolation at f_RF = 0.8 f_LO, worst of 12 fixed-seed mismatch samples, nominal code, typical | at least 12 | 28.247 | dB | tt flo=200000000.0 ratio=0.8 sample 9 | 28.247 | 28.73 | met on the schematic |
| Clock feedthrough into 50 ohm, sum of the f_LO harmonics up to 4 GHz at the worst port, f_LO 200 MHz, tone off | at most -31 | -19.655 | dBm | ss_cold flo=200000000.0 ratio=1.0 | -21.459 | -19.655 | missed on the schematic |
| Clock feedthrough into 50 ohm, worst single f_LO harmonic up to 4 GHz at any port, f_LO 200 MHz, tone off | at most -37 | -25.671 | dBm | ss_cold flo=200000000.0 ratio=1.0 | -27.361 | -25.671 | missed on the schematic |
| Farthest any switch gate goes above VDD or below VSS from EN on, ports idle, f_LO 200 MHz | at most 20 | 86.571 | mV | ss_cold flo=200000000.0 | 65.402 | 86.571 | missed on the schematic |
| Highest synchroniser output ENS from 5 ns after EN falls with the clock stopped | at most 0.1 | 7.1636e-07 | V | ss_hot flo=200000000.0 | 2.1155e-07 | 7.1636e-07 | met on the schematic |
| Clock duty at the divider's clock pins in steady state, input 0.2 V peak a side, worst of 12 fixed-seed mismatch samples | at least 49.5, at most 50.5 | 50.429 | % | tt fck=400000000.0 vck=0.2 sample 7 | 49.676 | 50.429 | met on the schematic |
| Receiver free-running margin 1 - R_f (gm_x - g_o) / (1 + C_L/C_t), worst of 12 fixed-seed mismatch samples. At least 0 means that the cross-coupled pair cannot free-run | at least 0 | 1.2351 |  | ss_cold sample 9 | 1.2351 | 1.5802 | met on the schematic |
| Least time between adjacent switch gates both below 0.55 V, worst of 12 fixed-seed mismatch samples, f_LO 200 MHz | at least 0 | 10.302 | ps | ff_cold flo=200000000.0 sample 8 | 10.302 | 13.417 | met on the schematic |
| Clock duty at the divider's clock pins, input 0.6 V peak a side at 400 MHz | at least 49.5, at most 50.5 | 50.064 | % | ss_hot fck=400000000.0 vck=0.6 | 49.948 | 50.064 | met on the schematic |
| Clock duty at the divider's clock pins, input 0.2 V peak a side at 170 and 600 MHz | at least 49.5, at most 50.5 | 50.154 | % | ss_cold fck=170000000.0 vck=0.2 | 49.971 | 50.154 | met on the schematic |
| Ratio of the I period to the CK period with a 700 MHz input of 0.4 V peak a side, 2 while the divider toggles | at least 1.99, at most 2.01 | 2 |  | ss_hot fck=700000000.0 vck=0.4 | 2 | 2 | met on the schematic |
| Circulation at the band's low end: f_LO 125 MHz, ratio 0.7, f_RF 87.5 MHz, code 0. Least margin to the loss, isolation and match limits, every corner | at least 0 | 0.9432 | dB | ff_cold code=0 flo=125000000.0 ratio=0.7 | 0.9432 | 2.3395 | met on the schematic |
| Circulation at the band's high end: f_LO 300 MHz (600 MHz clock), ratio 0.85, f_RF 255 MHz, code 0. Least margin to the loss, isolation and match limits, every corner | at least 0 | 2.3931 | dB | ss_hot code=0 flo=300000000.0 ratio=0.85 | 2.3931 | 2.5819 | met on the schematic |
| Tuning code of best margin in the model at f_LO 125 MHz, ratio 0.7, the code that circ_low runs | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Tuning code of best margin in the model at f_LO 300 MHz, ratio 0.85, the code that circ_high runs | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Highest P1 level at f_RF = 0.8 f_LO, f_LO 200 MHz, up to which every core device stays within 2.0 V between terminals and 0.3 V of junction forward bias, off tuning bits stay off and port 1 to 2 isolation is 20 dB or more; the rated TX input | at least -12 | -12 | dBm | tt flo=200000000.0 ratio=0.8 | -12 | -12 | met on the schematic |
| Clock-loss guard: from the last CK edge to ENS below 0.1 V, the worse of a stop with CK high and with CK low, input 0.2 V peak a side at 170 MHz | at most 50 | 37.786 | ns | ss_cold fck=170000000.0 vck=0.2 | 20.582 | 37.786 | met on the schematic |
| Lowest ENS with the clock running at 170 MHz, 0.2 V peak a side (no trip of the clock-loss guard), every corner | at least 1.2 | 1.6165 | V | ss_cold fck=170000000.0 vck=0.2 | 1.6165 | 1.9763 | met on the schematic |
| Lowest ENS with the clock running at 170 MHz, 0.2 V peak a side, worst of 12 fixed-seed mismatch samples (no trip of the clock-loss guard) | at least 1.2 | 1.6162 | V | ss_cold fck=170000000.0 vck=0.2 sample 4 | 1.6162 | 1.6171 | met on the schematic |
| Highest switch gate from 50 ns after the last clock edge until the clock returns, EN high, clock stopped for 200 ns, P1 tone at 0.8 f_LO, f_LO 200 MHz | at most 0.1 | 0.00019739 | V | ss_hot flo=200000000.0 ratio=0.8 | 7.019e-05 | 0.00019739 | met on the schematic |
| Restart after a 200 ns clock stop: from the first returning clock edge to port 1 to 3 gain within 0.5 dB of steady state, f_LO 200 MHz, tone at 0.8 f_LO | at most 150 | 39.062 | ns | ss_hot flo=200000000.0 ratio=0.8 | 31.25 | 39.062 | met on the schematic |

The rows at f_RF = f_LO are measured as the specification writes them.
Their isolation stays near 8 dB, because the baseband then sits at DC,
where the path capacitors give no phase. Three recorded attempts and the
plan's ideal-switch analysis show `iso12` and `iso12_mm` out of reach, and
they stay printed as unmet (datasheet section 13). The circulator isolates
below its clock, where `circ_tt`, `circ`, `circ_low` and `circ_high` judge
it. Three project rows of this release are missed after three recorded
attempts each ([Attempts](doc/attempts.rst), sections 3 and 4): the clock
feedthrough (`ft_port`, `ft_harm`), about 10 dB above its rows, and the
switch gates' overshoot (`gate_overshoot`), 65 to 87 mV against 20 mV.
Every row not met is listed with its reason in `signoff/pending`. The
whole circulator therefore ends `SIGNOFF OPEN`, and is not signed off.

The drawn core alone is judged by `signoff run signoff/core.toml` in the
same CI run. It has no DRC error in the PDK's KLayout deck or in Magic's
full rules, its LVS matches uniquely (56 devices and 34 nets in netgen), and the planted
layout fault is caught by LVS. Its loss at each corner, with its gates
driven by the testbench through the third driver stage's resistance, is
listed below (extracted, one device a finger).

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Port 1 to 3 loss, f_LO 200 MHz, tone at f_LO (at most 4.5 dB) | 3.94 dB | 4.05 dB | 4.01 dB | 3.89 dB |

The crossed-corner row is judged by `signoff run signoff/crossed.toml` in
the same CI run: the clearance between adjacent switch gates over 12
mismatch samples at ss, 1.62 V and -40 C with low resistors and MIM, which
overlapped before the phase buffer's first pull-down was enlarged
([Release History](doc/history.rst), section 3). It is met at 11.2 ps at
worst (sample 7).

Five faults are planted, each a patch in `tests/faults/` that the sign-off
run applies to a copy. All five were caught in that run.

| Fault | Slip | Caught by |
|---|---|---|
| `drv_bank_b_phase` | bank B chain 2 fed from PH2 in place of PH1 | row `drv_clear` |
| `div_q_wrong_latch` | Q and QB buffered from the wrong latch outputs | row `div_iq` |
| `core_mim_swap` | one quadrant's MIM plates swapped in the layout | LVS of the core |
| `drv_a3_small_middle` | middle stage of driver chain A3 is the small first-stage cell | row `drv_gap` |
| `guard_unhooked` | the clock-loss guard left off the synchroniser's clear | row `guard_trip` |

The band sweep of `make sweep` and the crossed corners of `make crossed`
were made on the sources of release 1.0 and not again
([Release History](doc/history.rst), sections 3 and 4).

![S-parameters at f_LO 200 MHz, tt](doc/sparams_tt.png)

## 4. Use

The sign-off tool `signoff` is required, with ngspice, xschem, Magic,
netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, and Python 3 with numpy,
threadpoolctl and pytest (`requirements.txt`). `make plots` also needs
matplotlib. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, draws and extracts the core, runs `tx`, `ant` and `circ` at tt and prints their table. It exits 0 when every row not met is listed in `signoff/pending`, and 1 otherwise |
| `make layout` | draws the core into `build/layout/tumrin_core.gds` and prints the wiring estimate |
| `make merged` | extracts the core and merges each transistor's fingers, for the whole-circuit rows |
| `make test` | runs the measurement, model and merge tests |
| `make check` | builds everything from source, runs the tests, then `signoff run` on `signoff/core.toml`, `signoff/crossed.toml` and `signoff/tumrin.toml` in turn, two simulations at a time (`JOBS=6` for a quicker run by hand) |
| `make sweep` | runs `circ` at tt with code 0 over the band, four runs at a time, and writes `doc/band_sweep.csv` |
| `make crossed` | runs each block's shortest bench once at six corners crossed inside the specification's ranges, outside CI, and writes `doc/crossed_corners.md` |
| `make plots` | after a sign-off run, writes the datasheet's plots, the model's tuning tables (`doc/tuning_*.csv`) and `doc/band_sweep_model.csv` |
| `python3 -m model figures PARAMS.json --flo HZ --ratio R` | the model's figures for a parameter set, such as a run's `params.json` (also `band`, `table` and `noise`) |

CI runs `.ci/run`, which installs the Python packages, prints
`signoff/pending` and calls `make check`.

`make` was run on a fresh clone of f5bdc05 with an empty HOME. It built the
netlists and the core, ran `tx`, `ant` and `circ` at tt, printed the table
and ended `make: every row not met is listed in signoff/pending` with exit 0
(1,022 s user, 4 min 4 s wall, with the rest of the machine idle). The rows it missed were `iso12`, `ft_port`
and `ft_harm`, each listed in `signoff/pending`.

## 5. Run Time

CI is held under 180 CPU-minutes, so that it finishes within two hours on a
machine with only 2 cores. `make check` runs the three configurations one
after another with two simulations at a time (`JOBS=2`), as a 2-core
machine would. The totals of the CI run, taken by `/usr/bin/time` around
`.ci/run` on a fresh clone with `../shared` beside it and an empty HOME, are
listed below.

| What | f9ad02a (two at a time) | 659e2ff (eight at a time) | Release 1.0 (7a6dc50) |
|---|---|---|---|
| CPU, builds, tests and the three configurations | 179.9 CPU-minutes (10,698 s user, 97 s system) | 255 CPU-minutes (15,211 s user, 113 s system) | 187 CPU-minutes |
| Wall | 1 h 32 min 6 s | 47 min 1 s | 34 min 8 s |

The run of f9ad02a met the budget by 0.1 CPU-minute, which is far less
than the machine's own spread: it is a virtual machine whose host load is
not seen from inside it, and the same `tx` run took 109 to 114 s of CPU time
alone, 116 to 152 s with two at once and 173 to 186 s with six at once
([Release History](doc/history.rst), section 6). A later CI run on this
machine may therefore take more than 180 CPU-minutes with the same sources,
and the next release, which simulates the whole extracted IP, has to find its
own room.

The CPU time of each bench in the CI run of f9ad02a is listed below. Each
ngspice run's CPU time was read from `ps` every 2 s while the run went on,
so a run is known to within 2 s, and runs under 2 s are not all seen. The
model bench prints the CPU time of its decks and of its own Python. The
659e2ff column gives each run's time from its start and end with eight runs
at a time, a different measure, for comparison. One ngspice run uses one
thread.

| Bench | Runs | Each run, 659e2ff | Each run, f9ad02a | All runs, f9ad02a |
|---|---|---|---|---|
| `circ` | 12 | 208 s | 172 s (103 to 415 s) | 34.5 min |
| `tx` (5 whole timelines, 12 mismatch samples on 185 ns) | 17 | 154 s | whole 73 to 246 s, samples 46 to 54 s | 21.8 min |
| `rxduty` (steps up to 20 ps) | 29 | 83 s | 43 s (30 to 56 s) | 20.7 min |
| `model` (block decks, model and `tx` deck) | 4 | 234 s | 198 s (130 to 373 s) | 13.2 min |
| `ant` | 5 | 161 s | 140 s (88 to 273 s) | 11.6 min |
| `drv` (12 mismatch samples on 45 ns) | 16 | 62 s | 44 s (34 to 49 s) | 11.6 min |
| `circshort` (sampled row at 0.8 f_LO) | 12 | 56 s | 40 s (36 to 54 s) | 8.1 min |
| `guard` | 16 | 36 s | 28 s (21 to 35 s) | 7.6 min |
| `ckstop` | 4 | 122 s | 98 s (74 to 162 s) | 6.6 min |
| `p1db` | 1 | 207 s | 226 s | 3.8 min |
| `txstep` | 1 | 330 s | 219 s | 3.6 min |
| `idle` | 4 | 77 s | 54 s (50 to 60 s) | 3.6 min |
| `rxstart` | 4 | 73 s | 54 s (50 to 63 s) | 3.6 min |
| `div` (steps up to 10 ps) | 4 | 136 s | 28 s (27 to 30 s) | 1.9 min |
| `rxloop` | 16 | 2 s | under 4 s | 0.1 min |
| `core` in `signoff/core.toml` (core alone, one device a finger) | 4 | 101 s | 29 s (25 to 36 s) | 1.9 min |
| `drv` in `signoff/crossed.toml` (12 samples at ss_cold_rclow on 45 ns) | 12 | 69 s | 30 s (24 to 35 s) | 6.0 min |
| Planted faults: `drv` twice, `div` and `guard`, each at four corners | 16 | | 25 to 58 s | 10.2 min |

These add up to 175.8 CPU-minutes; the rest went to the netlists, the
layout and its extraction, the tests, DRC, LVS and the measurement scripts.
In the ff_cold corner a whole-circuit run takes about twice as long as at
the others (`tx` 246 s against 112 to 147 s, `circ` at the band's high end
415 s against 159 to 199 s).

Against 659e2ff, the benches whose decks did not change took an eighth to
a third less CPU time a run with two at a time than with eight (`ant` 161
to 140 s, `circ` 208 to 172 s, `idle` 77 to 54 s), and the core alone 101
to 29 s. The decks were also cut where their rows' figures hold
([Release History](doc/history.rst), section 6): the mismatch samples of
`tx` run a 185 ns timeline (each sample's `iso12` moved by -0.037 to
+0.013 dB), those of `drv` EN at 10 ns and a stop at 45 ns (each sample's
clearance moved by 0.24 ps or less, but the samples took 40 to 49 s against
43 s for the nominal run at ff_cold, so this saved no time that the run
shows), `div` steps up to 10 ps (`div_iq` moved by 0.001 deg or less) and
`rxduty` up to 20 ps (the duty moved by 0.042 % or less). Every other row's
value equals that of the run of 659e2ff. Looser ngspice tolerances, larger
steps in `drv`, `guard` and the tone decks, gear integration, a coarser
record, shorter tone windows in `tx` and `ant`, and the KLU and Sparse
solvers each moved a figure by more than these and were not kept
([Design Failures](doc/failures.rst), section 2).
