# ---------------------------------------------------------------------------
# tones.py: figures of the tone testbenches tx, ant and circ
# ---------------------------------------------------------------------------
"""Every tone bench holds two steady windows. Window A ends just before the stimulus node sw rises,
and window B ends with the record. tx and ant turn the tone by 90 degrees at sw, so that the
image can be split where it falls on the tone. circ moves the tone from P1 to P3 at sw.

tx stops its tone when the mark off rises, and its window B ends just before that. The record runs
on with the tone off, and the clock feedthrough is read in that tail over whole f_LO periods, once
the tone left in the paths has died away. It counts every harmonic of f_LO up to 4 GHz, or up to
the highest that the record's step holds with 8 samples a period. Each harmonic is printed at each
port with the port's sum, and ft_port_dbm and ft_harm_dbm hold the worst sum and the worst harmonic.

Each window holds as many whole common periods as fit between its settling time and its end. Where
wake-up is read, window A leaves one common period free before it, so that its gain can be compared
with that of the same window moved one common period earlier.
"""

import numpy as np

from . import ports
from .phasor import common_period, harmonics, phasor, window
from .records import RecordError, first_edge

SETTLE_S = 40e-9        # after EN rises and after the stimulus change, before a window opens
GUARD_S = 1e-9          # window A ends this long before the stimulus change, B before the tone stops
STEADY_TOL_DB = 0.05    # window A against itself one common period earlier
WAKE_TOL_DB = 0.5       # wake-up ends inside this band around the steady gain
WAKE_FLOOR_DB = 10.0    # gain before EN must be this far below the steady gain
WAKE_SLIDES = 16        # window positions a common period

TAIL_SETTLE_S = 20e-9   # after the tone stops, before the feedthrough window opens
FEEDTHROUGH_TOP_HZ = 4e9
TONE_OFF_V = 1e-6       # largest EMF in the feedthrough window
PORT_OHM = 50.0
FLOOR_MW = 1e-30        # a harmonic with no power at all prints as -300 dBm

LOSS_MAX_DB = 4.5       # limits that make up the circulation margin
ISOLATION_MIN_DB = 15.0
MATCH_MAX_DB = -10.0


def image_on_tone(ratio):
    """The image -f_RF + k f_LO falls on f_RF wherever 2 f_RF / f_LO is whole."""
    return abs(2 * ratio - round(2 * ratio)) < 1e-9


class Timeline:
    def __init__(self, record, flo, ratio, wakeup=False, tail=False):
        self.record, self.freq, self.period = record, ratio * flo, common_period(flo, ratio)
        self.image = image_on_tone(ratio)
        half = 0.5 * record["v(en)"].max()
        self.enable = first_edge(record, "v(en)", half)
        self.switch = first_edge(record, "v(sw)", 0.5, after=self.enable)
        self.end = record.time[-1]
        if tail:
            self.off = first_edge(record, "off", 0.5, after=self.switch)
            self.end = self.off - GUARD_S

        # Settled spans
        span_a = self.switch - GUARD_S - self.enable - SETTLE_S - (self.period if wakeup else 0.0)
        span_b = self.end - self.switch - SETTLE_S
        try:
            self.a = window(self.switch - GUARD_S, span_a, self.period)
            self.b = window(self.end, span_b, self.period)
            if tail:
                self.tail = window(record.time[-1], record.time[-1] - self.off - TAIL_SETTLE_S, 1 / flo)
        except RecordError as error:
            raise RecordError(f"{record.path}: {error}") from None

    def phasors(self, name):
        return [phasor(self.record, name, self.freq, *span) for span in (self.a, self.b)]

    def terms(self, source, port):
        """Direct and image terms of V/E over both windows; the image is zero off the image ratios."""
        return ports.terms(self.phasors(source), self.phasors(port), self.image)


def window_gain(record, timeline, source, port, start, stop):
    """|V/E| of one port against one source over one window."""
    return abs(phasor(record, port, timeline.freq, start, stop)) / abs(phasor(record, source, timeline.freq, start, stop))


def wakeup_ns(record, timeline, source="v(e1)", port="v(p3)"):
    """Time from EN rising until the gain of one-period windows stays within 0.5 dB of steady."""
    period = timeline.period
    if timeline.enable - period < record.time[0]:
        raise RecordError(f"{record.path}: the record holds no whole common period before EN rises")
    if timeline.a[0] - period < timeline.enable:
        raise RecordError(f"{record.path}: no whole common period lies between EN and window A")

    # Steady gain, once window A has settled
    steady = window_gain(record, timeline, source, port, *timeline.a)
    earlier = window_gain(record, timeline, source, port, timeline.a[0] - period, timeline.a[1] - period)
    drift = 20 * np.log10(steady / earlier)
    if abs(drift) > STEADY_TOL_DB:
        raise RecordError(f"{record.path}: the gain in window A moves {drift:+.3f} dB from one common period earlier, so it has not settled")

    # A gain near steady before EN would leave nothing to time
    before = window_gain(record, timeline, source, port, timeline.enable - period, timeline.enable)
    if before >= steady * 10 ** (-WAKE_FLOOR_DB / 20):
        raise RecordError(f"{record.path}: the gain before EN rises is less than {WAKE_FLOOR_DB:g} dB below steady")

    ends = np.arange(timeline.enable + period / WAKE_SLIDES, timeline.a[1] + 1e-15, period / WAKE_SLIDES)
    deviation = np.array([abs(20 * np.log10(window_gain(record, timeline, source, port, end - period, end) / steady)) for end in ends])
    outside = np.nonzero(deviation > WAKE_TOL_DB)[0]
    if len(outside) and outside[-1] == len(ends) - 1:
        raise RecordError(f"{record.path}: the gain never settles within {WAKE_TOL_DB:g} dB")
    settled = ends[outside[-1] + 1] if len(outside) else ends[0]
    return (settled - timeline.enable) * 1e9


def power_mw(record, start, stop):
    inside = (record.time >= start) & (record.time < stop)
    power = float(np.mean(record["v(vdd)"][inside] * -record["i(vdd)"][inside]) * 1e3)
    if power <= 0:
        raise RecordError(f"{record.path}: the mean supply power is {power:.3g} mW, so i(vdd) has the wrong sign")
    return power


def harmonic_count(record, flo):
    """Harmonics of f_LO up to 4 GHz that the record's step resolves with 8 samples a period."""
    top = min(FEEDTHROUGH_TOP_HZ, 1 / (8 * record.step))
    count = int(np.floor(top / flo * (1 + 1e-9)))
    if count < 1:
        raise RecordError(f"{record.path}: a step of {record.step * 1e12:g} ps resolves no harmonic of {flo:g} Hz")
    return count


def feedthrough_mw(record, timeline, flo, port):
    """Power of each f_LO harmonic into the port's 50 ohm, in the tail with the tone off."""
    start, stop = timeline.tail
    inside = (record.time >= start) & (record.time <= stop)
    for source in ("v(e1)", "v(e3)"):
        if np.max(np.abs(record[source][inside])) > TONE_OFF_V:
            raise RecordError(f"{record.path}: {source} is not off in the feedthrough window")
    voltages = harmonics(record, port, flo, start, stop, harmonic_count(record, flo))
    return np.abs(voltages) ** 2 / (2 * PORT_OHM) * 1e3


def dbm(milliwatts):
    return 10 * np.log10(np.maximum(milliwatts, FLOOR_MW))


def feedthrough(record, timeline, flo):
    """Each port's sum and each harmonic at each port, in dBm, with the worst port and harmonic."""
    figures, sums, singles = {}, [], []
    for port in (1, 2, 3):
        powers = feedthrough_mw(record, timeline, flo, f"v(p{port})")
        total = float(np.sum(powers))
        if total <= 0:
            raise RecordError(f"{record.path}: v(p{port}) holds no clock feedthrough at all")
        figures[f"ft_p{port}_dbm"] = float(dbm(total))
        for order, power in enumerate(powers, start=1):
            figures[f"ft_p{port}_h{order}_dbm"] = float(dbm(power))
        sums.append(total)
        singles.append(float(powers.max()))
    figures["ft_port_dbm"] = float(dbm(max(sums)))
    figures["ft_harm_dbm"] = float(dbm(max(singles)))
    return figures


def transmission(record, timeline):
    return {
        "loss13_db": ports.loss_db(*timeline.terms("v(e1)", "v(p3)")),
        "iso12_db": ports.isolation_db(*timeline.terms("v(e1)", "v(p2)")),
        "s11_db": ports.reflection_db(*timeline.terms("v(e1)", "v(p1)")),
        "wakeup_ns": wakeup_ns(record, timeline),
        "power_mw": power_mw(record, *timeline.a),
    }


def core(record, flo, ratio):
    """tx's figures on the core alone, whose record has no tail."""
    return transmission(record, Timeline(record, flo, ratio, wakeup=True))


def tx(record, flo, ratio):
    timeline = Timeline(record, flo, ratio, wakeup=True, tail=True)
    figures = transmission(record, timeline)
    figures |= feedthrough(record, timeline, flo)
    figures["ft_harmonics"] = harmonic_count(record, flo)
    return figures


def ant(record, flo, ratio):
    timeline = Timeline(record, flo, ratio)
    return {
        "loss32_db": ports.loss_db(*timeline.terms("v(e3)", "v(p2)")),
        "match3_db": ports.reflection_db(*timeline.terms("v(e3)", "v(p3)")),
        "s13_db": -ports.isolation_db(*timeline.terms("v(e3)", "v(p1)")),
    }


def margin_db(figures):
    """The least margin of circulation to the loss, isolation and match limits."""
    return min(LOSS_MAX_DB - figures["loss13_db"], LOSS_MAX_DB - figures["loss32_db"],
               figures["iso12_db"] - ISOLATION_MIN_DB, MATCH_MAX_DB - figures["match3_db"])


def circ(record, flo, ratio):
    timeline = Timeline(record, flo, ratio)
    if timeline.image:
        raise RecordError(f"circ reads one window a port, and at ratio {ratio:g} the image falls on the tone")
    freq, a, b = timeline.freq, timeline.a, timeline.b

    def ratio_of(port, source, span):
        return phasor(record, port, freq, *span) / phasor(record, source, freq, *span)

    figures = {
        "loss13_db": ports.loss_db(ratio_of("v(p3)", "v(e1)", a), 0),
        "iso12_db": ports.isolation_db(ratio_of("v(p2)", "v(e1)", a), 0),
        "loss32_db": ports.loss_db(ratio_of("v(p2)", "v(e3)", b), 0),
        "match3_db": ports.reflection_db(ratio_of("v(p3)", "v(e3)", b), 0),
    }
    figures["margin_db"] = margin_db(figures)
    # Forward rotation 1 to 3 to 2 passes P3 to P2 and holds P3 off P1
    figures["rotation"] = 1 if abs(ratio_of("v(p2)", "v(e3)", b)) > abs(ratio_of("v(p1)", "v(e3)", b)) else -1
    return figures
