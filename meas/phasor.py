# ---------------------------------------------------------------------------
# phasor.py: single-bin DFT over whole periods
# ---------------------------------------------------------------------------
"""Phasors at one frequency, from windows that hold whole periods of every product."""

from fractions import Fraction

import numpy as np

from .records import RecordError

POINTS = 256    # samples a tone period, after resampling
DENOMINATOR = 64


def common_period(flo, ratio):
    """The shortest time that holds whole periods of the clock f_LO and the tone ratio*f_LO."""
    fraction = Fraction(ratio).limit_denominator(DENOMINATOR)
    if fraction <= 0 or abs(float(fraction) - ratio) > 1e-9 * max(1.0, ratio):
        raise RecordError(f"ratio {ratio} is no fraction with a denominator up to {DENOMINATOR}")
    return fraction.denominator / flo


def window(end, length, period):
    """The longest run of whole periods that fits in length and ends at end."""
    count = int(np.floor(length / period * (1 + 1e-9)))
    if count < 1:
        raise RecordError(f"a window of {length * 1e9:g} ns holds no whole period of {period * 1e9:g} ns")
    return end - count * period, end


def phasor(record, name, freq, start, stop):
    """Peak phasor of one vector at freq, over [start, stop), which holds whole periods of freq."""
    cycles = (stop - start) * freq
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise RecordError(f"the window of {(stop - start) * 1e9:g} ns holds {cycles:.4f} periods of {freq:g} Hz")
    if start < record.time[0] - 1e-15 or stop > record.time[-1] + 1e-15:
        raise RecordError(f"{record.path}: the window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the record")
    if (stop - start) / record.step < 8 * round(cycles):
        raise RecordError(f"{record.path}: the step is too coarse for {freq:g} Hz")

    count = POINTS * max(1, int(round(cycles)))
    times = start + (stop - start) * np.arange(count) / count
    values = np.interp(times, record.time, record[name])
    return 2.0 / count * np.sum(values * np.exp(-2j * np.pi * freq * times))


def harmonics(record, name, fundamental, start, stop, count):
    """Peak phasors of one vector at k fundamental for k = 1 to count, over [start, stop).

    The sum runs on the record's own samples, because resampling by straight lines would cut the
    upper harmonics. It is exact where the window holds whole steps, as in the decks' records.
    """
    cycles = (stop - start) * fundamental
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise RecordError(f"the window of {(stop - start) * 1e9:g} ns holds {cycles:.4f} periods of {fundamental:g} Hz")
    if start < record.time[0] - 1e-15 or stop > record.time[-1] + 1e-15:
        raise RecordError(f"{record.path}: the window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the record")
    if 1 / (count * fundamental) < 8 * record.step * (1 - 1e-9):
        raise RecordError(f"{record.path}: the step is too coarse for harmonic {count} of {fundamental:g} Hz")

    edge = 0.01 * record.step
    inside = (record.time >= start - edge) & (record.time < stop - edge)
    times, values = record.time[inside], record[name][inside]
    orders = np.arange(1, count + 1)[:, None]
    return 2.0 / len(times) * np.sum(values * np.exp(-2j * np.pi * orders * fundamental * times), axis=1)
