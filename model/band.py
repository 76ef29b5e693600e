# ---------------------------------------------------------------------------
# band.py: isolation band and tuning-code table
# ---------------------------------------------------------------------------

from fractions import Fraction

import numpy as np

from meas.phasor import DENOMINATOR, common_period

from . import htm
from .network import code_figures, number, terms
from .params import check

ISOLATION_DB = 20.0
SCAN = (0.25, 1.5, 0.02)        # f_RF / f_LO from, to, step
EDGE_TOLERANCE = 1e-4           # edge bracket, relative to f_RF

TABLE_RF_HZ = np.arange(85e6, 250e6 + 1, 5e6)
FLO_RANGE_HZ = (85e6, 300e6)
RATIO_RANGE = (0.6, 0.95)
RATIO_SPACING = 0.02            # least gap between candidate ratios
COMMON_PERIOD_MAX_S = 80e-9     # longest common period that circ and ant read
SEARCH_CUT_HZ = 10e9            # truncation used to rank candidates
FINALISTS = 2
CODES = tuple(range(8))


# ---------------------------------------------------------------------------
# Isolation band
# ---------------------------------------------------------------------------

def isolation_db(params, flo, f_rf, code, K=None):
    direct, image = terms(params, flo, f_rf, (code,), K, sources=("p1",))
    return -20 * np.log10(2 * abs(direct[0, 1, 0]) + 2 * abs(image[0, 1, 0]))


def edge(params, flo, code, inside, outside):
    """Bisect between an f_RF that isolates and one that does not."""
    while abs(outside - inside) > EDGE_TOLERANCE * inside:
        middle = 0.5 * (inside + outside)
        if isolation_db(params, flo, middle, code) >= ISOLATION_DB:
            inside = middle
        else:
            outside = middle
    return inside


def iso20_band(params, flo, code=0):
    """(f_low, f_high) of the widest run of f_RF with iso12 of 20 dB or more, or None. Checked parameters."""
    # The scan only brackets the edges, at the first harmonic count, and the edges are bisected
    # on settled figures. A scanned point within the count's error (0.02 dB) of 20 dB can move
    # an edge's bracket by one step.
    start, stop, step = SCAN
    ratios = np.arange(start, stop + step / 2, step)
    K = htm.harmonics(flo)
    passing = [isolation_db(params, flo, ratio * flo, code, K) >= ISOLATION_DB for ratio in ratios]

    widest, best = None, 0.0
    index = 0
    while index < len(ratios):
        if not passing[index]:
            index += 1
            continue
        first = index
        while index + 1 < len(ratios) and passing[index + 1]:
            index += 1
        if first == 0 or index == len(ratios) - 1:
            raise ArithmeticError(f"iso12 is {ISOLATION_DB:g} dB or more at an end of the scan "
                                  f"({start:g} to {stop:g} f_LO), so the band has no edge there")
        low = edge(params, flo, code, ratios[first] * flo, ratios[first - 1] * flo)
        high = edge(params, flo, code, ratios[index] * flo, ratios[index + 1] * flo)
        if 200 * (high - low) / (high + low) > best:
            widest, best = (low, high), 200 * (high - low) / (high + low)
        index += 1
    return widest


def iso20_band_pct(params, flo=2e8, code=0):
    """Widest contiguous band of f_RF with iso12 of 20 dB or more, in % of its centre frequency.

    The band is (f_high - f_low) / ((f_high + f_low) / 2) * 100, with f_low and f_high the edges
    where iso12 crosses 20 dB, each bisected to 0.01 % of f_RF. f_RF is first scanned from
    0.25 to 1.5 f_LO in steps of 0.02 f_LO, so a run narrower than one step can be missed. It is
    0 when no scanned point isolates by 20 dB, and a band that reaches either end of the scan fails.
    """
    params = check(params)
    widest = iso20_band(params, number(flo, "flo"), code)
    if widest is None:
        return 0.0
    low, high = widest
    return 200 * (high - low) / (high + low)


# ---------------------------------------------------------------------------
# Tuning-code table
# ---------------------------------------------------------------------------

def candidates(f_rf):
    """(ratio, f_LO) pairs to try at one f_RF, simplest fraction first within each RATIO_SPACING."""
    fractions = sorted({Fraction(p, q) for q in range(1, DENOMINATOR + 1) for p in range(1, q)
                        if RATIO_RANGE[0] <= p / q <= RATIO_RANGE[1]}, key=lambda value: (value.denominator, value))
    chosen = []
    for fraction in fractions:
        flo = f_rf / float(fraction)
        if not FLO_RANGE_HZ[0] <= flo <= FLO_RANGE_HZ[1] or common_period(flo, float(fraction)) > COMMON_PERIOD_MAX_S:
            continue
        if all(abs(float(fraction) - float(other)) >= RATIO_SPACING for other, _ in chosen):
            chosen.append((fraction, flo))
    return sorted(chosen)


def code_table(params, f_rf_hz=TABLE_RF_HZ, codes=CODES):
    """For each f_RF, the f_LO, ratio and code with the best circulation margin, and its figures.

    f_LO runs from 85 to 300 MHz, the code from 0 to 7, and the ratio f_RF / f_LO from 0.6 to 0.95
    over fractions whose common period is 80 ns or less, so that circ and ant can read the row on
    the transistors. Candidate ratios are kept at least 0.02 apart, the simplest fraction first.

    The search runs on the model truncated at 10 GHz: every candidate ratio at code 0, then every
    code at the best ratios. The best pairs are computed again at full truncation, which picks the
    row and gives its figures. A code that helps only at a ratio that ranks low at code 0 can
    therefore be missed.
    """
    params = check(params)
    rows = []
    for f_rf in f_rf_hz:
        f_rf = number(float(f_rf), "f_rf")
        pairs = candidates(f_rf)
        if not pairs:
            raise ArithmeticError(f"no f_LO from {FLO_RANGE_HZ[0] / 1e6:g} to {FLO_RANGE_HZ[1] / 1e6:g} MHz "
                                  f"reaches f_RF {f_rf / 1e6:g} MHz at a usable ratio")

        # Ratios at code 0, then codes at the best ratios
        ratios = sorted(pairs, key=lambda pair: search(params, pair, f_rf, (0,))[0][0], reverse=True)[:FINALISTS]
        ranked = [entry for pair in ratios for entry in search(params, pair, f_rf, codes)]
        best = sorted(ranked, key=lambda entry: entry[0], reverse=True)[:FINALISTS]

        # Full truncation
        finals = []
        for _, (fraction, flo), code in best:
            figures = code_figures(params, flo, f_rf, (code,))[0]
            finals.append((figures["margin_db"], fraction, flo, code, figures))
        margin, fraction, flo, code, figures = max(finals, key=lambda entry: entry[0])
        rows.append({"f_rf_hz": f_rf, "flo_hz": flo, "ratio": float(fraction),
                     "fraction": f"{fraction.numerator}/{fraction.denominator}", "code": code,
                     **{name: float(value) for name, value in figures.items()}})
    return rows


def search(params, pair, f_rf, codes):
    """(margin, pair, code) for each code at the search truncation."""
    fraction, flo = pair
    found = code_figures(params, flo, f_rf, codes, K=htm.harmonics(flo, SEARCH_CUT_HZ))
    return [(figures["margin_db"], pair, code) for code, figures in zip(codes, found)]
