# ---------------------------------------------------------------------------
# records.py: reading and checking the decks' data records
# ---------------------------------------------------------------------------
"""Records written by ngspice's wrdata with wr_singlescale and wr_vecnames.

A deck that writes v(tstop), a source held at its own stop time, lets the reader tell a whole
record from one cut at a line boundary.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

STOP = "v(tstop)"


class RecordError(Exception):
    """A record that is missing, cut short or garbled, or holds no answer."""


@dataclass
class Record:
    path: Path
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise RecordError(f"{self.path}: no vector {name}") from None

    @property
    def step(self):
        return self.time[1] - self.time[0]


def read(path, names):
    """The record at path, which must hold every vector in names on one even time step."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise RecordError(f"{path}: the last line has no newline, so the record was cut short")
    lines = text.splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: too short to be a record")

    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "time":
        raise RecordError(f"{path}: the first line names no time column")
    wanted = [name.lower() for name in names]
    if missing := [name for name in wanted if name not in header]:
        raise RecordError(f"{path}: no vector {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise RecordError(f"{path}:{number}: {len(words)} values where {len(header)} are named")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: a value is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")

    # Even step required, because every window is resampled from it
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise RecordError(f"{path}: time does not rise")
    if np.ptp(steps) > 1e-3 * steps.mean():
        raise RecordError(f"{path}: the time step is not even (linearize the vectors)")

    # Stop time from the deck
    if STOP in wanted:
        stop = data[:, header.index(STOP)]
        if stop[0] <= 0 or np.ptp(stop) > 1e-6 * stop[0]:
            raise RecordError(f"{path}: {STOP} does not hold one positive stop time")
        if time[-1] < stop[0] - 0.5 * steps.mean():
            raise RecordError(f"{path}: the record ends at {time[-1] * 1e9:g} ns, short of the deck's stop time of {stop[0] * 1e9:g} ns")
    return Record(path, time, {name: data[:, header.index(name)] for name in wanted})


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, interpolated between samples."""
    above = values > level
    turns = np.nonzero(above[1:] != above[:-1])[0]
    turns = turns[above[turns + 1] == rising]
    fraction = (level - values[turns]) / (values[turns + 1] - values[turns])
    return time[turns] + fraction * (time[turns + 1] - time[turns])


def first_edge(record, name, level, rising=True, after=None):
    """The first crossing of a control vector, which the measure needs."""
    times = crossings(record.time, record[name], level, rising)
    if after is not None:
        times = times[times > after]
    if not len(times):
        raise RecordError(f"{record.path}: {name} never {'rises' if rising else 'falls'} through {level:g}")
    return times[0]
