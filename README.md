# Tumrin

Tumrin is an inductorless four-path Shekel circulator for SKY130, built as
product IP for a duty-cycled full-duplex sub-GHz radio. Port 1 (TX) passes to
port 3 (antenna), and port 3 passes to port 2 (RX), over a clock-tuned band
of about 85 to 250 MHz, with no coil on chip or board. It carries the
large-RC N-path Shekel circulator of *Inductorless, Widely-Tunable N-Path
Shekel Circulators Based on Harmonic Engineering* (sections II and III) from
65 nm CMOS to SKY130. The whole IP is drawn in Magic, and every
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
schematics, and every block above them is hand-written SPICE. Each block
and the top cell are drawn by a short Magic script of their own, with the
PDK's device generators.

| Block | Netlist | Layout | Size (um) | Leaf cells |
|---|---|---|---|---|
| `tumrin` (top) | `spice/tumrin.spice` | `layout/tumrin.tcl` | 443.5 x 359.2 | |
| `tumrin_rx` | `spice/tumrin_rx.spice` | `layout/tumrin_rx.tcl` | 70 x 36 | `tumrin_rx_bias`, `_inv`, `_latch`, `_buf` |
| `tumrin_div` | `spice/tumrin_div.spice` | `layout/tumrin_div.tcl` | 95 x 36 | `tumrin_div_latch`, `_dffr`, `_inv`, `_invs`, `_guard` |
| `tumrin_phgen` | `spice/tumrin_phgen.spice` | `layout/tumrin_phgen.tcl` | 68 x 36 | `tumrin_ph_dec`, `_buf`, `_en` |
| `tumrin_drv` | `spice/tumrin_drv.spice` | `layout/tumrin_drv.tcl` | 102.5 x 36 | `tumrin_drv_inv1`, `_inv2`, `_inv3` |
| `tumrin_core`, `tumrin_tune` | `spice/tumrin_core.spice`, `spice/tumrin_tune.spice` | `layout/tumrin_core.tcl` | 392.5 x 359.2 | devices only |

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

The top cell places the clock path beside the core. The receiver, the
divider with its guard and the phase generator stand in a strip along the
core's west edge, each turned a quarter clockwise with its pads facing a
14 um channel of vertical metal4 runs, and the drivers stand in the core's
west pocket between its two west quadrants. The gate runs leave the
drivers on metal3, turn along metal4 in the pocket, and enter the west
quadrants on metal3 or cross the core on metal2 to the east quadrants,
between the core's VDD rail and its path capacitors. Every one of the eight
is drawn 395.4 um long, with a meander where its path is shorter, and each
block's outline, rails and pads follow one rule so that the top cell wires
them with straight runs. The whole IP is 443.5 by 359.2 um (0.159 mm2).

![Whole IP](doc/tumrin_layout.png)

## 2. Pins

The pins of the top cell `tumrin` are listed below, in subcircuit order.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply |
| CKP, CKN | input | differential clock at 2 f_LO (170 to 600 MHz), 0.2 to 0.6 V peak a side, square, edges of 100 ps or less, AC-coupled inside |
| EN | input | CMOS enable, asynchronous to the clock. Low opens every switch at once, with or without a clock |
| T2, T1, T0 | input | CMOS tuning code, static while EN is high; nominal code 000 |
| P1, P2, P3 | RF | TX, RX and antenna ports at 0 V DC, 50 ohm. Rated TX input at P1: -12 dBm at tt (datasheet section 10) |

Every pin is labelled on metal in the top cell, at the places listed
below. The cell's origin is the core's centre, and it spans -247.24 to
196.24 um in x and -179.6 to 179.6 um in y. CKP, CKN and EN reach the cell's
edge. The RF ports and the tuning code are taken at the core's own
terminals, P1 and P2 on the metal5 buses and P3 on the metal3 hub at the
centre, and T2 to T0 at the tuning switches' gates. `xschem/tumrin.sym` is
a symbol of the cell in its pin order, for a schematic that places the IP.

| Pin | Layer | x, y (um) |
|---|---|---|
| VDD | metal2 | -212.24, -64.0 (strip rail) |
| VSS | metal2 | -246.24, 65.0 (strip rail) |
| CKP, CKN | metal3 | -246.94, -83.5 and -246.94, -117.5 (west edge) |
| EN | metal4 | -206.14, -179.1 (south edge) |
| T2, T1, T0 | metal1 | -87.025, 57.0; 86.065, 57.0; 85.585, -57.0 |
| P1, P2 | metal5 | 0, 0 and 0, 30.0 |
| P3 | metal3 | 0, 0 |

## 3. Results

The [datasheet](doc/datasheet.rst) gives the electrical characteristics, the
band and its tuning code, the typical curves, the rated TX input and
absolute maximum ratings, the clock-loss guard, the noise estimate, the
clock feedthrough and what changed from the 65 nm reference.

The table below is `spec/table.md` of the sign-off run
`signoff run signoff/tumrin.toml` made by `.ci/run` on a fresh clone of
2934ae3. Every whole-circuit row simulates the merged extraction of the
whole IP, the clock path drawn beside the core, with each transistor's
fingers merged, and the table calls those rows met or missed without a
note. The receiver, divider and guard rows (`rxstart`, `rxduty`, `div`,
`guard`) simulate the extractions of the drawn blocks that their benches
hold. `rx_pm` and `rx_osc_mm` (`rxloop`) stay on the schematic, because
the bench opens the receiver's loops at the gates of its leaf cells. The
rows on `model` compare the harmonic transfer-matrix model, fed with
parameters that block benches measure on the extracted core at the same
corner, with the transistors. Each row ran at every corner that it names:
tt, ss_hot, ss_cold and ff_cold. Sampled rows ran 12 fixed-seed mismatch
samples at the corner that they name. The worst value is shown, with where
it occurred. `iso12_mm` shows no value, because one of its 12 samples gave
none (`signoff/pending`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Port 1 to 3 loss, f_LO 200 MHz, tone at f_LO, nominal code | at most 4.5 | 4.3375 | dB | ss_hot flo=200000000.0 ratio=1.0 | 3.7981 | 4.3375 | met |
| Port 3 to 2 loss, f_LO 200 MHz, tone at f_LO, nominal code | at most 4.5 | 4.4002 | dB | ss_hot flo=200000000.0 ratio=1.0 | 4.0667 | 4.4002 | met |
| Port 1 to 3 loss, f_LO 100 MHz, tone at f_LO, nominal code | at most 4.5 | 4.2068 | dB | tt flo=100000000.0 ratio=1.0 | 4.2068 | 4.2068 | met |
| Port 3 to 2 loss, f_LO 100 MHz, tone at f_LO, nominal code | at most 4.5 | 4.2927 | dB | tt flo=100000000.0 ratio=1.0 | 4.2927 | 4.2927 | met |
| Port 1 to 2 isolation, f_LO 200 MHz, tone at f_LO, one fixed (nominal) code | at least 15 | 7.9601 | dB | ff_cold flo=200000000.0 ratio=1.0 | 7.9601 | 8.3044 | missed |
| Port 1 to 2 isolation at the worst of 12 fixed-seed mismatch samples, no trim, nominal code, typical | at least 12 |  | dB |  |  |  | not measured |
| Port 3 match (reflection), f_LO 200 MHz, tone at f_LO, nominal code | at most -10 | -11.158 | dB | tt flo=200000000.0 ratio=1.0 | -11.158 | -11.158 | met |
| Wake-up: from enable to port 1 to 3 gain within 0.5 dB of steady state | at most 150 | 16.875 | ns | ss_cold flo=200000000.0 ratio=1.0 | 16.25 | 16.875 | met |
| Supply power with clock reception, division, phase generation and drivers, f_LO 200 MHz | at most 10 | 7.1178 | mW | tt flo=200000000.0 ratio=1.0 | 7.1178 | 7.1178 | met |
| Model port 1 to 3 loss against the transistors at the same corner, f_LO 200 MHz, tone at f_LO | at most 0.5 | 0.10288 | dB | ff_cold | 0.021073 | 0.10288 | met |
| Widest band with port 1 to 2 isolation of at least 20 dB, f_LO 200 MHz (model) | at least 10 | 13.184 | % | ss_cold | 13.184 | 16.267 | met (stretch) |
| Port 1 to 3 input 1 dB compression point, f_LO 200 MHz, tone at f_LO, typical | at least 0 | 0.49338 | dBm | tt flo=200000000.0 ratio=1.0 | 0.49338 | 0.49338 | met (stretch) |
| Circulation at f_RF = 0.8 f_LO, f_LO 200 MHz, nominal code: least margin to the loss, isolation and match limits, typical | at least 0 | 2.4972 | dB | tt flo=200000000.0 ratio=0.8 | 2.4972 | 2.4972 | met |
| Circulation at f_RF = 0.8 f_LO, f_LO 200 MHz, one fixed code: least margin to the loss, isolation and match limits, every corner | at least 0 | 2.3745 | dB | ss_hot flo=200000000.0 ratio=0.8 | 2.3745 | 2.5173 | met |
| Receiver start-up: from a 10 ns supply ramp with every node at 0 V to a divider clock at the input period with 45 to 55 % duty, input 0.2 V peak a side | at most 1000 | 61.161 | ns | ss_hot | 38.088 | 61.161 | met |
| Phase margin of the receiver's self-bias loops, the smaller of the common and the differential mode | at least 60 | 84.406 | deg | ss_cold | 84.406 | 95.9 | met on the schematic |
| Clock duty at the divider's clock pins, input 0.2 V peak a side | at least 49.5, at most 50.5 | 49.77 | % | ss_cold fck=400000000.0 vck=0.2 | 49.77 | 50.056 | met |
| I/Q error of the divider itself, f_LO 200 MHz | at most 1 | 0.09936 | deg | ss_cold flo=200000000.0 | 0.01008 | 0.09936 | met |
| Widest gap at 50 % between adjacent switch gates, f_LO 200 MHz | at most 60 | 85.548 | ps | ss_cold flo=200000000.0 | 50.556 | 85.548 | missed |
| Least time between adjacent switch gates both below 0.55 V (no overlap), f_LO 200 MHz | at least 0 | 20.264 | ps | ff_cold flo=200000000.0 | 20.264 | 42.313 | met |
| Slowest 10 to 90 % edge at the switch gates, f_LO 200 MHz | at most 80 | 74.203 | ps | ss_hot flo=200000000.0 | 47.263 | 74.203 | met |
| Spread of the eight switch gates' rises at 50 % about their own quarters, f_LO 200 MHz | at most 15 | 20.818 | ps | ss_cold flo=200000000.0 | 6.3183 | 20.818 | missed |
| Highest switch gate with EN low, at power-up and after the clock stops | at most 0.1 | 5.1972e-07 | V | ss_hot flo=200000000.0 | 9.0111e-11 | 5.1972e-07 | met |
| Receiver clock edges in 1 us of static clock input | at most 0 | 0 |  | tt flo=200000000.0 | 0 | 0 | met |
| Port 1 to 2 isolation at f_RF = 0.8 f_LO, worst of 12 fixed-seed mismatch samples, nominal code, typical | at least 12 | 27.601 | dB | tt flo=200000000.0 ratio=0.8 sample 9 | 27.601 | 28.451 | met |
| Clock feedthrough into 50 ohm, sum of the f_LO harmonics up to 4 GHz at the worst port, f_LO 200 MHz, tone off | at most -31 | -18.316 | dBm | ss_cold flo=200000000.0 ratio=1.0 | -19.913 | -18.316 | missed |
| Clock feedthrough into 50 ohm, worst single f_LO harmonic up to 4 GHz at any port, f_LO 200 MHz, tone off | at most -37 | -24.326 | dBm | ss_cold flo=200000000.0 ratio=1.0 | -25.89 | -24.326 | missed |
| Farthest any switch gate goes above VDD or below VSS from EN on, ports idle, f_LO 200 MHz | at most 20 | 86.994 | mV | ss_cold flo=200000000.0 | 58.293 | 86.994 | missed |
| Highest synchroniser output ENS from 5 ns after EN falls with the clock stopped | at most 0.1 | 2.1484e-05 | V | ss_cold flo=200000000.0 | 4.4485e-07 | 2.1484e-05 | met |
| Clock duty at the divider's clock pins in steady state, input 0.2 V peak a side, worst of 12 fixed-seed mismatch samples | at least 49.5, at most 50.5 | 50.77 | % | tt fck=400000000.0 vck=0.2 sample 8 | 49.692 | 50.77 | missed |
| Receiver free-running margin 1 - R_f (gm_x - g_o) / (1 + C_L/C_t), worst of 12 fixed-seed mismatch samples. At least 0 means that the cross-coupled pair cannot free-run | at least 0 | 1.2351 |  | ss_cold sample 9 | 1.2351 | 1.5802 | met on the schematic |
| Least time between adjacent switch gates both below 0.55 V, worst of 12 fixed-seed mismatch samples, f_LO 200 MHz | at least 0 | 17.108 | ps | ff_cold flo=200000000.0 sample 6 | 17.108 | 23.779 | met |
| Clock duty at the divider's clock pins, input 0.6 V peak a side at 400 MHz | at least 49.5, at most 50.5 | 49.603 | % | ss_cold fck=400000000.0 vck=0.6 | 49.603 | 50.023 | met |
| Clock duty at the divider's clock pins, input 0.2 V peak a side at 170 and 600 MHz | at least 49.5, at most 50.5 | 49.466 | % | ss_cold fck=600000000.0 vck=0.2 | 49.466 | 50.121 | missed |
| Ratio of the I period to the CK period with a 700 MHz input of 0.4 V peak a side, 2 while the divider toggles | at least 1.99, at most 2.01 | 2 |  | ss_hot fck=700000000.0 vck=0.4 | 2 | 2 | met |
| Circulation at the band's low end: f_LO 125 MHz, ratio 0.7, f_RF 87.5 MHz, code 0. Least margin to the loss, isolation and match limits, every corner | at least 0 | 0.97618 | dB | ff_cold code=0 flo=125000000.0 ratio=0.7 | 0.97618 | 2.3895 | met |
| Circulation at the band's high end: f_LO 300 MHz (600 MHz clock), ratio 0.85, f_RF 255 MHz, code 0. Least margin to the loss, isolation and match limits, every corner | at least 0 | 2.2605 | dB | ss_hot code=0 flo=300000000.0 ratio=0.85 t_en=2e-08 | 2.2605 | 2.5417 | met |
| Circulation at the band's high end (f_LO 300 MHz, ratio 0.85, code 0) with EN raised at eight times across one clock period, 20 ns plus 0 to 7 eighths of 1.667 ns. Least margin to the loss, isolation and match limits | at least 0 | 2.25 | dB | ss_hot code=0 flo=300000000.0 ratio=0.85 t_en=2.0416667e-08 | 2.25 | 2.2606 | met |
| Tuning code of best margin in the model at f_LO 125 MHz, ratio 0.7, the code that circ_low runs | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| Tuning code of best margin in the model at f_LO 300 MHz, ratio 0.85, the code that circ_high runs | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| Highest P1 level at f_RF = 0.8 f_LO, f_LO 200 MHz, up to which every core device stays within 2.0 V between terminals and 0.3 V of junction forward bias, off tuning bits stay off and port 1 to 2 isolation is 20 dB or more; the rated TX input | at least -12 | -12 | dBm | tt flo=200000000.0 ratio=0.8 | -12 | -12 | met |
| Clock-loss guard: from the last CK edge to ENS below 0.1 V, the worse of a stop with CK high and with CK low, input 0.2 V peak a side at 170 MHz | at most 50 | 49.105 | ns | ss_cold fck=170000000.0 vck=0.2 | 26.566 | 49.105 | met |
| Lowest ENS with the clock running at 170 MHz, 0.2 V peak a side (no trip of the clock-loss guard), every corner | at least 1.2 | 1.602 | V | ss_cold fck=170000000.0 vck=0.2 | 1.602 | 1.9651 | met |
| Lowest ENS with the clock running at 170 MHz, 0.2 V peak a side, worst of 12 fixed-seed mismatch samples (no trip of the clock-loss guard) | at least 1.2 | 1.6012 | V | ss_cold fck=170000000.0 vck=0.2 sample 10 | 1.6012 | 1.6028 | met |
| Highest switch gate from 50 ns after the last clock edge until the clock returns, EN high, clock stopped for 200 ns, P1 tone at 0.8 f_LO, f_LO 200 MHz | at most 0.1 | 1.6851 | V | ss_cold flo=200000000.0 ratio=0.8 | 7.0189e-05 | 1.6851 | missed |
| Restart after a 200 ns clock stop: from the first returning clock edge to port 1 to 3 gain within 0.5 dB of steady state, f_LO 200 MHz, tone at 0.8 f_LO | at most 150 | 43.75 | ns | ss_cold flo=200000000.0 ratio=0.8 | 31.25 | 43.75 | met |

`make start` on 2934ae3 started the whole IP at the band's high end with
EN at `circ_high_en`'s eight times, at every crossing of tt, ss and ff with
1.62 and 1.98 V and -40 and 85 C and at tt, with at least 2.25 dB of
margin ([Start-up at the band's high end](doc/start_corners.md)). The band
sweep of `make sweep` and the crossed corners of `make crossed` were made
on the sources of release 1.0 and not again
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
| `make` | netlists the leaf cells, draws and extracts the whole IP, runs `tx`, `ant` and `circ` at tt and prints their table. It exits 0 when every row not met is listed in `signoff/pending`, and 1 otherwise |
| `make layout` | draws each block from its script in `layout/`, then the top cell, into `build/layout/`, and prints the core's wiring estimate and the gate runs' drawn lengths |
| `make merged` | extracts the core and the whole IP and merges each transistor's fingers, for the whole-circuit rows |
| `make test` | runs the measurement, model, merge and symbol tests |
| `make check` | builds everything from source, runs the tests, then `signoff run` on every configuration in `signoff/`: `signoff/tumrin.toml` in one lane and the others one after another in a second, each with two simulations at a time (`JOBS=6` for a quicker run by hand), and prints the logs in order |
| `make sweep` | runs `circ` at tt with code 0 over the band, four runs at a time, and writes `doc/band_sweep.csv` |
| `make crossed` | runs each block's shortest bench once at six corners crossed inside the specification's ranges, outside CI, and writes `doc/crossed_corners.md` |
| `make start` | runs `circ` at the band's high end with EN raised at row `circ_high_en`'s eight times, at every crossing of tt, ss and ff with 1.62 and 1.98 V and -40 and 85 C, outside CI, and writes `doc/start_corners.md` |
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
machine with only 2 cores. `make check` runs `signoff/tumrin.toml` in one
lane and the other configurations one after another in a second, each with
two simulations at a time (`JOBS=2`). On a 2-core machine the lanes share
the cores, and on a larger one the block configurations finish inside the
whole circulator's run. The totals of the CI runs, taken by `/usr/bin/time` around `.ci/run`
on a fresh clone with `../shared` beside it and an empty HOME, are listed
below.

| What | 2934ae3 | edf6f5c (release 1.2) | f9ad02a (release 1.1) |
|---|---|---|---|
| CPU, builds, tests and every configuration | 76.9 CPU-minutes (4,542 s user, 73 s system) | 227.1 CPU-minutes (13,492 s user, 132 s system) | 179.9 CPU-minutes (10,698 s user, 97 s system) |
| Wall | 34 min 0 s, two lanes | 1 h 58 min 9 s | 1 h 32 min 6 s |

The run of 2934ae3 ended with exit 0: 235 tests passed, the seven other
configurations ended SIGNOFF PASS, and `signoff/tumrin.toml`
SIGNOFF OPEN on the rows listed in `signoff/pending` alone, with all six
faults caught. `make start` ran beside it, at the lowest priority, for its
first 22 minutes. The host ran every bench 3 to 4 times faster than in the
run of edf6f5c (the core's own bench, whose deck and netlist did not
change, took 16 to 21 s a run against 41 to 53 s, and `tx` 26 s against
97 s), so most of the fall from 227.1 CPU-minutes is the host's. The seven
`circ_high_en` runs of its own added 4.1 CPU-minutes (34 to 36 s each). The budget is met in this
run, and a host as slow as that of edf6f5c would take it past 180 again.

The CPU time of each bench in the CI run of 2934ae3 is listed below, read
from `/proc` every 2 s while each ngspice run went on, so a run is known
to within 2 s, and a run of under 2 s can be missed (`rxloop`). The model
bench's row counts the ngspice runs of its decks at one corner as one run,
without its own Python. One ngspice run uses one thread.

| Configuration | Bench | Runs | Each run | All runs |
|---|---|---|---|---|
| `tumrin` | `circ` | 19 | 40 s (22 to 75 s) | 12.6 min |
| `tumrin` | `rxduty` | 29 | 17 s (13 to 22 s) | 8.2 min |
| `tumrin` | `tx` | 17 | 26 s (21 to 55 s) | 7.4 min |
| `tumrin` | `circshort` | 12 | 22 s (20 to 24 s) | 4.4 min |
| `tumrin` | `drv` | 16 | 15 s (12 to 18 s) | 3.9 min |
| `tumrin` | `model` | 4 | 47 s (36 to 69 s) | 3.1 min |
| `tumrin` | `guard` | 16 | 12 s (11 to 12 s) | 3.1 min |
| `tumrin` | `ckstop` | 4 | 37 s (28 to 59 s) | 2.4 min |
| `tumrin` | `ant` | 5 | 29 s (16 to 52 s) | 2.4 min |
| `crossed` | `drv` | 12 | 11 s (10 to 12 s) | 2.1 min |
| `tumrin` | `rxstart` | 4 | 30 s (26 to 34 s) | 2.0 min |
| `tumrin` | `idle` | 4 | 30 s (27 to 34 s) | 2.0 min |
| `tumrin` | `div` | 4 | 20 s (16 to 23 s) | 1.3 min |
| `tumrin` | `txstep` | 1 | 78 s | 1.3 min |
| `core` | `core` | 4 | 18 s (16 to 21 s) | 1.2 min |
| `tumrin` | `p1db` | 1 | 70 s | 1.2 min |
| `tumrin` | `drv` (fault `drv_bank_b_phase`) | 4 | 16 s (14 to 17 s) | 1.1 min |
| `rx` | `rxduty` | 4 | 16 s (14 to 17 s) | 1.1 min |
| `div` | `div` | 4 | 15 s (14 to 16 s) | 1.0 min |
| `phgen` | `div` | 4 | 15 s (14 to 16 s) | 1.0 min |
| `tumrin` | `div` (fault `div_q_wrong_latch`) | 4 | 15 s (14 to 15 s) | 1.0 min |
| `tumrin` | `drv` (fault `drv_a3_small_middle`) | 4 | 15 s (14 to 15 s) | 1.0 min |
| `tumrin` | `guard` (fault `guard_unhooked`) | 4 | 12 s (11 to 14 s) | 0.8 min |
| `top` | `circshort` | 1 | 38 s | 0.6 min |
| `drv` | `drvskew` | 4 | 4 s (3 to 5 s) | 0.3 min |
| `tumrin` | `rxloop` | 7 | 1 s (0 to 3 s) | 0.1 min |

These add up to 66.5 CPU-minutes; the rest went to the netlists, the
layouts and their extractions, the tests, DRC, LVS and the measurement
scripts.

Release 1.2 measured one extracted whole-IP `tx` run before it spent
anything: ngspice took 96.3 s on the whole IP's merged extraction against
94.5 s with the clock path as schematics, side by side
([Release History](doc/history.rst), section 7). It then made room for its
five configurations, the drawn blocks in the block benches and the
rebuilds under each fault: `circ` runs 263 ns in place of 350 ns, `tx` at
f_LO 200 MHz the 185 ns timeline of release 1.1's mismatch samples, and
`ant` 200 ns in place of 350 ns, each change measured against the deck
before it (section 7 of the history).
