# ---------------------------------------------------------------------------
# noise.py: noise-figure estimate from port 3 to port 2
# ---------------------------------------------------------------------------
"""Noise-figure estimate, port 3 to port 2, from switch thermal noise and the port resistors.

ngspice has no periodic noise analysis, so this is an estimate from the model alone. The noise
figure is the spot, single-sideband one: F = N_total / N_source at P2 and f_RF, where N_source is
the part that the port 3 resistor puts into the band at f_RF (harmonic 0, and the conjugate
harmonic -2 f_RF / f_LO where that is whole, because it is the same band). The port resistors of
P1 and P3 are at 290 K. The switches and the tuning bank are at temp_c. The P2 resistor is the
load and adds no noise of its own.

A switch's noise current is sqrt(4 k T g(t)) times white noise, so its harmonics at omega_n
correlate as 4 k T g_hat_(n-k), the Toeplitz matrix of g_hat itself. Every source reaches P2
through one row of Y^-1, found with one solve of Y' z = e_P2.
"""

import numpy as np

from . import htm
from .network import image_harmonic, number
from .params import ADVANCE, check

BOLTZMANN = 1.380649e-23
T0_K = 290.0
KELVIN = 273.15


def toeplitz_products(harmonic, vectors):
    """T(g_hat_s) x_s for each switch s, through the FFT grid that the products use."""
    K, length = harmonic.K, harmonic.samples.shape[1]
    index = np.arange(-K, K + 1) % length
    spectrum = np.zeros((len(vectors), length), dtype=complex)
    spectrum[:, index] = vectors
    return np.fft.fft(harmonic.samples * np.fft.ifft(spectrum, axis=1), axis=1)[:, index]


def contributions(params, flo, ratio, code=0, K=None, advance=ADVANCE["b"]):
    """Noise density at P2 and f_RF from each source, in V^2/Hz on a two-sided scale.

    p2_load is the load's own noise, which the noise figure leaves out. With every source at one
    temperature the sum is 4 k T Re(Z_22), Z_22 the harmonic-0 impedance at P2, because the noise
    correlation of every element is 4 k T times the Hermitian part of its harmonic admittance.
    """
    f_rf = ratio * flo
    harmonic = htm.system(params, flo, f_rf, K, (code,), advance)
    output = np.zeros((1, 1, len(htm.NODES), 2 * harmonic.K + 1), dtype=complex)
    output[0, 0, htm.NODES.index("p2"), harmonic.K] = 1
    row = htm.gmres(harmonic, output, transpose=True)[0, 0]

    # Port resistors
    port = 4 * BOLTZMANN * T0_K / params["r_port"]
    antenna = np.abs(row[htm.NODES.index("p3")]) ** 2
    band = [harmonic.K] + ([harmonic.K + image_harmonic(ratio)] if image_harmonic(ratio) is not None else [])
    source = port * antenna[band].sum()
    terms = {
        "source": source,
        "p3_other_bands": port * antenna.sum() - source,
        "p1": port * (np.abs(row[htm.NODES.index("p1")]) ** 2).sum(),
        "p2_load": port * (np.abs(row[htm.NODES.index("p2")]) ** 2).sum(),
    }

    # Switches, cyclostationary
    hot = 4 * BOLTZMANN * (params["temp_c"] + KELVIN)
    across = harmonic.incidence.T.real @ row[:-1]
    folded = toeplitz_products(harmonic, across.conj())
    terms["switches"] = hot * float(np.einsum("sn,sn->", across, folded).real)

    # Tuning bank, stationary
    bank = htm.bank_admittance(params, harmonic.omega, code).real
    terms["bank"] = hot * float((bank * antenna).sum())
    return terms


def nf32_db(params, flo, ratio, code=0, K=None, advance=ADVANCE["b"]):
    """Estimated spot noise figure from port 3 to port 2, in dB (see the module's definition)."""
    params = check(params)
    flo, ratio = number(flo, "flo"), number(ratio, "ratio")
    terms = contributions(params, flo, ratio, code, K, advance)
    added = sum(value for name, value in terms.items() if name != "p2_load")
    return float(10 * np.log10(added / terms["source"]))
