# Tumrin

Tumrin is an inductorless four-path Shekel circulator for SKY130, built as
product IP for a duty-cycled full-duplex sub-GHz radio. Port 1 (TX) passes to
port 3 (antenna), and port 3 passes to port 2 (RX), over a clock-tuned band
of about 85 to 250 MHz, with no coil on chip or board. It carries the
large-RC N-path Shekel circulator of *Inductorless, Widely-Tunable N-Path
Shekel Circulators Based on Harmonic Engineering* (sections II and III) from
65 nm CMOS to SKY130. Release 0.2 closes the circuit over the corners of
process, supply and temperature and a fixed-seed mismatch run, with the
switch core drawn in Magic and every whole-circuit row simulated on the
extracted core.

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

The table below is `spec/table.md` of the sign-off run
`signoff run signoff/tumrin.toml` of 2026-12-20, made by `.ci/run` on a fresh
clone. Every whole-circuit row (the benches `tx`, `ant`, `circ`, `p1db`,
`drv` and `idle`) simulates the extracted core, with each transistor's
fingers merged, while the receiver, divider, phase generator and drivers are
schematics. The table calls those rows "on the schematic" because the clock
path is not drawn, which is listed in `signoff/pending`. The receiver and
divider rows (`rxstart`, `rxloop`, `rxduty`, `div`) are schematic only. Each
row ran at every corner that it names: tt, ss_hot, ss_cold and ff_cold.
Sampled rows ran 12 fixed-seed mismatch samples at the corner that they
name. The worst value is shown, with where it occurred.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Port 1 to 3 loss, f_LO 200 MHz, tone at f_LO, nominal code | at most 4.5 | 4.0755 | dB | ss_hot flo=200000000.0 ratio=1.0 | 3.8067 | 4.0755 | met on the schematic |
| Port 3 to 2 loss, f_LO 200 MHz, tone at f_LO, nominal code | at most 4.5 | 4.2007 | dB | ss_hot flo=200000000.0 ratio=1.0 | 3.9213 | 4.2007 | met on the schematic |
| Port 1 to 3 loss, f_LO 100 MHz, tone at f_LO, nominal code | at most 4.5 | 4.1619 | dB | tt flo=100000000.0 ratio=1.0 | 4.1619 | 4.1619 | met on the schematic |
| Port 3 to 2 loss, f_LO 100 MHz, tone at f_LO, nominal code | at most 4.5 | 4.2397 | dB | tt flo=100000000.0 ratio=1.0 | 4.2397 | 4.2397 | met on the schematic |
| Port 1 to 2 isolation, f_LO 200 MHz, tone at f_LO, one fixed (nominal) code | at least 15 | 7.9754 | dB | ff_cold flo=200000000.0 ratio=1.0 | 7.9754 | 8.2428 | missed on the schematic |
| Port 1 to 2 isolation at the worst of 12 fixed-seed mismatch samples, no trim, nominal code, typical | at least 12 | 7.9975 | dB | tt flo=200000000.0 ratio=1.0 sample 1 | 7.9975 | 8.1227 | missed on the schematic |
| Port 3 match (reflection), f_LO 200 MHz, tone at f_LO, nominal code | at most -10 | -12.456 | dB | tt flo=200000000.0 ratio=1.0 | -12.456 | -12.456 | met on the schematic |
| Wake-up: from enable to port 1 to 3 gain within 0.5 dB of steady state | at most 150 | 16.875 | ns | ss_hot flo=200000000.0 ratio=1.0 | 12.5 | 16.875 | met on the schematic |
| Supply power with clock reception, division, phase generation and drivers, f_LO 200 MHz | at most 10 | 5.9073 | mW | tt flo=200000000.0 ratio=1.0 | 5.9073 | 5.9073 | met on the schematic |
| Model port 1 to 3 loss against the transistors at the same corner, f_LO 200 MHz, tone at f_LO | at most 0.5 |  | dB |  |  |  | not measured |
| Widest band with port 1 to 2 isolation of at least 20 dB, f_LO 200 MHz (model) | at least 10 |  | % |  |  |  | not measured (stretch) |
| Port 1 to 3 input 1 dB compression point, f_LO 200 MHz, tone at f_LO, typical | at least 0 | 2.3403 | dBm | tt flo=200000000.0 ratio=1.0 | 2.3403 | 2.3403 | met on the schematic (stretch) |
| Circulation at f_RF = 0.8 f_LO, f_LO 200 MHz, nominal code: least margin to the loss, isolation and match limits, typical | at least 0 | 2.5514 | dB | tt flo=200000000.0 ratio=0.8 | 2.5514 | 2.5514 | met on the schematic |
| Circulation at f_RF = 0.8 f_LO, f_LO 200 MHz, one fixed code: least margin to the loss, isolation and match limits, every corner | at least 0 | 2.5081 | dB | ss_hot flo=200000000.0 ratio=0.8 | 2.5081 | 2.5958 | met on the schematic |
| Receiver start-up: from a 10 ns supply ramp with every node at 0 V to a divider clock at the input period with 45 to 55 % duty, input 0.2 V peak a side | at most 1000 | 58.331 | ns | ss_hot | 37.878 | 58.331 | met on the schematic |
| Phase margin of the receiver's self-bias loops, the smaller of the common and the differential mode | at least 60 | 84.406 | deg | ss_cold | 84.406 | 95.9 | met on the schematic |
| Clock duty at the divider's clock pins, input 0.2 V peak a side | at least 49.5, at most 50.5 | 50.2 | % | ss_cold fck=400000000.0 vck=0.2 | 49.991 | 50.2 | met on the schematic |
| I/Q error of the divider itself, f_LO 200 MHz | at most 1 | 0.00216 | deg | tt flo=200000000.0 | 0.00144 | 0.00216 | met on the schematic |
| Widest gap at 50 % between adjacent switch gates, f_LO 200 MHz | at most 60 | 50.591 | ps | ss_hot flo=200000000.0 | 34.666 | 50.591 | met on the schematic |
| Least time between adjacent switch gates both below 0.55 V (no overlap), f_LO 200 MHz | at least 0 | 15.316 | ps | ff_cold flo=200000000.0 | 15.316 | 28.277 | met on the schematic |
| Slowest 10 to 90 % edge at the switch gates, f_LO 200 MHz | at most 80 | 70.421 | ps | ss_cold flo=200000000.0 | 45.097 | 70.421 | met on the schematic |
| Highest switch gate with EN low, at power-up and after the clock stops | at most 0.1 | 5.1974e-07 | V | ss_hot flo=200000000.0 | 1.0652e-10 | 5.1974e-07 | met on the schematic |
| Receiver clock edges in 1 us of static clock input | at most 0 | 0 |  | tt flo=200000000.0 | 0 | 0 | met on the schematic |
| Port 1 to 2 isolation at f_RF = 0.8 f_LO, worst of 12 fixed-seed mismatch samples, nominal code, typical | at least 12 | 28.472 | dB | tt flo=200000000.0 ratio=0.8 sample 10 | 28.472 | 28.857 | met on the schematic |
| Highest synchroniser output ENS from 5 ns after EN falls with the clock stopped | at most 0.1 | 7.175e-07 | V | ss_hot flo=200000000.0 | 2.0423e-07 | 7.175e-07 | met on the schematic |
| Clock duty at the divider's clock pins in steady state, input 0.2 V peak a side, worst of 12 fixed-seed mismatch samples | at least 49.5, at most 50.5 | 50.494 | % | tt fck=400000000.0 vck=0.2 sample 7 | 49.725 | 50.494 | met on the schematic |
| Receiver free-running margin 1 - R_f (gm_x - g_o) / (1 + C_L/C_t), worst of 12 fixed-seed mismatch samples. At least 0 means that the cross-coupled pair cannot free-run | at least 0 | 1.2351 |  | ss_cold sample 9 | 1.2351 | 1.5802 | met on the schematic |
| Least time between adjacent switch gates both below 0.55 V, worst of 12 fixed-seed mismatch samples, f_LO 200 MHz | at least 0 | 9.8594 | ps | ff_cold flo=200000000.0 sample 5 | 9.8594 | 15.642 | met on the schematic |
| Clock duty at the divider's clock pins, input 0.6 V peak a side at 400 MHz | at least 49.5, at most 50.5 | 50.075 | % | ss_hot fck=400000000.0 vck=0.6 | 49.96 | 50.075 | met on the schematic |
| Clock duty at the divider's clock pins, input 0.2 V peak a side at 170 and 600 MHz | at least 49.5, at most 50.5 | 50.246 | % | ss_hot fck=170000000.0 vck=0.2 | 49.973 | 50.246 | met on the schematic |
| Ratio of the I period to the CK period with a 700 MHz input of 0.4 V peak a side, 2 while the divider toggles | at least 1.99, at most 2.01 | 2 |  | ss_hot fck=700000000.0 vck=0.4 | 2 | 2 | met on the schematic |

The rows at f_RF = f_LO are measured as the specification writes them. Their
isolation stays near 8 dB, because the baseband then sits at DC, where the
path capacitors give no phase. Three recorded attempts and the plan's
ideal-switch analysis show those two rows out of reach, and they stay
printed as unmet. The circulator isolates below its clock, and the rows
`circ_tt` and `circ` judge it at f_RF = 0.8 f_LO, where the margin to every
loss, isolation and match limit is at least 2.51 dB (ss_hot). Note that
`rx_duty_mm` is met with 0.006 % to spare at its worst sample (sample 7).
Every row not met is listed with its reason in `signoff/pending`.

The drawn core alone is judged by `signoff run signoff/core.toml` in the
same CI run. It has no DRC error in the PDK's KLayout deck or in Magic's
full rules, its LVS matches (34 devices and 16 ports), and the planted
layout fault is caught by LVS. Its loss at each corner, with its gates
driven by the testbench through the third driver stage's resistance, is
listed below (extracted, one device a finger).

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Port 1 to 3 loss, f_LO 200 MHz, tone at f_LO (at most 4.5 dB) | 3.94 dB | 4.05 dB | 4.01 dB | 3.89 dB |

Three faults are planted, each a patch in `tests/faults/` that the sign-off
run applies to a copy. All three were caught in that run.

| Fault | Slip | Caught by |
|---|---|---|
| `drv_bank_b_phase` | bank B chain 2 fed from PH2 in place of PH1 | row `drv_clear` (-1236 ps at ff_cold) |
| `div_q_wrong_latch` | Q and QB buffered from the wrong latch outputs | row `div_iq` (179.96 deg) |
| `core_mim_swap` | one quadrant's MIM plates swapped in the layout | LVS of the core |

The switch gates and the wake-up at tt are shown below, from the records of
the release 0.1 run (schematic). `make plots` draws them again after a
sign-off run.

![Switch gates at tt](doc/gates_tt.png)

![Wake-up at tt](doc/wakeup_tt.png)

### Band Ends

The band of 85 to 250 MHz of f_RF is held at its two ends by the project
rows `circ_low` (f_LO 125 MHz, ratio 0.7, f_RF 87.5 MHz) and `circ_high`
(f_LO 300 MHz from a 600 MHz clock, ratio 0.85, f_RF 255 MHz), both with code
0 at every corner. Their common periods of 80 ns and 66.7 ns fit the `circ`
windows (one period in each window at the low end, two and one at the high
end). The figures below were not made by the CI run above. Each comes from
one run of `signoff sim signoff/tumrin.toml circ --corner C --samples 0 --at
flo=F --at ratio=R --at code=N -j 1` on the extracted core with its fingers
merged and the clock path as schematics, and the tt rows at code 0 also from
the band sweep, which gave the same figures. The margins at code 0 are
listed below, with the part that sets each.

| End | Corner | Loss 1 to 3 (dB) | Loss 3 to 2 (dB) | Isolation 1 to 2 (dB) | Match P3 (dB) | Margin (dB) | Set by |
|---|---|---|---|---|---|---|---|
| low | tt | 2.02 | 2.07 | 21.8 | -11.68 | 1.68 | match |
| low | ss_hot | 2.02 | 2.07 | 22.1 | -12.29 | 2.29 | match |
| low | ss_cold | 1.95 | 1.98 | 22.3 | -12.16 | 2.16 | match |
| low | ff_cold | 2.06 | 2.13 | 20.2 | -10.94 | 0.94 | match |
| high | tt | 1.91 | 1.99 | 23.3 | -13.72 | 2.51 | loss 3 to 2 |
| high | ss_hot | 2.02 | 2.10 | 19.7 | -13.87 | 2.40 | loss 3 to 2 |
| high | ss_cold | 1.94 | 2.03 | 19.6 | -13.74 | 2.47 | loss 3 to 2 |
| high | ff_cold | 1.81 | 1.92 | 29.3 | -13.57 | 2.58 | loss 3 to 2 |

The other codes were run at tt, and are listed below. Every step of the
bank at P3 worsens the match, the isolation and both losses at both ends, so
code 0 is used at both ends. The harmonic transfer-matrix model's code per
frequency is not built yet to confirm it.

| End | Code | Loss 1 to 3 (dB) | Loss 3 to 2 (dB) | Isolation 1 to 2 (dB) | Match P3 (dB) | Margin (dB) |
|---|---|---|---|---|---|---|
| low | 1 | 2.06 | 2.12 | 21.1 | -11.28 | 1.28 |
| low | 2 | 2.10 | 2.17 | 20.5 | -10.89 | 0.89 |
| low | 4 | 2.19 | 2.27 | 19.3 | -10.17 | 0.17 |
| high | 1 | 1.99 | 2.08 | 21.7 | -12.61 | 2.42 |
| high | 2 | 2.08 | 2.19 | 20.2 | -11.63 | 1.63 |
| high | 4 | 2.29 | 2.42 | 17.6 | -9.87 | -0.13 |
| high | 7 | 2.65 | 2.80 | 14.7 | -7.96 | -2.04 |

### Band Sweep

`make sweep` runs `circ` at tt with code 0 at f_LO of 125, 200 and 300 MHz
and at ratios from 0.6 to 0.9, four runs at a time, on the extracted core
with the clock path as schematics. It writes every point's losses,
isolation, match and margin, and every failed point with its reason, to
`doc/band_sweep.csv`. The margins of its one run are listed below in dB.

| f_LO | 0.6 | 0.7 | 0.75 | 0.8 | 0.85 | 0.9 |
|---|---|---|---|---|---|---|
| 125 MHz | -0.00 | 1.68 | 2.34 | 2.21 | not read | -2.82 |
| 200 MHz | -2.61 | 1.25 | 2.62 | 2.55 | 2.38 | 0.78 |
| 300 MHz | -5.77 | -3.86 | -2.13 | 0.94 | 2.51 | 2.26 |

The isolation notch moves from 0.7 to 0.75 f_LO at 125 MHz to 0.8 f_LO at
200 MHz and 0.85 to 0.9 f_LO at 300 MHz. Every negative margin is set by the
isolation, except at 125 MHz and 0.6, where the match reaches -9.998 dB. At
125 MHz the ratio 0.85 has a common period of 160 ns, which no `circ`
window holds, so that point is written as failed. The run took
2343 CPU-seconds, or 11 minutes on four cores.

### Clock Feedthrough

Every switch edge puts a short spike on all three ports. `tx` ramps its tone
off at 350 ns and runs on to 400 ns. From 20 ns after the tone stops, it
reads each port over whole f_LO periods and prints the power into the port's
50 ohm of every f_LO harmonic up to 4 GHz (20 harmonics at f_LO 200 MHz) as
`ft_p1_dbm`, `ft_p2_dbm` and `ft_p3_dbm`. The figures below come from
`signoff sim signoff/tumrin.toml tx --corner C --samples 0 --at flo=F --at
ratio=1 -j 1`, on the extracted core with the clock path as schematics.

| Corner | f_LO | P1 (dBm) | P2 (dBm) | P3 (dBm) |
|---|---|---|---|---|
| tt | 200 MHz | -20.9 | -20.9 | -20.9 |
| ss_hot | 200 MHz | -22.2 | -22.2 | -22.0 |
| tt | 100 MHz | -24.1 | -24.1 | -24.0 |

At f_LO 200 MHz nearly all of the power lies at the multiples of 4 f_LO, the
rate of the switch edges. Each of them from 4 to 20 f_LO carries -27 to
-33 dBm at every port, and every other harmonic is 20 dB or more below. The
spikes are short, so this spectrum stays flat up to 4 GHz and the total
grows with the upper limit. At P3 the harmonics at 4, 8 and 12 f_LO carry -31.9, -28.2 and
-27.1 dBm at tt, and summed up to 4, 8 and 12 f_LO they give -31.9, -26.6
and -23.8 dBm (-32.5, -27.4 and -24.7 dBm at ss_hot). A copy of `tx` with
steps of at most 20 ps in place of 100 ps, which was not kept, gave
-21.4 dBm at each port at tt. The figures are therefore good to about
0.5 dB, and the 100 ps step reads high.

The tail leaves the other `tx` figures within the noise of the 100 ps step.
Against the same runs without it (tt and ss_hot), loss 1 to 3 moved by
0.002 dB or less, isolation by 0.004 dB and the port 1 match by 0.003 dB,
and the wake-up and the power did not move. At f_LO 100 MHz the loss 1 to 3
was 4.161 dB against 4.162 dB in the CI run. `ant` and `circ` simulate the
same circuit as before, and gave the same figures at tt (match -12.456 dB,
margin at 0.8 f_LO 2.5514 dB).

## 4. Use

The sign-off tool `signoff` is required, with ngspice, xschem, Magic,
netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, and Python 3 with numpy
and pytest (`requirements.txt`). Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. This release ends on `SIGNOFF OPEN`, with every
open item in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, draws and extracts the core, runs `tx`, `ant` and `circ` at tt, and prints their results table |
| `make layout` | draws the core into `build/layout/tumrin_core.gds` and prints the wiring estimate |
| `make merged` | extracts the core and merges each transistor's fingers, for the whole-circuit rows |
| `make sweep` | runs `circ` at tt with code 0 over the band, four runs at a time, and writes `doc/band_sweep.csv` |
| `make test` | runs the measurement and merge tests |
| `make check` | builds everything from source, runs the tests, then `signoff run` on `signoff/core.toml` and `signoff/tumrin.toml` side by side |

CI runs `.ci/run`, which installs the Python packages, prints
`signoff/pending` and calls `make check`.

## 5. Run Time

The run times are listed below. They were taken on the 8-core machine that
runs CI, in the CI run named above, from each simulation's start and end
while the other runs shared the machine. One ngspice run uses one thread.

Each bench's runs are listed below. The planted faults rerun `drv` and `div`
at every corner in a copy, and those reruns are not in the counts.

| Bench | Runs | Each run | All runs |
|---|---|---|---|
| `ant` | 5 | 176 s | 14.7 min |
| `circ` | 16 | 129 s | 34.4 min |
| `div` | 4 | 93 s | 6.2 min |
| `drv` | 16 | 42 s | 11.2 min |
| `idle` | 4 | 130 s | 8.7 min |
| `p1db` | 1 | 118 s | 2.0 min |
| `rxduty` | 29 | 71 s | 34.5 min |
| `rxloop` | 16 | 1 s | 0.4 min |
| `rxstart` | 4 | 184 s | 12.2 min |
| `tx` | 17 | 120 s | 34.1 min |
| `core` (core alone, one device a finger) | 4 | 85 s | 5.7 min |

One `tx` run on the extracted core at tt, on one thread while other work
shared the machine, took about 4 min 27 s with a device a finger and about
1 min 48 s with the fingers merged, so the whole-circuit rows use the merged
extraction. The totals of the CI run are listed below.

| What | Time |
|---|---|
| `.ci/run` on a fresh clone, CPU (builds, tests and both configurations) | 169 CPU-minutes (10,090 s user, 73 s system) |
| `.ci/run` on a fresh clone, wall | 23 min 27 s |

CI is held under 240 CPU-minutes. On a machine with 2 cores the same run is
expected to take about four times as long, which was not measured.

The rows `circ_low` and `circ_high` and the `tx` tail came after that run,
and no whole CI run has been timed with them. Their runs while designing are
listed below, in CPU-seconds of one `signoff sim` with `-j 1`, while other
work shared the machine and moved single runs of one deck by up to 40 %.

| Run | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `circ`, low end, code 0 | 90 | 101 | 84 | 191 |
| `circ`, high end, code 0 | 138 | 119 | 151 | 433 |
| `tx` with its tail, f_LO 200 MHz | 192 | 154 | | |
| `tx` with its tail, f_LO 100 MHz | 87 | | | |
| `tx` without the tail, f_LO 200 MHz | 162 | 115 | | |

The eight band-end runs take about 22 CPU-minutes. The tail adds 14 % to
the simulated time of `tx`. The `tx` times above were not taken side by
side, and differ by 18 % at tt and 34 % at ss_hot, within that spread. At
14 to 18 % the tail adds 5 to 6 CPU-minutes over the 17 `tx` runs, so CI is
expected near 197 CPU-minutes.
