# ---------------------------------------------------------------------------
# clockstop.py: figures of the clock-stop testbench ckstop
# ---------------------------------------------------------------------------
"""The ckstop deck holds EN high with a tone on P1, stops the clock where ckon falls and brings it
back where ckon rises again. The guard must open every switch while the clock is stopped, and the
returning clock must restart circulation through the synchroniser as EN does.
"""

from dataclasses import dataclass

import numpy as np

from . import ports, tones
from .gates import GATES, IDLE_MAX_V
from .phasor import common_period, phasor, window
from .records import RecordError, crossings, first_edge

GATES_AFTER_S = 50e-9       # gates are read from this long after the last clock edge
ISOLATION_AFTER_S = 60e-9   # isolation window opens this long after the last clock edge


@dataclass
class Restart:
    """The timeline that tones.wakeup_ns reads, with the first returning clock edge as its start."""
    period: float
    freq: float
    enable: float
    a: tuple


def clock_edges(record, start, stop):
    vdd = float(record["v(en)"].max())
    times = np.concatenate([crossings(record.time, record["ck"], 0.5 * vdd, rising) for rising in (True, False)])
    return np.sort(times[(times > start) & (times < stop)])


def ckstop(record, flo, ratio):
    vdd = float(record["v(en)"].max())
    enable = first_edge(record, "v(en)", 0.5 * vdd)
    stopped = first_edge(record, "v(ckon)", 0.5, rising=False, after=enable)
    back = first_edge(record, "v(ckon)", 0.5, after=stopped)
    end = record.time[-1]

    # Last edge before the clock returns, and the first after
    running = clock_edges(record, enable, back)
    if not len(running):
        raise RecordError(f"{record.path}: no clock edge between EN rising and the clock's return")
    last = running[-1]
    returning = clock_edges(record, back, end)
    if not len(returning):
        raise RecordError(f"{record.path}: no clock edge after the clock returns")
    first = returning[0]
    if first - last < GATES_AFTER_S + 10e-9:
        raise RecordError(f"{record.path}: the clock stops for {(first - last) * 1e9:.1f} ns, too short to read the gates")

    # Gates while stopped
    gates = np.max([record[name] for name in GATES], axis=0)
    stopped_span = (record.time >= last + GATES_AFTER_S) & (record.time < first)
    high = record.time[(record.time > last) & (record.time < first) & (gates >= IDLE_MAX_V)]
    opened = (high[-1] if len(high) else last) - last

    # Isolation while stopped, over whole common periods up to the return
    period = common_period(flo, ratio)
    freq = ratio * flo
    try:
        start, stop = window(first, first - last - ISOLATION_AFTER_S, period)
    except RecordError as error:
        raise RecordError(f"{record.path}: {error}") from None
    leak = phasor(record, "v(p2)", freq, start, stop) / phasor(record, "v(e1)", freq, start, stop)

    # Wake-up from the first returning edge, read as tx reads it from EN
    try:
        steady = window(end, end - first - tones.SETTLE_S, period)
    except RecordError as error:
        raise RecordError(f"{record.path}: {error}") from None
    restart = tones.wakeup_ns(record, Restart(period, freq, first, steady))

    return {
        "gates_max_v": float(gates[stopped_span].max()),
        "gates_off_ns": float(opened) * 1e9,
        "iso12_stop_db": ports.isolation_db(leak, 0),
        "stop_ns": float(first - last) * 1e9,
        "restart_ns": restart,
    }
