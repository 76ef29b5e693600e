#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py: writes the synthetic records of known answer
# ---------------------------------------------------------------------------
"""Writes every *.dat file in this folder. Run it from anywhere; the files are committed with it."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FLO = 2e8
VDD = 1.8

# Short tone timeline: EN at 10 ns, stimulus change at 80 ns, end at 190 ns.
# tx's records stop the tone at 190 ns and run on to 230 ns.
STEP = 100e-12
SHORT = {"enable": 10e-9, "switch": 80e-9, "end": 190e-9, "step": STEP}
TX_SHORT = {**SHORT, "off": 190e-9, "end": 230e-9}

# Timeline of the tone decks, with EN at 50 ns in tx and 20 ns in ant and circ
TX_DECK = {"enable": 50e-9, "switch": 200e-9, "off": 295e-9, "end": 335e-9, "step": 200e-12}
CIRC_DECK = {"enable": 20e-9, "switch": 200e-9, "end": 350e-9, "step": 200e-12}

# Clock feedthrough in the tail, as peak volts at each harmonic k of f_LO. Harmonic 8 lies
# above the 6 that a 100 ps step resolves, so it must not be counted.
FEEDTHROUGH = {"v(p1)": {1: 0.004, 3: 0.006j},
               "v(p2)": {2: -0.003, 5: 0.002},
               "v(p3)": {2: 0.005 * np.exp(1.0j), 3: 0.009, 8: 0.02}}
RESIDUE_TAU = 2e-9      # decay of the tone after it stops

TAU = 2e-9
EARLY_DB = -20.0        # gain before EN against steady
AMPLITUDE = 0.1

# P1dB limiter: p3 = LIMIT tanh(0.5 GAIN e1 / LIMIT)
GAIN = 0.6
LIMIT_V = 0.2554        # true P1dB near -0.36 dBm
LIMIT_LOW_V = 0.05      # 2.4 dB compressed at the first step


def write(name, time, columns, stop=None):
    """One record in the decks' layout; stop adds the v(tstop) column that the decks write."""
    if stop is not None:
        columns = {**columns, "v(tstop)": np.full_like(time, stop)}
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    with open(HERE / name, "w") as out:
        out.write(" ".join(f"{word:<15}" for word in names) + "\n")
        for row in rows:
            out.write(f"{row[0]:.9e} " + " ".join(f"{value:.7e}" for value in row[1:]) + "\n")


def ramp(time, at, low=0.0, high=VDD, edge=100e-12):
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)


def tone(time, phasor, freq):
    return np.real(phasor * np.exp(2j * np.pi * freq * time))


# ---------------------------------------------------------------------------
# Tone benches
# ---------------------------------------------------------------------------

def envelope(time, enable, tau, early):
    """Gain against steady: early before EN, then settling with tau."""
    return np.where(time > enable, 1 - (1 - early) * np.exp(-(time - enable) / tau), early)


def feedthrough_dbm(vector, flo=FLO, count=6):
    """Known feedthrough power of one port into 50 ohm, over the harmonics up to count."""
    watts = sum(abs(volts) ** 2 / 100 for k, volts in FEEDTHROUGH[vector].items() if k <= count)
    return 10 * np.log10(watts * 1e3)


def tone_case(name, driven, ports, ratio, timeline=SHORT, flo=FLO, tau=TAU, early_db=EARLY_DB, moved=False):
    """driven: the source that carries the tone. ports: {vector: (direct, image)} as V/E terms.

    The tone's phasor turns by 90 degrees at the stimulus change. With moved, the tone moves from
    e1 to e3 there instead, and each port's two terms are its V/E before and after. A timeline
    with "off" stops the tone there, leaving a decaying residue and the clock feedthrough.
    """
    enable, switch, end = timeline["enable"], timeline["switch"], timeline["end"]
    time = np.arange(0, end + timeline["step"] / 2, timeline["step"])
    freq = ratio * flo
    source_a, source_b = AMPLITUDE + 0j, AMPLITUDE * 1j
    before = time < switch
    settle = np.ones_like(time) if moved else envelope(time, enable, tau, 10 ** (early_db / 20))
    columns = {"v(en)": ramp(time, enable), "v(sw)": ramp(time, switch, high=1.0),
               "v(vdd)": np.full_like(time, VDD), "i(vdd)": -3e-3 + 1e-4 * np.sin(2 * np.pi * flo * time)}

    source = np.where(before, source_a, source_b)
    for emf in ("v(e1)", "v(e3)"):
        if moved:
            on = before if emf == "v(e1)" else ~before
            columns[emf] = np.where(on, tone(time, source_a, freq), 0.0)
        else:
            columns[emf] = tone(time, source, freq) if emf == driven else 0 * time
    for vector in ("v(p1)", "v(p2)", "v(p3)"):
        first, second = ports.get(vector, (0, 0))
        if moved:
            columns[vector] = np.where(before, tone(time, first * source_a, freq), tone(time, second * source_a, freq))
        else:
            columns[vector] = settle * tone(time, first * source + second * np.conj(source), freq)

    # Tail with the tone off
    if "off" in timeline:
        after = time >= timeline["off"]
        columns["off"] = after.astype(float)
        residue = np.exp(-(time - timeline["off"]) / RESIDUE_TAU)
        for emf in ("v(e1)", "v(e3)"):
            columns[emf] = np.where(after, 0.0, columns[emf])
        for vector in ("v(p1)", "v(p2)", "v(p3)"):
            clock = sum(tone(time, volts, k * flo) for k, volts in FEEDTHROUGH[vector].items())
            columns[vector] = np.where(after, residue * columns[vector] + clock, columns[vector])
    write(name, time, columns, stop=end)


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

def p1db_case(name, compression_db=None, limit=None):
    """Steps from -10 dBm by 2 dB, 20 ns each from 20 ns.

    The gain of each step is set by compression_db, or the output passes a tanh limiter of the given level.
    """
    step = 50e-12
    count = 9
    time = np.arange(0, 20e-9 + 20e-9 * count + step / 2, step)
    index = np.clip(np.floor((time - 20e-9) / 20e-9), 0, count - 1).astype(int)
    index[time < 20e-9] = 0
    level_dbm = -10 + 2 * index
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    source = tone(time, emf, FLO)
    if limit is None:
        gain = GAIN * 10 ** (np.array(compression_db)[index] / 20)
        port = tone(time, 0.5 * gain * emf * np.exp(0.3j), FLO)
    else:
        port = limit * np.tanh(tone(time, 0.5 * GAIN * emf * np.exp(0.3j), FLO) / limit)
    write(name, time, {"v(en)": ramp(time, 5e-9), "v(step)": index.astype(float), "v(e1)": source, "v(p3)": port}, stop=time[-1])


# ---------------------------------------------------------------------------
# Switch gates
# ---------------------------------------------------------------------------

def trapezoid(time, rise, fall, period, edge):
    """A periodic pulse whose 50 % points are at rise and fall, with straight edges of 0 to 100 % in edge."""
    phase = np.mod(time, period)
    pulses = [np.clip((phase + shift - rise) / edge + 0.5, 0, 1) - np.clip((phase + shift - fall) / edge + 0.5, 0, 1)
              for shift in (-period, 0, period)]
    return VDD * np.clip(np.sum(pulses, axis=0), 0, 1)


def drv_case(name, gap, edge, late=0.0, phases=None):
    """Gates of 25 % less the gap at 50 %, bank A gate k on PHk and bank B gate k on PH(k-1).

    gate_b3 is late by late. phases moves a gate to another phase, as {gate: k of PHk}.
    """
    step = 10e-12
    period = 1 / FLO
    time = np.arange(0, 30e-9 + step / 2, step)
    phases = phases or {}
    columns = {"v(en)": ramp(time, 2e-9), "v(vdd)": np.full_like(time, VDD)}
    for bank, shift in (("a", 0), ("b", -1)):
        for k in range(4):
            gate = f"gate_{bank}{k + 1}"
            quarter = (phases[gate] - 1 if gate in phases else (k + shift) % 4) * period / 4
            delay = late if gate == "gate_b3" else 0.0
            rise = quarter + gap / 2 + delay
            fall = quarter + period / 4 - gap / 2 + delay
            columns[gate] = trapezoid(time, rise, fall, period, edge / 0.8)
    write(name, time, columns, stop=time[-1])


# ---------------------------------------------------------------------------
# Idle
# ---------------------------------------------------------------------------

def idle_case(name, ens_cleared=True):
    """Power-up with EN low, a run, the clock stopped at 250 ns, EN low at 270 ns, then a static clock.

    ENS clears with a 1 ns time constant after EN falls and shows a 0.03 V bump at 400 ns, or stays high.
    """
    step = 0.5e-9
    time = np.arange(0, 500e-9 + step / 2, step)
    vdd = VDD * np.clip(time / 10e-9, 0, 1)
    enable = ramp(time, 100e-9) - ramp(time, 270e-9)
    running = (time > 101e-9) & (time < 270e-9)
    gates = {f"gate_{bank}{k}": np.where(running, VDD * (np.mod(time * FLO * 4 + k, 4) < 1), 0.02) for bank in "ab" for k in range(1, 5)}
    gates["gate_a1"] = np.where(time >= 270e-9, VDD * np.exp(-(time - 270e-9) / 1e-9), gates["gate_a1"])
    gates["gate_b2"] = np.where(time > 300e-9, 0.05, gates["gate_b2"])
    clocked = (time > 101e-9) & (time < 250e-9)
    clock = np.where(clocked, VDD * (np.mod(time * 2 * FLO, 1) < 0.5), 0.3 * VDD)
    clock[(time > 400e-9) & (time < 402e-9)] = VDD
    clock[(time > 450e-9) & (time < 452e-9)] = VDD

    ens = np.where(time > 102e-9, VDD, 0.0)
    if ens_cleared:
        ens = np.where(time >= 270e-9, VDD * np.exp(-(time - 270e-9) / 1e-9), ens)
        ens[(time >= 400e-9) & (time < 410e-9)] = 0.03
    write(name, time, {"v(en)": enable, "v(vdd)": vdd, "v(ckon)": ramp(time, 100e-9, high=1.0) - ramp(time, 250e-9, high=1.0),
                       "ck": clock, "ens": ens, **gates}, stop=time[-1])


# ---------------------------------------------------------------------------
# Clock stop
# ---------------------------------------------------------------------------
# The ckstop deck's timeline at f_LO 200 MHz and ratio 0.8. CK runs at
# 2 f_LO, and its last edge is the rise at 100 ns. ckon falls at 100.625 ns
# and rises at 300.625 ns, and CK's first edge after that is a fall at
# 306.25 ns, as if the receiver took a few nanoseconds to start.

CKSTOP = {"enable": 20e-9, "last": 100e-9, "stop": 100.625e-9, "back": 300.625e-9, "first": 306.25e-9,
          "end": 410.625e-9, "step": 100e-12}
CKSTOP_TRIP_S = 35e-9       # stuck gates start to fall this long after the last edge
CKSTOP_GAIN = 0.35          # V/E at P3 while circulating
CKSTOP_LEAK = 0.002         # V/E at P2 once the guard has tripped, isolation 47.96 dB
CKSTOP_WAKE_S = 20e-9       # P3's gain steps back this long after the first returning edge
CKSTOP_EARLY = 0.003        # P3's gain against steady while stopped


def ckstop_case(name, bumps=None, returns=True, trips=True):
    """bumps: {gate: (time after the last edge, volts)}, each a 2 ns plateau while stopped.

    With trips false, SA1 and SB2 stay on and P3 keeps its gain through the stop. With returns
    false, the clock never comes back.
    """
    t = CKSTOP
    time = np.arange(0, t["end"] + t["step"] / 2, t["step"])
    last, first = t["last"], t["first"]
    freq = 0.8 * FLO
    source = AMPLITUDE + 0j
    running = (time >= 1e-9) & (time < t["stop"])
    if returns:
        running |= time >= first - 0.625e-9
    clock = np.where(running, trapezoid(time, 0.0, 1.25e-9, 2.5e-9, 100e-12), 0.0)
    clock = np.where((time >= t["stop"]) & ~running, VDD, clock)
    ckon = ramp(time, 1e-9, high=1.0) - ramp(time, t["stop"], high=1.0) + (ramp(time, t["back"], high=1.0) if returns else 0)

    # Gates: quarters while running, SA1 and SB2 stuck on until the trip
    on = (time > t["enable"]) & (time < last + 3e-9)
    if returns:
        on |= time > first + 10e-9
    trip = last + CKSTOP_TRIP_S if trips else np.inf
    gates = {}
    for bank, shift in (("a", 0), ("b", -1)):
        for k in range(1, 5):
            gate = f"gate_{bank}{k}"
            quarters = VDD * (np.mod(time * FLO * 4 - (k - 1 + shift), 4) < 1)
            level = np.full_like(time, 0.02)
            if gate in ("gate_a1", "gate_b2"):
                level = np.where(time < trip, VDD, VDD * np.exp(-(time - trip) / 1e-9))
            gates[gate] = np.where(on, quarters, np.where(time >= last, level, 0.02))
    for gate, (after, volts) in (bumps or {}).items():
        plateau = (time >= last + after) & (time < last + after + 2e-9)
        gates[gate] = np.where(plateau, volts, gates[gate])

    # P2 leaks 8 dB until the trip, then CKSTOP_LEAK; P3 falls 50 dB at the trip and steps back
    stopped = (time >= trip + 5e-9) & (time < (first + CKSTOP_WAKE_S if returns else np.inf))
    leak = np.where((time >= last) & (time < trip + 5e-9), 0.2, np.where(stopped, CKSTOP_LEAK, 0.01))
    gain = CKSTOP_GAIN * np.where(stopped, CKSTOP_EARLY, 1.0)
    write(name, time, {"v(en)": ramp(time, t["enable"]), "v(ckon)": ckon, "ck": clock,
                       "v(e1)": tone(time, source, freq), "v(p2)": tone(time, leak * source, freq),
                       "v(p3)": tone(time, gain * source, freq), **gates}, stop=t["end"])


# ---------------------------------------------------------------------------
# Model block tables
# ---------------------------------------------------------------------------
# A linear network with the model's branches, in the row layout of the
# switch and caps decks. Each switch and bit has its own value, so that a
# swapped switch, bank or port shows.

SWITCH_NAMES = [f"{bank}{k}" for bank in "ab" for k in range(1, 5)]
RON = dict(zip(SWITCH_NAMES, [2.5, 2.6, 2.7, 2.8, 3.1, 3.2, 3.3, 3.4]))
VTH = dict(zip(SWITCH_NAMES, [0.45, 0.50, 0.55, 0.60, 0.40, 0.45, 0.50, 0.55]))
C_OFF = dict(zip(SWITCH_NAMES, [50e-15, 52e-15, 54e-15, 56e-15, 60e-15, 62e-15, 64e-15, 66e-15]))
C_PATH = [19.0e-12, 19.2e-12, 19.4e-12, 19.6e-12]
C_NODE = {"p1": 0.90e-12, "p2": 1.00e-12, "p3": 1.40e-12, "x1": 0.48e-12, "x2": 0.49e-12, "x3": 0.50e-12, "x4": 0.51e-12}
C_BIT = [1.05e-12, 2.1e-12, 4.2e-12]
RON_BIT = [47.0, 24.0, 12.0]
C_OFF_BIT = [36e-15, 63e-15, 145e-15]
G_LEAK = 1e-9           # off switch, and bit switch when off
SWEEP_STEPS = 36
F_LOW = 1e4
F_RF = 2e8


def conductance(name, gate):
    """The switch's conductance, linear in the overdrive above its threshold."""
    return G_LEAK + np.clip((gate - VTH[name]) / (VDD - VTH[name]), 0, 1) / RON[name]


def core_solution(freq, drive, gates, code=0):
    """Node voltages and port currents of the network with one port at 1 V and the others at 0 V.

    gates: {switch: gate voltage}, 0 V where not given.
    """
    omega = 2 * np.pi * freq
    ports = {"p1": 0.0, "p2": 0.0, "p3": 0.0}
    ports[f"p{drive}"] = 1.0
    free = [f"x{k}" for k in range(1, 5)] + [f"n{bit}" for bit in range(3)]
    branches = []
    for name in SWITCH_NAMES:
        port = "p1" if name[0] == "a" else "p2"
        branches.append((port, f"x{name[1]}", conductance(name, gates.get(name, 0.0)) + 1j * omega * C_OFF[name]))
    for k in range(1, 5):
        branches.append((f"x{k}", "p3", 1j * omega * C_PATH[k - 1]))
    for node, value in C_NODE.items():
        branches.append((node, "gnd", 1j * omega * value))
    for bit in range(3):
        branches.append(("p3", f"n{bit}", 1j * omega * C_BIT[bit]))
        switch = 1 / RON_BIT[bit] if code >> bit & 1 else G_LEAK + 1j * omega * C_OFF_BIT[bit]
        branches.append((f"n{bit}", "gnd", switch))

    # Nodal solve for the free nodes
    index = {node: i for i, node in enumerate(free)}
    matrix = np.zeros((len(free), len(free)), dtype=complex)
    source = np.zeros(len(free), dtype=complex)
    for first, second, admittance in branches:
        for here, there in ((first, second), (second, first)):
            if here in index:
                matrix[index[here], index[here]] += admittance
                if there in index:
                    matrix[index[here], index[there]] -= admittance
                elif there in ports:
                    source[index[here]] += admittance * ports[there]
    voltages = dict(ports, gnd=0.0, **dict(zip(free, np.linalg.solve(matrix, source))))

    # ngspice's i(vp) is the current into the source's positive node, out of the network
    currents = {port: 0j for port in ports}
    for first, second, admittance in branches:
        flow = admittance * (voltages[first] - voltages[second])
        if first in ports:
            currents[first] += flow
        if second in ports:
            currents[second] -= flow
    return voltages, {f"i(v{port})": -current for port, current in currents.items()}


def write_table(name, rows, scale="frequency"):
    """Rows as wrdata appends them: each run's names, then its values, a complex vector in two columns."""
    with open(HERE / name, "w") as out:
        for row in rows:
            names, values = [scale], [row.pop(scale)]
            for vector, value in row.items():
                if isinstance(value, complex):
                    names += [vector, vector]
                    values += [value.real, value.imag]
                else:
                    names.append(vector)
                    values.append(value)
            out.write(" " + " ".join(f"{word:<17}" for word in names) + "\n")
            out.write(" " + " ".join(f"{value:.10e}" for value in values) + "\n")


def ac_row(freq, tags, voltages, currents, nodes):
    row = {"frequency": freq, **{name: float(value) for name, value in tags.items()}}
    row |= {f"v({port})": complex(voltages[port]) for port in ("p1", "p2", "p3")}
    row |= {name: complex(value) for name, value in currents.items()}
    row |= {f"v(xcore.{node})": complex(voltages[node]) for node in nodes}
    return row


def core_cases():
    paths = [f"x{k}" for k in range(1, 5)]

    # Threshold sweep: one path at a time, its two gates at the supply
    operating, sweep = [], []
    for path in range(1, 5):
        for step in range(SWEEP_STEPS + 1):
            gate = VDD * step / SWEEP_STEPS
            operating.append({"xcore.x1": 0.0, "path_on": float(path), "v(vddc)": gate,
                              f"v(xcore.sa{path})": gate, f"v(xcore.sb{path})": gate})
            voltages, currents = core_solution(F_LOW, 1, {f"a{path}": gate, f"b{path}": gate})
            sweep.append(ac_row(F_LOW, {"path_on": path}, voltages, currents, paths))
    write_table("blocks_sweep_op.txt", operating, scale="xcore.x1")
    write_table("blocks_sweep_ac.txt", sweep)

    # Off capacitance: each port driven, every switch open, then one far switch closed
    offcap = []
    for drive in (1, 2):
        for path in range(5):
            bank = "a" if drive == 1 else "b"
            gates = {f"{bank}{path}": VDD} if path else {}
            voltages, currents = core_solution(F_RF, drive, gates)
            tags = {"drive": drive, "on_a": path * (drive == 1), "on_b": path * (drive == 2)}
            offcap.append(ac_row(F_RF, tags, voltages, currents, paths))
    write_table("blocks_offcap.txt", offcap)

    # P3 driven: every switch open, then A k closed, then one tuning bit on
    caps = []
    bottoms = [f"xtune_n{bit}" for bit in range(3)]
    for on_a, code in [(0, 0), (1, 0), (2, 0), (3, 0), (4, 0), (0, 1), (0, 2), (0, 4)]:
        voltages, currents = core_solution(F_RF, 3, {f"a{on_a}": VDD} if on_a else {}, code)
        voltages |= {f"xtune_n{bit}": voltages[f"n{bit}"] for bit in range(3)}
        caps.append(ac_row(F_RF, {"on_a": on_a, "code": code}, voltages, currents, paths + bottoms))
    write_table("blocks_caps.txt", caps)


def gates_case(name, gap, edge, late=0.0):
    """The gates deck's timeline: EN at 10 ns, gates from 13 ns, end at 40 ns; gate_b3 late by late."""
    step = 10e-12
    period = 1 / FLO
    time = np.arange(0, 40e-9 + step / 2, step)
    columns = {"v(en)": ramp(time, 10e-9), "v(vdd)": np.full_like(time, VDD)}
    for bank, shift in (("a", 0), ("b", -1)):
        for k in range(4):
            gate = f"gate_{bank}{k + 1}"
            quarter = ((k + shift) % 4) * period / 4
            delay = late if gate == "gate_b3" else 0.0
            pulses = trapezoid(time, quarter + gap / 2 + delay, quarter + period / 4 - gap / 2 + delay, period, edge / 0.8)
            columns[gate] = np.where(time > 13e-9, pulses, 0.0)
    write(name, time, columns, stop=time[-1])


if __name__ == "__main__":
    # Known terms as V/E: S = 2 V/E, so 0.35 is an S of 0.7
    TX_TERMS = {"v(p3)": (0.35 * np.exp(0.4j), 0.025 * np.exp(-1.1j)),
                "v(p2)": (0.10 * np.exp(2.0j), 0.025 * np.exp(0.5j)),
                "v(p1)": (0.55, 0.01 * np.exp(1.0j))}
    CIRC_TERMS = {"v(p3)": (0.40 * np.exp(0.3j), 0.45),
                  "v(p2)": (0.01 * np.exp(1.0j), 0.38 * np.exp(-2.0j)),
                  "v(p1)": (0.5, 0.05)}
    tone_case("tx_ratio1.dat", "v(e1)", TX_TERMS, 1.0, timeline=TX_SHORT)
    tone_case("ant_ratio1.dat", "v(e3)", {"v(p2)": (0.30 * np.exp(-0.7j), 0.05 * np.exp(0.2j)),
                                           "v(p3)": (0.60 * np.exp(0.1j), 0.02j),
                                           "v(p1)": (0.05, 0.01)}, 1.0)
    tone_case("circ_ratio08.dat", "", CIRC_TERMS, 0.8, moved=True)

    # Deck timelines at long common periods, and a slow wake-up
    tone_case("tx_ratio08.dat", "v(e1)", {vector: (direct, 0) for vector, (direct, _) in TX_TERMS.items()}, 0.8, timeline=TX_DECK)
    tone_case("tx_slow.dat", "v(e1)", TX_TERMS, 1.0, timeline=TX_DECK, tau=60e-9, early_db=-40.0)
    tone_case("circ_ratio085.dat", "", CIRC_TERMS, 0.85, timeline=CIRC_DECK, moved=True)
    tone_case("circ_ratio07_125.dat", "", CIRC_TERMS, 0.7, timeline=CIRC_DECK, flo=1.25e8, moved=True)
    tone_case("circ_ratio085_300.dat", "", CIRC_TERMS, 0.85, timeline=CIRC_DECK, flo=3e8, moved=True)

    p1db_case("p1db_known.dat", [0, 0, -0.1, -0.3, -0.6, -0.9, -1.3, -2.0, -3.0])
    p1db_case("p1db_flat.dat", [0, 0, 0, -0.1, -0.2, -0.3, -0.4, -0.5, -0.6])
    p1db_case("p1db_first.dat", [0, -1.2, -2.0, -3.0, -4.0, -5.0, -6.0, -7.0, -8.0])
    p1db_case("p1db_tanh.dat", limit=LIMIT_V)
    p1db_case("p1db_compressed.dat", limit=LIMIT_LOW_V)

    drv_case("drv_known.dat", gap=40e-12, edge=60e-12, late=10e-12)
    drv_case("drv_gap600.dat", gap=600e-12, edge=60e-12)
    drv_case("drv_gap700.dat", gap=700e-12, edge=60e-12)
    drv_case("drv_late700.dat", gap=40e-12, edge=60e-12, late=700e-12)
    drv_case("drv_a2_on_ph3.dat", gap=40e-12, edge=60e-12, phases={"gate_a2": 3})
    drv_case("drv_b2_on_ph2.dat", gap=40e-12, edge=60e-12, phases={"gate_b2": 2})

    core_cases()
    gates_case("gates_known.dat", gap=40e-12, edge=60e-12, late=10e-12)

    idle_case("idle_known.dat")
    idle_case("idle_ens_high.dat", ens_cleared=False)

    ckstop_case("ckstop_known.dat", bumps={"gate_a3": (80e-9, 0.06), "gate_b4": (150e-9, 0.04), "gate_a2": (45e-9, 0.5)})
    ckstop_case("ckstop_no_trip.dat", trips=False)
    ckstop_case("ckstop_no_return.dat", returns=False)
