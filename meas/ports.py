# ---------------------------------------------------------------------------
# ports.py: S-parameters, image split and worst cases
# ---------------------------------------------------------------------------
"""Port figures from phasors. Every source is an EMF E behind 50 ohm, so S_ij = 2 V_i / E_j.

At f_RF = f_LO the image at -f_LO folds onto f_LO through the second clock harmonic, so a port
voltage is V = a E + b conj(E). Two windows with the tone at two phases give the direct term a
and the image term b, and a figure takes the worst tone phase.
"""

import numpy as np

from .records import RecordError


def split(sources, responses):
    """(a, b) of V = a E + b conj(E), from two (E, V) windows at different tone phases."""
    (e_a, e_b), (v_a, v_b) = sources, responses
    matrix = np.array([[e_a, np.conj(e_a)], [e_b, np.conj(e_b)]])
    if abs(np.linalg.det(matrix)) < 1e-3 * abs(e_a) * abs(e_b):
        raise RecordError("the two windows hold the tone at one phase, so the image cannot be split")
    direct, image = np.linalg.solve(matrix, np.array([v_a, v_b]))
    return direct, image


def direct_only(sources, responses):
    """(a, 0) where no image falls on the tone: the mean of the windows' ratios."""
    return np.mean([v / e for e, v in zip(sources, responses)]), 0j


def terms(sources, responses, image):
    return split(sources, responses) if image else direct_only(sources, responses)


def db(value):
    if value <= 0:
        raise RecordError("a magnitude of zero or less has no level in dB")
    return 20 * np.log10(value)


def loss_db(direct, image):
    """Transmission loss at the worst tone phase, from V/E terms: -20 log(|S0| - |S2|)."""
    worst = 2 * abs(direct) - 2 * abs(image)
    if worst <= 0:
        raise RecordError("the image is as large as the direct term, so the worst phase passes nothing")
    return -db(worst)


def isolation_db(direct, image):
    """Isolation at the worst tone phase: -20 log(|S0| + |S2|)."""
    return -db(2 * abs(direct) + 2 * abs(image))


def reflection_db(direct, image):
    """Match at the worst tone phase: 20 log(|2 a - 1| + |2 b|), from 2 V/E - 1."""
    return db(abs(2 * direct - 1) + abs(2 * image))
