# ---------------------------------------------------------------------------
# model: harmonic transfer-matrix model of the four-path network
# ---------------------------------------------------------------------------
"""Harmonic transfer-matrix model of Tumrin's four-path network, from parameters measured on the transistors."""

from . import band, noise, params
from .network import figures, sparams
from .params import ParameterError

__all__ = ["ParameterError", "band", "figures", "noise", "params", "sparams"]
