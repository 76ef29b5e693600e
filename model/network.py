# ---------------------------------------------------------------------------
# network.py: S-parameters and circulation figures
# ---------------------------------------------------------------------------
"""S-parameters of the three ports, read the way meas reads the transistors.

A real tone E at f_RF drives harmonic 0, and its conjugate half at -f_RF reaches +f_RF through
harmonic -2 f_RF / f_LO whenever that is whole. With v_n the response at harmonic n to a unit
EMF, a port voltage is V = a E + b conj(E) with a = v_0 and b = conj(v_(-2 f_RF / f_LO)).
S_ij = 2 a_ij - delta_ij is the direct term and 2 b_ij the image term.

Unless a truncation is given, the harmonic count K is doubled until no figure (S31, S23, S33 and
S21 in dB, each with its image term as meas reads it) moves by more than SETTLED_DB. Gate edges of
some tens of ps settle within a doubling or two. Sharp edges put steps on the port voltages, so
the error falls only as 1/K, and each doubling is then also extrapolated over the last three
counts (Richardson, error terms in 1/K and 1/K^2 removed), which settles where the plain count
cannot. A figure that settles neither way by the last doubling is refused.
"""

import math

import numpy as np

from meas import ports as meas_ports
from meas import tones

from . import htm
from .params import ADVANCE, ParameterError, check

SETTLED_DB = 0.01       # largest move of a figure between two truncations
DOUBLINGS = 3           # doublings of the harmonic count before a figure is refused
# Port, source and the sign of the image term, as meas reads them: S31, S23, S33, S21
FIGURES = [("p3", "p1", -1), ("p2", "p3", -1), ("p3", "p3", 1), ("p2", "p1", 1)]


def number(value, name, low=0.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= low:
        raise ParameterError(f"{name} is {value!r}, and must be a finite number above {low:g}")
    return float(value)


def image_harmonic(ratio):
    """The harmonic that carries the tone's conjugate onto f_RF, or None."""
    return -round(2 * ratio) if tones.image_on_tone(ratio) else None


def truncated(params, flo, f_rf, codes, K, advance, sources):
    """Direct and image V/E terms [code, port, source] at one truncation K."""
    ratio = f_rf / flo
    harmonic = htm.system(params, flo, f_rf, K, codes, advance)
    image = image_harmonic(ratio)
    if image is not None and -image > harmonic.K:
        raise ParameterError(f"f_RF / f_LO of {ratio:g} puts the image beyond harmonic {harmonic.K}")

    voltages = htm.node_voltages(harmonic, params, sources)
    rows = [htm.NODES.index(port) for port in htm.PORTS]
    direct = voltages[:, :, rows, harmonic.K].transpose(0, 2, 1)
    if image is None:
        return direct, np.zeros_like(direct)
    return direct, np.conj(voltages[:, :, rows, harmonic.K + image]).transpose(0, 2, 1)


def levels_db(found, sources):
    """The settling figures of terms (direct, image) in dB, every code, as one array."""
    direct, image = found
    values = []
    for port, source, sign in FIGURES:
        if source not in sources:
            continue
        i, j = htm.PORTS.index(port), sources.index(source)
        values.append(np.abs(2 * direct[:, i, j] - (port == source)) + sign * 2 * np.abs(image[:, i, j]))
    return 20 * np.log10(np.maximum(values, 1e-300))


def moved_db(before, after, sources):
    return float(np.max(np.abs(levels_db(after, sources) - levels_db(before, sources))))


def extrapolated(coarse, middle, fine):
    """Richardson over K, 2K and 4K, exact for an error of a / K + b / K^2."""
    return tuple((8 * f - 6 * m + c) / 3 for c, m, f in zip(coarse, middle, fine))


def terms(params, flo, f_rf, codes=(0,), K=None, advance=ADVANCE["b"], sources=htm.PORTS):
    """Direct and image V/E terms [code, port, source] from checked parameters, at K or settled by doubling."""
    if K is not None:
        return truncated(params, flo, f_rf, codes, K, advance, sources)

    K = htm.harmonics(flo)
    found = [truncated(params, flo, f_rf, codes, K, advance, sources)]
    estimates = []
    for _ in range(DOUBLINGS):
        K *= 2
        found.append(truncated(params, flo, f_rf, codes, K, advance, sources))
        plain = moved_db(found[-2], found[-1], sources)
        if plain <= SETTLED_DB:
            return found[-1]
        if len(found) >= 3:
            estimates.append(extrapolated(*found[-3:]))
        if len(estimates) >= 2 and moved_db(estimates[-2], estimates[-1], sources) <= SETTLED_DB:
            return estimates[-1]

    ramp = params["gates"]["edge"] / htm.FULL_SCALE
    raise ParameterError(f"the figures at f_LO {flo / 1e6:g} MHz and f_RF {f_rf / 1e6:g} MHz still move by {plain:.3g} dB "
                         f"from {K // 2} to {K} harmonics: gate edges of {ramp * 1e12:.3g} ps (0 to 100 %) are too "
                         f"sharp for the model's harmonics")


def sparams(params, flo, f_rf, code=0, K=None, advance=ADVANCE["b"]):
    """(direct, image): the 3 x 3 S-parameters at f_RF and their image terms, zero off the image ratios."""
    params = check(params)
    flo, f_rf = number(flo, "flo"), number(f_rf, "f_rf")
    direct, image = terms(params, flo, f_rf, (code,), K, advance)
    return 2 * direct[0] - np.eye(3), 2 * image[0]


def circulation(direct, image, sources=htm.PORTS):
    """Figures from [port, source] terms, as meas reads them, worst tone phase where the image falls on the tone."""
    one, three = sources.index("p1"), sources.index("p3")
    try:
        figures = {
            "loss13_db": meas_ports.loss_db(direct[2, one], image[2, one]),
            "loss32_db": meas_ports.loss_db(direct[1, three], image[1, three]),
            "iso12_db": meas_ports.isolation_db(direct[1, one], image[1, one]),
            "match3_db": meas_ports.reflection_db(direct[2, three], image[2, three]),
        }
    except meas_ports.RecordError as error:
        raise ArithmeticError(str(error)) from None
    figures = {name: float(value) for name, value in figures.items()}
    figures["margin_db"] = float(tones.margin_db(figures))
    return figures


def code_figures(params, flo, f_rf, codes=(0,), K=None, advance=ADVANCE["b"]):
    """The figures of each code at one f_LO and f_RF, from checked parameters."""
    sources = ("p1", "p3")
    direct, image = terms(params, flo, f_rf, codes, K, advance, sources)
    return [circulation(code_direct, code_image, sources) for code_direct, code_image in zip(direct, image)]


def figures(params, flo, ratio, code=0, K=None, advance=ADVANCE["b"]):
    """loss13_db, loss32_db, iso12_db, match3_db and margin_db at f_RF = ratio * f_LO."""
    params = check(params)
    flo, ratio = number(flo, "flo"), number(ratio, "ratio")
    return code_figures(params, flo, ratio * flo, (code,), K, advance)[0]
