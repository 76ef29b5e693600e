# ---------------------------------------------------------------------------
# htm.py: harmonic transfer matrices of the four-path network
# ---------------------------------------------------------------------------
"""Nodal equations (G(t) + C d/dt) v = i of the switched network in the harmonic domain.

A node voltage driven at omega is v(t) = sum_n V_n exp(j omega_n t), omega_n = omega + n omega_LO,
with |n| <= K. A switch conductance g(t) = sum_m g_hat_m exp(j m omega_LO t) turns V into the current
I_n = sum_k g_hat_(n-k) V_k, the Toeplitz matrix of g_hat, and a capacitor into j omega_n C V_n.
The tuning bank is time-invariant, so it enters as its admittance at each omega_n.

The gate is a trapezoid from 0 to vdd whose 0 to 100 % ramp is edge / 0.8, centred on the measured
50 % time. The conductance is linear in the overdrive above vth, so it is a trapezoid too, each
ramp shortened by ramp * vth / vdd at its foot.

An on switch is about twenty times the port conductance, and its product with the node voltages
needs harmonics up to some tens of GHz before the figures settle. The truncated system
Y V = I is therefore solved by GMRES, with each Toeplitz product taken through an FFT. The
preconditioner solves the harmonics up to F_LOW exactly and every harmonic above with the
conductances averaged over a period. It changes the number of iterations, never the answer.
"""

import collections
import functools

import numpy as np
from threadpoolctl import threadpool_limits

from .params import ADVANCE, SWITCHES, ParameterError, boundaries, offsets

PORTS = ["p1", "p2", "p3"]
NODES = ["p1", "p2", "x1", "x2", "x3", "x4", "p3"]
FULL_SCALE = 0.8        # 10 to 90 % of a linear ramp
F_CUT = 40e9            # highest harmonic kept at first (network.py doubles it)
F_LOW = 2.4e9           # harmonics solved exactly in the preconditioner
TOLERANCE = 1e-6        # GMRES residual, relative; moves a figure by about 1e-5 dB
CYCLE = 150             # Arnoldi steps before a restart
RESTARTS = 6
BLOCK = 64              # Krylov vectors allocated at a time

System = collections.namedtuple("System", "K flo f_rf omega g_hat samples incidence diagonal low_inverse jacobi")


def one_thread(function):
    """Runs function with one BLAS thread.

    OpenBLAS threads make the solver's many small products and inverses slower, not faster (a
    175-square inverse took seconds with eight threads on a loaded machine), and the sign-off
    shares the cores. The limit holds whatever the caller loaded first.
    """
    @functools.wraps(function)
    def limited(*args, **kwargs):
        with threadpool_limits(limits=1, user_api="blas"):
            return function(*args, **kwargs)
    return limited


# ---------------------------------------------------------------------------
# Switch conductance
# ---------------------------------------------------------------------------

def windows(params, flo, advance=ADVANCE["b"]):
    """Each switch's conductance trapezoid at flo: (g_on, rise centre, rise width, fall centre, fall width).

    advance is the number of quarters by which bank B runs ahead of bank A: 1 in the circuit, 0 for equal
    phases and -1 for the opposite rotation.
    """
    slips = offsets(params)
    quarter = 0.25 / flo
    ramp = params["gates"]["edge"] / FULL_SCALE
    foot = ramp * params["switch"]["vth"] / params["vdd"]

    trapezoids = {}
    for name in SWITCHES:
        start, stop = boundaries(name, advance)
        rise = start * quarter + slips[("rise", name)]
        fall = stop * quarter + slips[("fall", name)]
        if fall - rise < ramp:
            raise ParameterError(f"gate {name} is high for {(fall - rise) * 1e12:.0f} ps at f_LO {flo / 1e6:g} MHz, "
                                 f"less than its {ramp * 1e12:.0f} ps ramp")
        g_on = 1 / params["switch"]["ron"][name]
        trapezoids[name] = (g_on, rise + foot / 2, ramp - foot, fall - foot / 2, ramp - foot)
    return trapezoids


def g_hat(trapezoid, flo, K):
    """Fourier coefficients g_hat_m of one trapezoid, m = -2K..2K.

    Each ramp is a step smoothed by a box of its width, so a step at t smoothed over w contributes
    exp(-j omega_m t) sinc(omega_m w / 2) / (j omega_m T).
    """
    g_on, rise, rise_width, fall, fall_width = trapezoid
    m = np.arange(-2 * K, 2 * K + 1)
    omega_m = 2 * np.pi * flo * np.where(m == 0, 1, m)
    ramps = (np.exp(-1j * omega_m * rise) * np.sinc(omega_m * rise_width / (2 * np.pi))
             - np.exp(-1j * omega_m * fall) * np.sinc(omega_m * fall_width / (2 * np.pi)))
    coefficients = g_on * flo * ramps / (1j * omega_m)
    coefficients[2 * K] = g_on * flo * (fall - rise)
    return coefficients


def toeplitz(coefficients, K):
    """T[n, k] = g_hat_(n-k) for n, k = -K..K, from g_hat_m for m = -2K..2K."""
    n = np.arange(2 * K + 1)
    middle = len(coefficients) // 2
    return coefficients[n[:, None] - n[None, :] + middle]


# ---------------------------------------------------------------------------
# Time-invariant parts
# ---------------------------------------------------------------------------

def omega_n(f_rf, flo, K):
    return 2 * np.pi * (f_rf + flo * np.arange(-K, K + 1))


def bank_admittance(params, omega, code):
    """Admittance of the tuning bank at P3: each bit's MIM in series with its switch, on or off."""
    if isinstance(code, bool) or code != int(code) or not 0 <= code <= 7:
        raise ParameterError(f"code is {code}, and must be a whole number from 0 to 7")
    bank = params["bank"]
    admittance = np.zeros_like(omega, dtype=complex)
    for bit in range(3):
        c_bit = bank["c_bit"][bit]
        if int(code) >> bit & 1:
            admittance += 1j * omega * c_bit / (1 + 1j * omega * c_bit * bank["ron_bit"][bit])
        else:
            c_off = bank["c_off_bit"][bit]
            admittance += 1j * omega * c_bit * c_off / (c_bit + c_off)
    return admittance


def capacitance(params):
    """Nodal capacitance matrix, in the order of NODES."""
    index = {node: i for i, node in enumerate(NODES)}
    matrix = np.diag([params["c_node"][node] for node in NODES])

    def branch(first, second, value):
        i, j = index[first], index[second]
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value

    for k in range(1, 5):
        branch(f"x{k}", "p3", params["c_path"][k - 1])
        branch("p1", f"x{k}", params["switch"]["c_off"])
        branch("p2", f"x{k}", params["switch"]["c_off"])
    return matrix


def incidence():
    """Node by switch: +1 at the switch's port, -1 at its path node."""
    matrix = np.zeros((len(NODES), len(SWITCHES)))
    for column, name in enumerate(SWITCHES):
        matrix[NODES.index("p1" if name[0] == "a" else "p2"), column] = 1
        matrix[NODES.index(f"x{name[1]}"), column] = -1
    return matrix


def diagonal(params, omega, code):
    """The part of Y that is diagonal in the harmonics, one node matrix a harmonic."""
    ports = np.diag([1 / params["r_port"] if node in PORTS else 0.0 for node in NODES])
    blocks = 1j * omega[:, None, None] * capacitance(params) + ports
    blocks[:, NODES.index("p3"), NODES.index("p3")] += bank_admittance(params, omega, code)
    return blocks


# ---------------------------------------------------------------------------
# Harmonic system
# ---------------------------------------------------------------------------

def harmonics(flo, cut=F_CUT):
    """K for f_LO: every harmonic up to cut, rounded up to a whole number of port harmonics.

    Equal paths put the port voltages on every fourth harmonic, so K grows in steps of four.
    """
    return 4 * int(np.ceil(cut / flo / 4))


def fft_length(K):
    """Smallest 2, 3, 5-smooth length above 4K, so that no product aliases onto |n| <= K."""
    length = 4 * K + 2
    while True:
        rest = length
        for factor in (2, 3, 5):
            while rest % factor == 0:
                rest //= factor
        if rest == 1:
            return length
        length += 1


def assemble(coefficients, blocks):
    """Dense Y, node-major in blocks of 2K+1 harmonics, from g_hat [switch, m] and the diagonal [n, node, node].

    coefficients may reach beyond 2K, so that the low harmonics of a larger system can be assembled.
    """
    size = blocks.shape[0]
    K, middle = size // 2, coefficients.shape[1] // 2
    matrix = np.zeros((len(NODES), size, len(NODES), size), dtype=complex)
    connection = incidence()
    for column in range(len(SWITCHES)):
        port, path = np.flatnonzero(connection[:, column] > 0)[0], np.flatnonzero(connection[:, column] < 0)[0]
        conductance = toeplitz(coefficients[column, middle - 2 * K:middle + 2 * K + 1], K)
        matrix[port, :, port] += conductance
        matrix[path, :, path] += conductance
        matrix[port, :, path] -= conductance
        matrix[path, :, port] -= conductance
    harmonic = np.arange(size)
    matrix[:, harmonic, :, harmonic] += blocks
    return matrix.reshape(len(NODES) * size, len(NODES) * size)


def admittance_matrix(params, flo, f_rf, K, code=0, advance=ADVANCE["b"]):
    """The whole truncated Y, node-major in blocks of 2K+1 harmonics."""
    coefficients = np.array([g_hat(trapezoid, flo, K) for trapezoid in windows(params, flo, advance).values()])
    return assemble(coefficients, diagonal(params, omega_n(f_rf, flo, K), code))


@one_thread
def system(params, flo, f_rf, K=None, codes=(0,), advance=ADVANCE["b"]):
    """Everything the products and the preconditioner need at one flo and f_rf, for each code."""
    K = harmonics(flo) if K is None else K
    size, length = 2 * K + 1, fft_length(K)
    coefficients = np.array([g_hat(trapezoid, flo, K) for trapezoid in windows(params, flo, advance).values()])

    # g(t) of every switch on the FFT grid, from its 4K+1 coefficients
    spectrum = np.zeros((len(SWITCHES), length), dtype=complex)
    spectrum[:, np.arange(-2 * K, 2 * K + 1) % length] = coefficients
    samples = np.fft.ifft(spectrum, axis=1).real * length

    # Preconditioner: periodic means above F_LOW, the exact system below
    omega = omega_n(f_rf, flo, K)
    connection = incidence()
    average = connection @ np.diag(coefficients[:, 2 * K].real) @ connection.T
    low = min(K, int(np.ceil(F_LOW / flo)))
    inner = slice(K - low, K + low + 1)
    blocks = np.array([diagonal(params, omega, code) for code in codes])
    jacobi = np.linalg.inv(blocks + average)
    low_inverse = np.linalg.inv(np.array([assemble(coefficients, code_blocks[inner]) for code_blocks in blocks]))
    return System(K, flo, f_rf, omega, coefficients, samples, connection[:-1].astype(complex),
                  blocks.transpose(0, 2, 3, 1), low_inverse, jacobi.transpose(0, 2, 3, 1))


def product(harmonic, voltages, transpose=False):
    """Y V for V of shape (codes, sources, nodes, 2K+1); with transpose, Y' V, whose switch terms run backwards in time."""
    K, length = harmonic.K, harmonic.samples.shape[1]
    index = np.arange(-K, K + 1) % length
    samples = harmonic.samples[:, -np.arange(length)] if transpose else harmonic.samples
    switched = len(NODES) - 1

    # Switch currents on the FFT grid; P3 has no switch
    spectrum = np.zeros(voltages.shape[:2] + (switched, length), dtype=complex)
    spectrum[..., index] = voltages[:, :, :switched]
    waveform = np.fft.ifft(spectrum, axis=-1)
    currents = harmonic.incidence @ (samples * (harmonic.incidence.T @ waveform))
    result = np.zeros_like(voltages)
    result[:, :, :switched] = np.fft.fft(currents, axis=-1)[..., index]

    blocks = harmonic.diagonal.transpose(0, 2, 1, 3) if transpose else harmonic.diagonal
    return result + (blocks[:, None] * voltages[:, :, None]).sum(axis=3)


def precondition(harmonic, residual, transpose=False):
    K = harmonic.K
    low = harmonic.low_inverse.shape[1] // len(NODES) // 2
    jacobi = harmonic.jacobi.transpose(0, 2, 1, 3) if transpose else harmonic.jacobi
    result = (jacobi[:, None] * residual[:, :, None]).sum(axis=3)
    inner = residual[..., K - low:K + low + 1].reshape(residual.shape[:2] + (-1,))
    inverse = harmonic.low_inverse.transpose(0, 2, 1) if transpose else harmonic.low_inverse
    solved = np.matmul(inverse[:, None], inner[..., None])[..., 0]
    result[..., K - low:K + low + 1] = solved.reshape(residual.shape[:2] + (len(NODES), 2 * low + 1))
    return result


def arnoldi(step, start):
    """One GMRES cycle from the preconditioned residuals start, [right-hand side, unknown]: the correction."""
    count = start.shape[0]
    norm = np.linalg.norm(start, axis=1)
    basis = np.zeros((count, BLOCK, start.shape[1]), dtype=complex)
    upper = np.zeros((count, CYCLE, CYCLE), dtype=complex)
    cosines = np.zeros((count, CYCLE), dtype=complex)
    sines = np.zeros((count, CYCLE))
    residual = np.zeros((count, CYCLE + 1), dtype=complex)
    residual[:, 0] = norm
    basis[:, 0] = start / norm[:, None]

    for k in range(CYCLE):
        # Arnoldi, one classical Gram-Schmidt pass
        vector = step(basis[:, k])
        column = np.matmul(basis[:, :k + 1], vector.conj()[..., None])[..., 0].conj()
        vector -= np.matmul(column[:, None], basis[:, :k + 1])[:, 0]
        below = np.linalg.norm(vector, axis=1)
        if k + 1 == basis.shape[1]:
            basis = np.concatenate([basis, np.zeros_like(basis)], axis=1)
        basis[:, k + 1] = vector / np.where(below > 0, below, 1)[:, None]

        # Earlier rotations, then a new one that clears the subdiagonal
        for j in range(k):
            top = cosines[:, j] * column[:, j] + sines[:, j] * column[:, j + 1]
            column[:, j + 1] = -sines[:, j] * column[:, j] + np.conj(cosines[:, j]) * column[:, j + 1]
            column[:, j] = top
        radius = np.hypot(abs(column[:, k]), below)
        cosines[:, k], sines[:, k] = np.conj(column[:, k]) / radius, below / radius
        upper[:, :k, k] = column[:, :k]
        upper[:, k, k] = radius
        residual[:, k + 1] = -sines[:, k] * residual[:, k]
        residual[:, k] = cosines[:, k] * residual[:, k]
        if np.all(abs(residual[:, k + 1]) <= TOLERANCE / 2 * norm):
            break

    weights = np.linalg.solve(upper[:, :k + 1, :k + 1], residual[:, :k + 1, None])[..., 0]
    return np.matmul(weights[:, None], basis[:, :k + 1])[:, 0]


@one_thread
def gmres(harmonic, currents, transpose=False):
    """V with Y V = I (or Y' V = I) for I of shape (codes, sources, nodes, 2K+1).

    Every right-hand side has its own Krylov space, and the products of all of them are taken
    together. The preconditioner is applied on the left. Each cycle ends on the residual that its
    rotations carry, which one Gram-Schmidt pass can leave optimistic, so the true residual is
    computed after every cycle and the solve restarts from its answer until that is below TOLERANCE.
    """
    shape = currents.shape
    count = shape[0] * shape[1]

    def step(vectors):
        voltages = vectors.reshape(shape)
        return precondition(harmonic, product(harmonic, voltages, transpose), transpose).reshape(count, -1)

    target = precondition(harmonic, currents, transpose).reshape(count, -1)
    scale = np.linalg.norm(target, axis=1)
    if np.any(scale == 0):
        raise ArithmeticError("a right-hand side of the harmonic system is zero")
    solution = np.zeros_like(target)
    for _ in range(RESTARTS):
        residual = target - step(solution) if solution.any() else target
        if np.all(np.linalg.norm(residual, axis=1) <= TOLERANCE * scale):
            return solution.reshape(shape)
        solution = solution + arnoldi(step, residual)
    raise ArithmeticError(f"GMRES did not converge in {RESTARTS} cycles at f_LO {harmonic.flo / 1e6:g} MHz, "
                          f"f_RF {harmonic.f_rf / 1e6:g} MHz")


def node_voltages(harmonic, params, sources=PORTS):
    """V/E at every node and harmonic, [code, source, node, harmonic], for a 1 V EMF at harmonic 0 of each source."""
    codes = harmonic.diagonal.shape[0]
    currents = np.zeros((codes, len(sources), len(NODES), 2 * harmonic.K + 1), dtype=complex)
    for column, port in enumerate(sources):
        currents[:, column, NODES.index(port), harmonic.K] = 1 / params["r_port"]
    return gmres(harmonic, currents)
