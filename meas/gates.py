# ---------------------------------------------------------------------------
# gates.py: switch-gate timing and idle figures
# ---------------------------------------------------------------------------
"""The drv and idle decks write the eight switch gates as gate_a1 to gate_b4.

PHk is high in quarter k of the f_LO period. Bank A switch k takes PHk and bank B switch k takes
PH(k-1), so bank B runs one quarter ahead of bank A. Within a bank, gate k hands over to gate k+1
(gate 4 to gate 1).
"""

import numpy as np

from .phasor import window
from .records import RecordError, crossings, first_edge

BANKS = {bank: [f"gate_{bank}{k}" for k in range(1, 5)] for bank in "ab"}
GATES = BANKS["a"] + BANKS["b"]
QUARTERS = {"a": 0, "b": -1}    # quarter of gate 1 in each bank
OVERLAP_V = 0.55        # adjacent gates never both above this
IDLE_MAX_V = 0.1
STEADY_S = 20e-9        # steady window of the drv bench
SETTLE_S = 20e-9        # after EN falls or the clock stops, before idle windows open
ENS_DELAY_S = 5e-9      # ENS is read from this long after EN falls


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


def _handovers(record, bank, level, start, stop, period):
    """Time from each gate's fall to the next gate's rise, for falls in the window.

    The next gate's rise is the one nearest the fall, within half a period either side, so that a
    gate on the wrong phase shows as a wide gap or an overlap. Negative times are overlaps.
    """
    names = BANKS[bank]
    rises = {name: crossings(record.time, record[name], level, True) for name in names}
    falls = {name: crossings(record.time, record[name], level, False) for name in names}
    count = round((stop - start) / period)
    for name in names:
        found = [np.count_nonzero((times >= start) & (times < stop)) for times in (rises[name], falls[name])]
        if found != [count, count]:
            raise RecordError(f"{record.path}: {name} has {found[0]} rises and {found[1]} falls through {level:g} V in {count} periods")

    spans = []
    for k, name in enumerate(names):
        following = names[(k + 1) % 4]
        for fall in falls[name][(falls[name] >= start) & (falls[name] < stop)]:
            near = rises[following][(rises[following] > fall - period / 2) & (rises[following] <= fall + period / 2)]
            if len(near) != 1:
                raise RecordError(f"{record.path}: {following} rises {len(near)} times within half a period of {name} falling at {fall * 1e9:.3f} ns")
            spans.append(near[0] - fall)
    return spans


def _offsets(record, level, start, stop, period):
    """Each gate's rises against its own quarter, as offsets from the mean of all eight gates.

    Bank B must lead bank A by one quarter, within an eighth of a period, because no handover
    figure shows a whole bank on the wrong phases.
    """
    offsets = {}
    for bank, shift in QUARTERS.items():
        for k, name in enumerate(BANKS[bank]):
            rises = _edges(record, name, level, start, stop, True)
            offsets[name] = np.mod(rises - start - ((k + shift) % 4) * period / 4, period)
    angles = 2 * np.pi * np.concatenate(list(offsets.values())) / period
    mean_offset = np.angle(np.mean(np.exp(1j * angles))) * period / (2 * np.pi)
    offsets = {name: np.mod(times - mean_offset + period / 2, period) - period / 2 for name, times in offsets.items()}

    lead = np.mean(np.concatenate([offsets[name] for name in BANKS["b"]])) - np.mean(np.concatenate([offsets[name] for name in BANKS["a"]]))
    if abs(lead) > period / 8:
        raise RecordError(f"{record.path}: bank B is {lead * 1e12:.0f} ps away from one quarter ahead of bank A")
    return np.concatenate(list(offsets.values()))


def drv(record, flo):
    period = 1 / flo
    vdd = float(np.mean(record["v(vdd)"][-100:]))
    end = record.time[-1]

    # The window closes at least half a period before the end, so the next gate's rise is still in
    # the record. Its ends sit midway through a quarter, an eighth of a period from gate_a1's rises,
    # because every gate edge lies near a quarter's start and an end on one would cut its pulse.
    latest = end - period / 2
    rises = crossings(record.time, record["gate_a1"], 0.5 * vdd, True)
    rises = rises[rises + period / 8 <= latest]
    if not len(rises):
        raise RecordError(f"{record.path}: gate_a1 does not rise in the record")
    middle = rises[-1] + period / 8
    start, stop = window(middle + np.floor((latest - middle) / (period / 4)) * period / 4, STEADY_S, period)
    if start < first_edge(record, "v(en)", 0.5 * vdd):
        raise RecordError(f"{record.path}: the steady window starts before EN rises")

    gaps, clearances, widths = [], [], []
    for bank in BANKS:
        gaps += _handovers(record, bank, 0.5 * vdd, start, stop, period)
        clearances += _handovers(record, bank, OVERLAP_V, start, stop, period)
    for name in GATES:
        widths += _transitions(record, name, 0.1 * vdd, 0.9 * vdd, start, stop)
    periods = round((stop - start) * flo)
    if len(widths) < 16 * (periods - 1):
        raise RecordError(f"{record.path}: {len(widths)} whole edges in {periods} periods: a gate does not switch fully")
    offsets = _offsets(record, 0.5 * vdd, start, stop, period)

    # Overshoot above VDD and below VSS, from EN on
    running = record.time >= first_edge(record, "v(en)", 0.5 * vdd)
    highest = max(float(record[name][running].max()) for name in GATES)
    lowest = min(float(record[name][running].min()) for name in GATES)
    return {
        "overshoot_mv": max(highest - vdd, -lowest, 0.0) * 1e3 + 0.0,
        "gap_ps": max(gaps) * 1e12,
        "clear_ps": min(clearances) * 1e12,
        "edge_ps": max(widths) * 1e12,
        "skew_ps": float(np.ptp(offsets)) * 1e12,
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
    cleared = record.time >= disable + ENS_DELAY_S
    return {
        "gates_max_v": float(max(gates[power_up].max(), gates[after_run].max())),
        "gates_up_v": float(gates[power_up].max()),
        "gates_off_v": float(gates[after_run].max()),
        "gates_off_ns": float(settle) * 1e9,
        "rx_edges": edges,
        "static_ns": float(end - stopped) * 1e9,
        "ens_max_v": float(record["ens"][cleared].max()),
    }
