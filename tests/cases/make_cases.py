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

# Tone benches: EN at 10 ns, stimulus change at 80 ns, end at 190 ns
STEP = 100e-12
T_EN, T_SW, T_END = 10e-9, 80e-9, 190e-9
TAU = 2e-9
AMPLITUDE = 0.1


def write(name, time, columns):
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


def port(time, source_a, source_b, direct, image, freq, envelope):
    """V = direct E + image conj(E), with the tone's phasor changing at T_SW."""
    source = np.where(time < T_SW, source_a, source_b)
    return envelope * tone(time, direct * source + image * np.conj(source), freq)


def tone_case(name, driven, ports, ratio, moved=False):
    """driven: the source that carries the tone. ports: {vector: (direct, image)} as V/E terms."""
    time = np.arange(0, T_END + STEP / 2, STEP)
    freq = ratio * FLO
    source_a, source_b = AMPLITUDE + 0j, AMPLITUDE * 1j
    settle = np.where(time > T_EN, 1 - 0.99 * np.exp(-(time - T_EN) / TAU), 0.01)
    if moved:
        settle = np.ones_like(time)
    columns = {"v(en)": ramp(time, T_EN), "v(sw)": ramp(time, T_SW, high=1.0),
               "v(vdd)": np.full_like(time, VDD), "i(vdd)": -3e-3 + 1e-4 * np.sin(2 * np.pi * FLO * time)}
    for source in ("v(e1)", "v(e3)"):
        if moved:
            on = (time < T_SW) if source == "v(e1)" else (time >= T_SW)
            columns[source] = np.where(on, tone(time, source_a, freq), 0.0)
        else:
            columns[source] = tone(time, np.where(time < T_SW, source_a, source_b), freq) if source == driven else 0 * time
    for vector in ("v(p1)", "v(p2)", "v(p3)"):
        terms = ports.get(vector, (0, 0))
        if moved:
            first, second = terms
            columns[vector] = np.where(time < T_SW, settle * tone(time, first * source_a, freq), tone(time, second * source_a, freq))
        else:
            columns[vector] = port(time, source_a, source_b, *terms, freq, settle)
    write(name, time, columns)


def p1db_case(name, compression_db):
    """Steps from -10 dBm by 2 dB, 20 ns each from 20 ns, with the given compression at each step."""
    step = 50e-12
    time = np.arange(0, 20e-9 + 20e-9 * len(compression_db) + step / 2, step)
    index = np.clip(np.floor((time - 20e-9) / 20e-9), 0, len(compression_db) - 1).astype(int)
    index[time < 20e-9] = 0
    level_dbm = -10 + 2 * index
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    gain = 0.6 * 10 ** (np.array(compression_db)[index] / 20)
    write(name, time, {"v(en)": ramp(time, 5e-9), "v(step)": index.astype(float),
                       "v(e1)": tone(time, emf, FLO), "v(p3)": tone(time, 0.5 * gain * emf * np.exp(0.3j), FLO)})


def trapezoid(time, rise, fall, period, edge):
    """A periodic pulse whose 50 % points are at rise and fall, with straight edges of 0 to 100 % in edge."""
    phase = np.mod(time, period)
    pulses = [np.clip((phase + shift - rise) / edge + 0.5, 0, 1) - np.clip((phase + shift - fall) / edge + 0.5, 0, 1)
              for shift in (-period, 0, period)]
    return VDD * np.clip(np.sum(pulses, axis=0), 0, 1)


def drv_case(name, gap, edge, late):
    """Gates of 25 % less the gap at 50 %, bank B one quarter ahead; gate_b3 is late by late."""
    step = 10e-12
    period = 1 / FLO
    time = np.arange(0, 25e-9 + step / 2, step)
    columns = {"v(en)": ramp(time, 2e-9), "v(vdd)": np.full_like(time, VDD)}
    for bank, shift in (("a", 0), ("b", -1)):
        for k in range(4):
            quarter = ((k + shift) % 4) * period / 4
            delay = late if (bank, k) == ("b", 2) else 0.0
            rise = quarter + gap / 2 + delay
            fall = quarter + period / 4 - gap / 2 + delay
            columns[f"gate_{bank}{k + 1}"] = trapezoid(time, rise, fall, period, edge / 0.8)
    write(name, time, columns)


def idle_case(name):
    """Power-up with EN low, a run, the clock stopped at 250 ns, EN low at 270 ns, then a static clock."""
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
    write(name, time, {"v(en)": enable, "v(vdd)": vdd, "v(ckon)": ramp(time, 100e-9, high=1.0) - ramp(time, 250e-9, high=1.0), "ck": clock, **gates})


if __name__ == "__main__":
    # Known terms as V/E: S = 2 V/E, so 0.35 is an S of 0.7
    tone_case("tx_ratio1.dat", "v(e1)", {"v(p3)": (0.35 * np.exp(0.4j), 0.025 * np.exp(-1.1j)),
                                          "v(p2)": (0.10 * np.exp(2.0j), 0.025 * np.exp(0.5j)),
                                          "v(p1)": (0.55, 0.01 * np.exp(1.0j))}, 1.0)
    tone_case("ant_ratio1.dat", "v(e3)", {"v(p2)": (0.30 * np.exp(-0.7j), 0.05 * np.exp(0.2j)),
                                           "v(p3)": (0.60 * np.exp(0.1j), 0.02j),
                                           "v(p1)": (0.05, 0.01)}, 1.0)
    tone_case("circ_ratio08.dat", "", {"v(p3)": (0.40 * np.exp(0.3j), 0.45),
                                        "v(p2)": (0.01 * np.exp(1.0j), 0.38 * np.exp(-2.0j)),
                                        "v(p1)": (0.5, 0.05)}, 0.8, moved=True)
    p1db_case("p1db_known.dat", [0, 0, -0.1, -0.3, -0.6, -0.9, -1.3, -2.0, -3.0])
    p1db_case("p1db_flat.dat", [0, 0, 0, -0.1, -0.2, -0.3, -0.4, -0.5, -0.6])
    p1db_case("p1db_first.dat", [0, -1.2, -2.0, -3.0, -4.0, -5.0, -6.0, -7.0, -8.0])
    drv_case("drv_known.dat", gap=40e-12, edge=60e-12, late=10e-12)
    idle_case("idle_known.dat")
