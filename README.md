# Tumrin

Tumrin is an inductorless four-path Shekel circulator for SKY130, built as
product IP for a duty-cycled full-duplex sub-GHz radio. Port 1 (TX) passes to
port 3 (antenna), and port 3 passes to port 2 (RX), over a clock-tuned band
of about 85 to 250 MHz, with no coil on chip or board. It carries the
large-RC N-path Shekel circulator of *Inductorless, Widely-Tunable N-Path
Shekel Circulators Based on Harmonic Engineering* (sections II and III) from
65 nm CMOS to SKY130. Release 0.1 is the whole circuit as first-cut
transistors, working at the typical corner.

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
| `tumrin_core`, `tumrin_tune` | `spice/tumrin_core.spice`, `spice/tumrin_tune.spice` | devices only |

The divider and phase generator leaves are written by `xschem/clock_leaves.py`,
which holds their sizes and reasons.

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
`signoff run signoff/tumrin.toml` of 2026-12-20. Every figure comes from the
schematic (no layout is extracted in this release). Release 0.1 is judged at
the typical corner, and each row also ran at every corner that it names:
tt, ss_hot, ss_cold and ff_cold, with 12 fixed-seed mismatch samples at tt
where a row has samples. The worst value is shown, with where it occurred.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Port 1 to 3 loss, f_LO 200 MHz, tone at f_LO, nominal code | at most 4.5 | 3.9991 | dB | ss_hot flo=200000000.0 ratio=1.0 | 3.5866 | 3.9991 | met on the schematic |
| Port 3 to 2 loss, f_LO 200 MHz, tone at f_LO, nominal code | at most 4.5 | 4.0721 | dB | ss_hot flo=200000000.0 ratio=1.0 | 3.6653 | 4.0721 | met on the schematic |
| Port 1 to 3 loss, f_LO 100 MHz, tone at f_LO, nominal code | at most 4.5 | 4.1208 | dB | tt flo=100000000.0 ratio=1.0 | 4.1208 | 4.1208 | met on the schematic |
| Port 3 to 2 loss, f_LO 100 MHz, tone at f_LO, nominal code | at most 4.5 | 4.1704 | dB | tt flo=100000000.0 ratio=1.0 | 4.1704 | 4.1704 | met on the schematic |
| Port 1 to 2 isolation, f_LO 200 MHz, tone at f_LO, one fixed (nominal) code | at least 15 | 7.836 | dB | ff_cold flo=200000000.0 ratio=1.0 | 7.836 | 8.2174 | missed on the schematic |
| Port 1 to 2 isolation at the worst of 12 fixed-seed mismatch samples, no trim, nominal code, typical | at least 12 | 7.9315 | dB | tt flo=200000000.0 ratio=1.0 sample 6 | 7.9315 | 8.0148 | missed on the schematic |
| Port 3 match (reflection), f_LO 200 MHz, tone at f_LO, nominal code | at most -10 | -14.875 | dB | tt flo=200000000.0 ratio=1.0 | -14.875 | -14.875 | met on the schematic |
| Wake-up: from enable to port 1 to 3 gain within 0.5 dB of steady state | at most 150 | 16.875 | ns | ss_hot flo=200000000.0 ratio=1.0 | 12.188 | 16.875 | met on the schematic |
| Supply power with clock reception, division, phase generation and drivers, f_LO 200 MHz | at most 10 | 5.1976 | mW | tt flo=200000000.0 ratio=1.0 | 5.1976 | 5.1976 | met on the schematic |
| Model port 1 to 3 loss against the transistors at the same corner, f_LO 200 MHz, tone at f_LO | at most 0.5 |  | dB |  |  |  | not measured |
| Widest band with port 1 to 2 isolation of at least 20 dB, f_LO 200 MHz (model) | at least 10 |  | % |  |  |  | not measured (stretch) |
| Port 1 to 3 input 1 dB compression point, f_LO 200 MHz, tone at f_LO, typical | at least 0 | 2.5128 | dBm | tt flo=200000000.0 ratio=1.0 | 2.5128 | 2.5128 | met on the schematic (stretch) |
| Circulation at f_RF = 0.8 f_LO, f_LO 200 MHz, nominal code: least margin to the loss, isolation and match limits, typical | at least 0 | 2.6307 | dB | tt flo=200000000.0 ratio=0.8 | 2.6307 | 2.6307 | met on the schematic |
| Circulation at f_RF = 0.8 f_LO, f_LO 200 MHz, one fixed code: least margin to the loss, isolation and match limits, every corner | at least 0 | 2.4886 | dB | ss_hot flo=200000000.0 ratio=0.8 | 2.4886 | 2.679 | met on the schematic |
| Receiver start-up: from a 10 ns supply ramp with every node at 0 V to a divider clock at the input period with 45 to 55 % duty, input 0.2 V peak a side | at most 1000 | 58.331 | ns | ss_hot | 37.878 | 58.331 | met on the schematic |
| Phase margin of the receiver's self-bias loops, the smaller of the common and the differential mode | at least 60 | 84.406 | deg | ss_cold | 84.406 | 95.9 | met on the schematic |
| Clock duty at the divider's clock pins, input 0.2 V peak a side | at least 49.5, at most 50.5 | 50.197 | % | ss_cold | 49.99 | 50.197 | met on the schematic |
| I/Q error of the divider itself, f_LO 200 MHz | at most 1 | 0.00216 | deg | tt flo=200000000.0 | 0.00072 | 0.00216 | met on the schematic |
| Widest gap at 50 % between adjacent switch gates, f_LO 200 MHz | at most 60 | 68.724 | ps | ss_hot flo=200000000.0 | 28.403 | 68.724 | missed on the schematic |
| Least time between adjacent switch gates both below 0.55 V (no overlap), f_LO 200 MHz | at least 0 | 7.4324 | ps | ff_cold flo=200000000.0 | 7.4324 | 45.035 | met on the schematic |
| Slowest 10 to 90 % edge at the switch gates, f_LO 200 MHz | at most 80 | 75.325 | ps | ss_hot flo=200000000.0 | 47.414 | 75.325 | met on the schematic |
| Highest switch gate with EN low, at power-up and after the clock stops | at most 0.1 | 5.8655e-07 | V | ss_hot flo=200000000.0 | 1.2846e-10 | 5.8655e-07 | met on the schematic |
| Receiver clock edges in 1 us of static clock input | at most 0 | 0 |  | tt flo=200000000.0 | 0 | 0 | met on the schematic |
| Port 1 to 2 isolation at f_RF = 0.8 f_LO, worst of 12 fixed-seed mismatch samples, nominal code, typical | at least 12 | 33.09 | dB | tt flo=200000000.0 ratio=0.8 sample 4 | 33.09 | 34.795 | met on the schematic |

The rows at f_RF = f_LO are measured as the specification writes them. Their
isolation stays near 8 dB, because the baseband then sits at DC, where the
path capacitors give no phase. The circulator isolates below its clock, and
the rows `circ_tt` and `circ` judge it at f_RF = 0.8 f_LO, where the margin
to every loss, isolation and match limit is at least 2.49 dB (ss_hot). At tt
the losses there are 1.86 and 1.87 dB, the isolation 33.9 dB and the port 3
match -15.5 dB. Every row not met is listed with its reason in
`signoff/pending`.

The switch gates and the wake-up at tt are shown below, from the records of
the same run (schematic). `make plots` draws them again after a sign-off run.

![Switch gates at tt](doc/gates_tt.png)

![Wake-up at tt](doc/wakeup_tt.png)

## 4. Use

The sign-off tool `signoff` is required, with ngspice, xschem, the sky130A
PDK under `$PDK_ROOT`, and Python 3 with numpy and pytest
(`requirements.txt`). Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. This release ends on `SIGNOFF OPEN`, with every open item in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, runs `tx`, `ant` and `circ` at tt, and prints their results table |
| `make check` | builds everything from source, runs the measurement tests, then `signoff run` on each configuration in `signoff/` |

CI runs `.ci/run`, which installs the Python packages and calls `make check`.

## 5. Run Time

The measured run times are listed below. Each was taken on the 8-core
machine that runs CI, with the schematic netlists.

| What | Time |
|---|---|
| One `tx` run at tt, f_LO 200 MHz (350 ns of the whole circuit), one thread | 1 min 40 s |
| `signoff run signoff/tumrin.toml`, 8 cores | 15 min 30 s (118 CPU-minutes) |
| `.ci/run` on a fresh clone, 8 cores | 16 min 1 s (120 CPU-minutes) |

On a machine with 2 cores the sign-off run is expected to take about four
times as long. That was not measured.
