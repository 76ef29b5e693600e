# ---------------------------------------------------------------------------
# compression.py: input 1 dB compression from a stepped tone
# ---------------------------------------------------------------------------
"""The p1db deck steps the P1 tone, and v(step) holds the step's index."""

import numpy as np

from .phasor import common_period, phasor, window
from .records import RecordError, first_edge

SOURCE_OHM = 50.0
COMPRESSION_DB = 1.0
LINEAR_TOL_DB = 0.1     # first two steps must agree this closely


def steps(record):
    """(start, end) of each step after EN rises, from the index held in v(step)."""
    enable = first_edge(record, "v(en)", 0.5 * record["v(en)"].max())
    index = np.round(record["v(step)"]).astype(int)
    spans, count = [], index.max() + 1
    for step in range(count):
        where = np.nonzero((index == step) & (record.time > enable))[0]
        if not len(where):
            raise RecordError(f"{record.path}: step {step} lies before EN rises or is missing")
        spans.append((record.time[where[0]], record.time[where[-1]]))
    return spans


def p1db_dbm(record, flo, ratio):
    period = common_period(flo, ratio)
    levels, gains = [], []
    for start, end in steps(record):
        span = window(end, 0.5 * (end - start), period)
        source = phasor(record, "v(e1)", ratio * flo, *span)
        port = phasor(record, "v(p3)", ratio * flo, *span)
        levels.append(10 * np.log10(abs(source) ** 2 / (8 * SOURCE_OHM) / 1e-3))
        gains.append(20 * np.log10(2 * abs(port) / abs(source)))
    if len(levels) < 3:
        raise RecordError(f"{record.path}: {len(levels)} steps are too few for a compression point")
    if np.any(np.diff(levels) <= 0):
        raise RecordError(f"{record.path}: the steps do not rise in power")

    # Linear reference
    # Third-order compression in dB grows with input power, so the small-signal gain is taken from
    # the first two steps extrapolated to zero power. Their agreement shows that both are nearly linear.
    step_db = gains[1] - gains[0]
    if abs(step_db) > LINEAR_TOL_DB:
        raise RecordError(f"{record.path}: the gain moves {step_db:+.3f} dB between the first two steps, so the sweep does not start linear")
    first_mw, second_mw = 10 ** (levels[0] / 10), 10 ** (levels[1] / 10)
    linear = gains[0] - step_db * first_mw / (second_mw - first_mw)

    compression = np.array(gains) - linear
    below = np.nonzero(compression <= -COMPRESSION_DB)[0]
    if not len(below):
        raise RecordError(f"{record.path}: the sweep ends at {levels[-1]:.1f} dBm without 1 dB of compression")
    last, first = below[0], below[0] - 1
    fraction = (-COMPRESSION_DB - compression[first]) / (compression[last] - compression[first])
    return {"p1db_dbm": levels[first] + fraction * (levels[last] - levels[first]), "gain13_db": linear}
