# ---------------------------------------------------------------------------
# gates.py: switch-gate timing and idle figures
# ---------------------------------------------------------------------------
"""The drv and idle decks write the eight switch gates as gate_a1 to gate_b4."""

import numpy as np

from .phasor import window
from .records import RecordError, crossings, first_edge

BANKS = {bank: [f"gate_{bank}{k}" for k in range(1, 5)] for bank in "ab"}
GATES = BANKS["a"] + BANKS["b"]
OVERLAP_V = 0.55        # adjacent gates never both above this
IDLE_MAX_V = 0.1
STEADY_S = 20e-9        # steady window of the drv bench
SETTLE_S = 20e-9        # after EN falls or the clock stops, before idle windows open


def _edges(record, name, level, start, stop, rising):
    times = crossings(record.time, record[name], level, rising)
    return times[(times >= start) & (times < stop)]


def _transitions(record, name, low, high, start, stop):
    """10 to 90 % times of every whole edge in the window."""
    widths = []
    for rising in (True, False):
        first, second = (low, high) if rising else (high, low)
        for begin in _edges(record, name, first, start, stop, rising):
            ends = _edges(record, name, second, begin, stop, rising)
            if len(ends):
                widths.append(ends[0] - begin)
    return widths


def _pairs(record, bank, level, start, stop, period):
    """Time from each gate's fall to the nearest rise of another gate of its bank.

    The nearest rise comes before the fall where the two overlap. A fall whose partner lies
    outside the window is passed over.
    """
    rises = {name: _edges(record, name, level, start - period / 8, stop + period / 8, True) for name in BANKS[bank]}
    spans = []
    for name in BANKS[bank]:
        others = np.concatenate([times for other, times in rises.items() if other != name])
        for fall in _edges(record, name, level, start, stop, False):
            near = others[np.abs(others - fall) < period / 8]
            if len(near):
                spans.append(near[np.argmin(np.abs(near - fall))] - fall)
    return spans


def drv(record, flo):
    vdd = float(np.mean(record["v(vdd)"][-100:]))
    end = record.time[-1]
    start, stop = window(end, STEADY_S, 1 / flo)
    if start < first_edge(record, "v(en)", 0.5 * vdd):
        raise RecordError(f"{record.path}: the steady window starts before EN rises")

    gaps, clearances, widths = [], [], []
    for bank in BANKS:
        gaps += _pairs(record, bank, 0.5 * vdd, start, stop, 1 / flo)
        clearances += _pairs(record, bank, OVERLAP_V, start, stop, 1 / flo)
    for name in GATES:
        widths += _transitions(record, name, 0.1 * vdd, 0.9 * vdd, start, stop)
    periods = round((stop - start) * flo)
    if len(gaps) < 8 * (periods - 1) or len(widths) < 16 * (periods - 1):
        raise RecordError(f"{record.path}: {len(gaps)} gaps and {len(widths)} edges in {periods} periods: a gate does not switch")

    # Skew: each gate's rise against its own quarter of the period
    rises = []
    for bank, shift in (("a", 0), ("b", -1)):
        for k, name in enumerate(BANKS[bank]):
            times = _edges(record, name, 0.5 * vdd, start, stop, True)
            rises += list(np.mod(times - ((k + shift) % 4) / (4 * flo) - start, 1 / flo))
    rises = np.array(rises)
    rises = np.mod(rises - rises.min() + 0.5 / flo, 1 / flo)
    return {
        "gap_ps": max(gaps) * 1e12,
        "clear_ps": min(clearances) * 1e12,
        "edge_ps": max(widths) * 1e12,
        "skew_ps": float(np.ptp(rises)) * 1e12,
    }


def idle(record):
    """Gates at power-up with EN low, after EN falls with the clock stopped, and CK edges with a static clock."""
    vdd = float(record["v(vdd)"].max())
    powered = first_edge(record, "v(vdd)", 0.9 * vdd)
    enable = first_edge(record, "v(en)", 0.5 * vdd, after=powered)
    disable = first_edge(record, "v(en)", 0.5 * vdd, rising=False, after=enable)
    stopped = first_edge(record, "v(ckon)", 0.5, rising=False, after=enable)
    end = record.time[-1]
    if stopped > disable:
        raise RecordError(f"{record.path}: the clock stops after EN falls, so the stopped-clock case is not run")
    if end - disable < 2 * SETTLE_S:
        raise RecordError(f"{record.path}: the record ends too soon after EN falls")

    gates = np.max([record[name] for name in GATES], axis=0)
    power_up = (record.time > powered + SETTLE_S) & (record.time < enable)
    after_run = record.time > disable + SETTLE_S
    if not power_up.any():
        raise RecordError(f"{record.path}: no time between power-up and EN")
    high = record.time[(record.time > disable) & (gates >= IDLE_MAX_V)]
    settle = high[-1] - disable if len(high) else 0.0

    static = record.time > stopped + SETTLE_S
    edges = len(crossings(record.time[static], record["ck"][static], 0.5 * vdd, True))
    edges += len(crossings(record.time[static], record["ck"][static], 0.5 * vdd, False))
    return {
        "gates_max_v": float(max(gates[power_up].max(), gates[after_run].max())),
        "gates_up_v": float(gates[power_up].max()),
        "gates_off_v": float(gates[after_run].max()),
        "gates_off_ns": float(settle) * 1e9,
        "rx_edges": edges,
        "static_ns": float(end - stopped) * 1e9,
    }
