# ---------------------------------------------------------------------------
# txstep.py: isolation and device voltages against TX level
# ---------------------------------------------------------------------------
"""The txstep deck steps the P1 tone, and v(step) holds the step's index. Each step is read over
the last common period before the next step, where the circulator has settled.

Every core device is read as its four terminals: the eight switches, the sixteen transistors of
the last driver stages, and the three tuning-bank switches with the pfet and nfet diode that bias
each open bit. Bodies sit at VSS (0 V) for the nfets
and at VDD for the pfets. A junction is forward biased where a drain or source passes its body,
below VSS for an nfet or above VDD for a pfet.
"""

import numpy as np

from . import ports
from .compression import steps
from .phasor import common_period, phasor
from .records import STOP, RecordError

SOURCE_OHM = 50.0
GUARD_S = 0.5e-9        # window ends this long before the next step's level change
LEVEL_TOL_DB = 0.05     # tone read from the source against the level the deck sets

TERMINAL_MAX_V = 2.0    # between any two terminals of a core device
FORWARD_MAX_V = 0.3     # junction forward bias
ISOLATION_MIN_DB = 20.0
OFF_VGS_MAX_V = 0.3     # gate over the lower of drain and source, for a tuning bit held off

BANK = ("a", "b")
PATHS = (1, 2, 3, 4)
BITS = (0, 1, 2)
VECTORS = ["v(en)", "v(step)", "v(level)", "v(vdd)", "v(e1)", "v(p1)", "v(p2)", "v(p3)", "v(t0)", "v(t1)", "v(t2)",
           *[f"g{bank}{k}" for bank in BANK for k in PATHS],
           *[f"s{bank}{k}" for bank in BANK for k in PATHS],
           *[f"x{k}" for k in PATHS], *[f"n{bit}" for bit in BITS], *[f"m{bit}" for bit in BITS], STOP]


def devices():
    """(name, kind, drain, gate, source) of every core device; the body follows from the kind."""
    found = []
    for bank, port in zip(BANK, ("v(p1)", "v(p2)")):
        for k in PATHS:
            found.append((f"switch {bank.upper()}{k}", "n", port, f"s{bank}{k}", f"x{k}"))
            found.append((f"last stage {bank.upper()}{k} n", "n", f"s{bank}{k}", f"g{bank}{k}", None))
            found.append((f"last stage {bank.upper()}{k} p", "p", f"s{bank}{k}", f"g{bank}{k}", "v(vdd)"))
    for bit in BITS:
        found.append((f"bit {bit}", "n", f"n{bit}", f"v(t{bit})", None))
        found.append((f"bit {bit} bias p", "p", f"m{bit}", f"v(t{bit})", "v(vdd)"))
        found.append((f"bit {bit} bias diode", "n", f"m{bit}", f"m{bit}", f"n{bit}"))
    return found


def terminals(record, device, inside):
    """Drain, gate, source and body waveforms of one device inside a window."""
    _, kind, drain, gate, source = device
    zero = np.zeros(np.count_nonzero(inside))
    body = record["v(vdd)"][inside] if kind == "p" else zero
    source_v = zero if source is None else record[source][inside]
    return record[drain][inside], record[gate][inside], source_v, body


def stress(record, inside):
    """Worst V_GS, V_GD, V_DS, any pair of terminals and junction forward bias over every device."""
    worst = {"vgs_v": 0.0, "vgd_v": 0.0, "vds_v": 0.0, "vmax_v": 0.0, "fwd_v": -np.inf}
    where = {}
    for device in devices():
        drain, gate, source, body = terminals(record, device, inside)
        pairs = {"vgs_v": gate - source, "vgd_v": gate - drain, "vds_v": drain - source}
        nodes = (drain, gate, source, body)
        spread = np.max(np.max(nodes, axis=0) - np.min(nodes, axis=0))
        if device[1] == "p":
            forward = np.max(np.maximum(drain, source) - body)
        else:
            forward = np.max(body - np.minimum(drain, source))
        for name, difference in pairs.items():
            worst[name] = max(worst[name], float(np.max(np.abs(difference))))
        if spread > worst["vmax_v"]:
            worst["vmax_v"], where["vmax"] = float(spread), device[0]
        if forward > worst["fwd_v"]:
            worst["fwd_v"], where["fwd"] = float(forward), device[0]
    return worst, where


def off_bit_vgs(record, inside):
    """Highest gate over the lower of drain and source among the tuning bits held off, or None."""
    values = []
    for bit in BITS:
        gate = record[f"v(t{bit})"][inside]
        if np.max(gate) < 0.5 * np.min(record["v(vdd)"][inside]):
            node = record[f"n{bit}"][inside]
            values.append(float(np.max(gate - np.minimum(node, 0.0))))
    return max(values) if values else None


def txstep(record, flo, ratio):
    period = common_period(flo, ratio)
    freq = ratio * flo
    figures, passed, levels = {}, [], []
    for number, (start, end) in enumerate(steps(record)):
        stop = end - GUARD_S
        begin = stop - period
        if begin < start:
            raise RecordError(f"{record.path}: step {number} holds no whole common period")
        inside = (record.time >= begin) & (record.time < stop)
        # Level as the deck sets it, checked against the tone read from the source
        source = phasor(record, "v(e1)", freq, begin, stop)
        level = float(np.mean(record["v(level)"][inside]))
        read_dbm = 10 * np.log10(abs(source) ** 2 / (8 * SOURCE_OHM) / 1e-3)
        if abs(read_dbm - level) > LEVEL_TOL_DB:
            raise RecordError(f"{record.path}: step {number} reads {read_dbm:.3f} dBm at the source against {level:.3f} dBm set")
        isolation = ports.isolation_db(phasor(record, "v(p2)", freq, begin, stop) / source, 0)
        loss = ports.loss_db(phasor(record, "v(p3)", freq, begin, stop) / source, 0)
        worst, _ = stress(record, inside)
        off = off_bit_vgs(record, inside)

        tag = f"s{number:02d}"
        figures[f"{tag}_level_dbm"] = level
        figures[f"{tag}_iso12_db"] = isolation
        figures[f"{tag}_loss13_db"] = loss
        for name, value in worst.items():
            figures[f"{tag}_{name}"] = value
        if off is not None:
            figures[f"{tag}_offbit_vgs_v"] = off
        levels.append(level)
        passed.append(worst["vmax_v"] <= TERMINAL_MAX_V and worst["fwd_v"] <= FORWARD_MAX_V
                      and isolation >= ISOLATION_MIN_DB and (off is None or off < OFF_VGS_MAX_V))

    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise RecordError(f"{record.path}: the steps do not rise in power")

    # Rated level
    # The highest step below which every step meets every limit. With none met, the level printed is
    # one step below the sweep, so that no row can pass on it.
    count = len(passed) if all(passed) else passed.index(False)
    figures["rated_steps"] = count
    figures["rated_dbm"] = levels[count - 1] if count else levels[0] - (levels[1] - levels[0])
    return figures
