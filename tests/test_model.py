# ---------------------------------------------------------------------------
# test_model.py: known answers and bad inputs for the HTM model
# ---------------------------------------------------------------------------

import copy
import json
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

import model
from model import band, htm, network, noise
from model.params import ParameterError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FLO = 2e8


def case(name):
    return json.loads((CASES / name).read_text())


def db(value):
    return 20 * np.log10(abs(value))


# ---------------------------------------------------------------------------
# Time-domain reference
# ---------------------------------------------------------------------------
# Periodic steady state of the same network with no harmonics at all. The conductances are held
# constant over short intervals (each ramp cut into SUBSTEPS), and the node voltages are carried
# across each interval by the exact matrix exponential. The bank keeps its three inner nodes.

SUBSTEPS = 16
NAMES = ["p1", "p2", "p3", "x1", "x2", "x3", "x4", "n0", "n1", "n2"]


def trapezoid(params, name):
    """Corners of one switch's conductance, from the gate times as written, with no delay removed."""
    period = 1 / params["gates"]["flo"]
    ramp = params["gates"]["edge"] / 0.8
    foot = ramp * params["switch"]["vth"] / params["vdd"]
    rise, fall = params["gates"]["rise"][name], params["gates"]["fall"][name]
    if fall < rise:
        fall += period
    return rise - ramp / 2 + foot, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2 - foot


def conductance(params, name, times):
    period = 1 / params["gates"]["flo"]
    up_start, up_end, down_start, down_end = trapezoid(params, name)
    since = np.mod(times - up_start, period)
    rising = np.clip(since / (up_end - up_start), 0, 1)
    falling = np.clip((down_end - up_start - since) / (down_end - down_start), 0, 1)
    return np.minimum(rising, falling) / params["switch"]["ron"][name]


def stamp(matrix, first, second, value):
    i = NAMES.index(first)
    matrix[i, i] += value
    if second is not None:
        j = NAMES.index(second)
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value


def reference_terms(params, f_rf, code=0):
    """Direct and image V/E terms [port, source] at gates.flo from the time-domain steady state."""
    period = 1 / params["gates"]["flo"]
    omega, omega_lo = 2 * np.pi * f_rf, 2 * np.pi / period
    switches = list(params["switch"]["ron"])

    # Fixed parts
    fixed_g, capacitance = np.zeros((10, 10)), np.zeros((10, 10))
    for node in ["p1", "p2", "p3", "x1", "x2", "x3", "x4"]:
        stamp(capacitance, node, None, params["c_node"][node])
    for k in range(1, 5):
        stamp(capacitance, f"x{k}", "p3", params["c_path"][k - 1])
        for port in ("p1", "p2"):
            stamp(capacitance, port, f"x{k}", params["switch"]["c_off"])
    for port in ("p1", "p2", "p3"):
        stamp(fixed_g, port, None, 1 / params["r_port"])
    for bit in range(3):
        stamp(capacitance, "p3", f"n{bit}", params["bank"]["c_bit"][bit])
        if code >> bit & 1:
            stamp(fixed_g, f"n{bit}", None, 1 / params["bank"]["ron_bit"][bit])
        else:
            stamp(capacitance, f"n{bit}", None, params["bank"]["c_off_bit"][bit])

    # Intervals: every ramp cut into SUBSTEPS, each switch at its mid-interval value
    cuts = {0.0, period}
    for name in switches:
        for start, stop in (trapezoid(params, name)[:2], trapezoid(params, name)[2:]):
            cuts.update(np.mod(np.linspace(start, stop, SUBSTEPS + 1), period))
    cuts = np.array(sorted(cuts))
    starts, widths = cuts[:-1], np.diff(cuts)
    keep = widths > 1e-18
    starts, widths = starts[keep], widths[keep]
    middles = starts + widths / 2
    conductances = np.array([fixed_g.copy() for _ in starts])
    for name in switches:
        port = "p1" if name[0] == "a" else "p2"
        values = conductance(params, name, middles)
        for index, value in enumerate(values):
            stamp(conductances[index], port, f"x{name[1]}", value)

    # exp(-C^-1 G h) = L^-T Q exp(-lambda h) Q' L' with C = L L'
    lower = np.linalg.cholesky(capacitance)
    inverse = np.linalg.inv(lower)
    rates, vectors = np.linalg.eigh(inverse @ conductances @ inverse.T)
    left, right = inverse.T @ vectors, vectors.transpose(0, 2, 1) @ lower.T

    sources = np.zeros((10, 3), dtype=complex)
    for column, port in enumerate(("p1", "p2", "p3")):
        sources[NAMES.index(port), column] = 1 / params["r_port"]
    particular = np.linalg.solve(conductances + 1j * omega * capacitance, sources)

    # One period as an affine map, then the state that repeats times exp(j omega T)
    transfer, offset = np.eye(10, dtype=complex), np.zeros((10, 3), dtype=complex)
    for i, (start, width) in enumerate(zip(starts, widths)):
        step = left[i] @ np.diag(np.exp(-rates[i] * width)) @ right[i]
        transfer = step @ transfer
        offset = step @ (offset - particular[i] * np.exp(1j * omega * start)) + particular[i] * np.exp(1j * omega * (start + width))
    state = np.linalg.solve(np.exp(1j * omega * period) * np.eye(10) - transfer, offset)

    # Fourier coefficients at harmonics 0 and -2 f_RF / f_LO
    ratio = f_rf * period
    image = -round(2 * ratio) if abs(2 * ratio - round(2 * ratio)) < 1e-9 else None
    harmonics = [0] + ([image] if image is not None else [])
    coefficients = {n: np.zeros((10, 3), dtype=complex) for n in harmonics}
    for i, (start, width) in enumerate(zip(starts, widths)):
        free = state - particular[i] * np.exp(1j * omega * start)
        for n in harmonics:
            omega_n = omega + n * omega_lo
            if n == 0:
                forced = particular[i] * width
            else:
                forced = particular[i] * (np.exp(-1j * n * omega_lo * (start + width)) - np.exp(-1j * n * omega_lo * start)) / (-1j * n * omega_lo)
            exponent = -rates[i] - 1j * omega_n
            weights = (np.exp(exponent * width) - 1) / exponent
            coefficients[n] += forced + np.exp(-1j * omega_n * start) * (left[i] @ (weights[:, None] * (right[i] @ free)))
        state = left[i] @ (np.exp(-rates[i] * width)[:, None] * (right[i] @ free)) + particular[i] * np.exp(1j * omega * (start + width))

    rows = [NAMES.index(port) for port in ("p1", "p2", "p3")]
    direct = coefficients[0][rows] / period
    return direct, (np.conj(coefficients[image][rows]) / period if image is not None else np.zeros_like(direct))


# ---------------------------------------------------------------------------
# Solver
# ---------------------------------------------------------------------------

def test_gmres_matches_the_dense_solve():
    params = model.params.load(CASES / "model_tt.json")
    K = 24
    harmonic = htm.system(params, FLO, 0.8 * FLO, K, codes=(0, 6))
    voltages = htm.node_voltages(harmonic, params)
    size = 2 * K + 1
    for row, code in enumerate((0, 6)):
        matrix = htm.admittance_matrix(params, FLO, 0.8 * FLO, K, code)
        currents = np.zeros((len(htm.NODES) * size, 3), dtype=complex)
        for column, port in enumerate(htm.PORTS):
            currents[htm.NODES.index(port) * size + K, column] = 1 / params["r_port"]
        dense = np.linalg.solve(matrix, currents)
        assert np.abs(voltages[row].reshape(3, -1).T - dense).max() < 1e-6


def test_transposed_products_match_the_dense_transpose():
    params = model.params.load(CASES / "model_unequal.json")
    K = 12
    harmonic = htm.system(params, FLO, 0.7 * FLO, K)
    matrix = htm.admittance_matrix(params, FLO, 0.7 * FLO, K)
    vector = np.random.default_rng(5).normal(size=(1, 1, len(htm.NODES), 2 * K + 1)) + 0j
    assert np.abs(htm.product(harmonic, vector).reshape(-1) - matrix @ vector.reshape(-1)).max() < 1e-12
    assert np.abs(htm.product(harmonic, vector, True).reshape(-1) - matrix.T @ vector.reshape(-1)).max() < 1e-12


# ---------------------------------------------------------------------------
# Reciprocity
# ---------------------------------------------------------------------------

def equal_phases(params):
    """Bank B gate k on bank A gate k's phase: the same times, one quarter earlier in the phase map."""
    result = copy.deepcopy(params)
    quarter = 0.25 / params["gates"]["flo"]
    for k in range(1, 5):
        for edge in ("rise", "fall"):
            result["gates"][edge][f"b{k}"] = (params["gates"][edge][f"a{k}"] - quarter) % (4 * quarter)
    return result


@pytest.mark.parametrize("ratio", [0.7, 0.8, 0.9])
def test_equal_bank_phases_give_a_reciprocal_network(ratio):
    # Unequal switches and port capacitances, so that no mirror symmetry makes the answer
    params = equal_phases(case("model_tt.json"))
    params["c_node"]["p2"] = 2.0e-12
    direct, _ = model.sparams(params, FLO, ratio * FLO, advance=0)
    for i, j in ((0, 1), (0, 2), (1, 2)):
        assert db(direct[i, j]) == pytest.approx(db(direct[j, i]), abs=0.01)


def test_working_phases_are_not_reciprocal():
    direct, _ = model.sparams(case("model_tt.json"), FLO, 0.8 * FLO)
    assert db(direct[0, 1]) - db(direct[1, 0]) > 10


# ---------------------------------------------------------------------------
# Against the time domain
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.8, 1.0])
def test_unequal_quarters_against_the_time_domain(ratio):
    # 26/24/26/24 % quarters put an image some 30 dB below the direct term on the tone at ratio 1.
    # The comparison keeps the 60 ps edges, because the HTM of sharp switches converges only as
    # 1/K (0.1 dB of loss at K = 200). Sharp switches are checked against the plan further down.
    params = model.params.load(CASES / "model_unequal.json")
    direct, image = network.terms(params, FLO, ratio * FLO)
    expected_direct, expected_image = reference_terms(params, ratio * FLO)
    assert np.abs(direct[0] - expected_direct).max() < 1e-4
    assert np.abs(image[0] - expected_image).max() < 1e-4
    if ratio == 1.0:
        assert np.abs(expected_image[2, 0]) > 0.02 * np.abs(expected_direct[2, 0])
        figures = network.circulation(direct[0], image[0])
        assert figures["loss13_db"] == pytest.approx(-db(2 * abs(expected_direct[2, 0]) - 2 * abs(expected_image[2, 0])), abs=0.01)
        assert figures["iso12_db"] == pytest.approx(-db(2 * abs(expected_direct[1, 0]) + 2 * abs(expected_image[1, 0])), abs=0.01)
    else:
        assert not image.any()


def test_typical_set_against_the_time_domain_with_a_code():
    # The gate times carry a common delay that the model removes, which turns the image but not a
    params = model.params.load(CASES / "model_tt.json")
    direct, image = network.terms(params, FLO, FLO, codes=(5,))
    expected_direct, expected_image = reference_terms(params, FLO, code=5)
    assert np.abs(direct[0] - expected_direct).max() < 1e-4
    assert np.abs(np.abs(image[0]) - np.abs(expected_image)).max() < 1e-4


def ideal(ron, c_path=20e-12):
    """Near-ideal switches and paths of the plan's ideal calculation: 20 pF a path, and 1 pF at P3 with code 1."""
    params = case("model_unequal.json")
    quarter = 0.25 / FLO
    params["gates"]["rise"] = {f"{bank}{k}": ((k - 1 - (bank == "b")) * quarter) % (4 * quarter) for bank in "ab" for k in range(1, 5)}
    params["gates"]["fall"] = {f"{bank}{k}": ((k - (bank == "b")) * quarter) % (4 * quarter) for bank in "ab" for k in range(1, 5)}
    params["gates"]["edge"] = 1e-15
    params["switch"]["ron"] = {name: ron for name in params["switch"]["ron"]}
    params["switch"]["c_off"] = 1e-18
    params["c_path"] = [c_path] * 4
    params["c_node"] = {name: 1e-16 for name in params["c_node"]}
    params["bank"]["ron_bit"] = [1e-3] * 3
    params["bank"]["c_off_bit"] = [1e-18] * 3
    return params


def test_ideal_switches_give_the_plans_answers():
    # Ron 8 ohm: 4.0 dB, 8.2 dB and -18 dB at f_LO; 1.9 to 2.2 dB, 29 to 30 dB and -17 dB at 0.8 f_LO.
    # Sharp edges converge slowly in K, so the notch depth is held to 1 dB.
    at_lo = model.figures(ideal(8.0), FLO, 1.0, code=1)
    assert at_lo["loss13_db"] == pytest.approx(4.0, abs=0.05)
    assert at_lo["iso12_db"] == pytest.approx(8.2, abs=0.15)
    assert at_lo["match3_db"] == pytest.approx(-18.0, abs=0.5)
    notch = model.figures(ideal(8.0), FLO, 0.8, code=1)
    assert 1.9 <= notch["loss13_db"] <= 2.2
    assert 29.0 <= notch["iso12_db"] <= 31.0
    assert notch["match3_db"] == pytest.approx(-17.0, abs=0.5)


def test_ideal_time_domain_reproduces_the_plan():
    # The reference itself against the plan's ideal-switch calculation, which it models exactly
    direct, image = reference_terms(ideal(8.0), FLO, code=1)
    figures = network.circulation(direct, image)
    assert figures["loss13_db"] == pytest.approx(4.0, abs=0.05)
    assert figures["iso12_db"] == pytest.approx(8.2, abs=0.05)
    assert figures["match3_db"] == pytest.approx(-18.0, abs=0.5)
    direct, image = reference_terms(ideal(8.0), 0.8 * FLO, code=1)
    figures = network.circulation(direct, image)
    assert 1.9 <= figures["loss13_db"] <= 2.2
    assert 29.0 <= figures["iso12_db"] <= 30.0
    assert figures["match3_db"] == pytest.approx(-17.0, abs=0.5)


# ---------------------------------------------------------------------------
# Truncation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.7, 0.75, 0.8, 0.85, 0.9, 1.0])
def test_step_edges_against_the_exact_steady_state(ratio):
    # Step edges, Ron 5 ohm, 18.4 pF a path and 50 ohm ports, bank B one quarter ahead. The
    # reference holds every switch constant between its instants, so it is exact there, and the
    # model's harmonics converge only as 1/K. At 200 harmonics S21 in the notch was 10 dB off.
    params = model.params.check(ideal(5.0, c_path=18.4e-12))
    direct, image = network.terms(params, FLO, ratio * FLO)
    figures = network.circulation(direct[0], image[0])
    expected = network.circulation(*reference_terms(params, ratio * FLO))
    for name in ("loss13_db", "loss32_db", "match3_db"):
        assert figures[name] == pytest.approx(expected[name], abs=0.1), name
    assert figures["iso12_db"] == pytest.approx(expected["iso12_db"], abs=1.0)


def test_edges_too_sharp_for_the_harmonics_are_refused(monkeypatch):
    monkeypatch.setattr(network, "DOUBLINGS", 1)
    with pytest.raises(ParameterError, match="too sharp"):
        model.figures(ideal(5.0, c_path=18.4e-12), FLO, 0.8)


@pytest.mark.parametrize("flo, ratio, code", [(8.5e7, 0.8, 0), (1.25e8, 0.7, 0), (2e8, 0.8, 0), (2e8, 1.0, 0),
                                             (3e8, 0.85, 0), (3e8, 0.9, 7)])
def test_one_more_harmonic_moves_no_figure(flo, ratio, code):
    # Equal paths put the ports on every fourth harmonic, so K + 1 and K + 4 are both tried
    params = case("model_tt.json")
    K = htm.harmonics(flo)
    chosen = model.figures(params, flo, ratio, code, K=K)
    for more in (1, 4):
        wider = model.figures(params, flo, ratio, code, K=K + more)
        for name, value in chosen.items():
            assert wider[name] == pytest.approx(value, abs=0.01), f"{name} at K = {K + more}"


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def notch_ratio(params, low, high, advance=1):
    """f_RF / f_LO of the deepest isolation, by golden section to 0.002."""
    # One truncation is enough to place the notch, and the search makes many calls
    def isolation(ratio):
        return model.figures(params, FLO, ratio, K=htm.harmonics(FLO), advance=advance)["iso12_db"]

    golden = (np.sqrt(5) - 1) / 2
    inner, outer = high - golden * (high - low), low + golden * (high - low)
    inner_value, outer_value = isolation(inner), isolation(outer)
    while high - low > 0.002:
        if inner_value > outer_value:
            high, outer, outer_value = outer, inner, inner_value
            inner = high - golden * (high - low)
            inner_value = isolation(inner)
        else:
            low, inner, inner_value = inner, outer, outer_value
            outer = low + golden * (high - low)
            outer_value = isolation(outer)
    return (low + high) / 2


def test_notch_sits_where_the_path_time_constant_puts_it():
    # Offset below f_LO of about 1 / (2 pi N (R0 + Ron) C), and half of it with C doubled
    params = case("model_tt.json")
    ron = np.mean(list(params["switch"]["ron"].values()))
    offset = 1 / (2 * np.pi * 4 * (params["r_port"] + ron) * params["c_path"][0] * FLO)
    single = 1 - notch_ratio(params, 0.7, 0.9)
    assert single == pytest.approx(offset, rel=0.1)
    params["c_path"] = [2 * value for value in params["c_path"]]
    double = 1 - notch_ratio(params, 0.82, 0.98)
    assert single / double == pytest.approx(2.0, rel=0.1)


def test_opposite_rotation_moves_the_notch_above_flo():
    params = case("model_tt.json")
    assert 1.05 < notch_ratio(params, 1.02, 1.3, advance=-1) < 1.25
    assert model.figures(params, FLO, 0.8, advance=-1)["iso12_db"] < 10


def test_image_term_follows_the_clock_harmonics():
    # Off the image ratios there is none. At 0.5 f_LO the image needs the first clock harmonic at
    # the ports, which quarters that repeat every half period cannot make, but skewed gates can.
    unequal, typical = case("model_unequal.json"), case("model_tt.json")
    _, image = model.sparams(unequal, FLO, 0.9 * FLO)
    assert not image.any()
    _, image = model.sparams(unequal, FLO, FLO)
    assert np.abs(image).max() > 0.01
    _, image = model.sparams(unequal, FLO, 0.5 * FLO)
    assert np.abs(image).max() < 1e-12
    _, image = model.sparams(typical, FLO, 0.5 * FLO)
    assert np.abs(image).max() > 1e-4


def test_figures_follow_meas_and_margin():
    figures = model.figures(case("model_tt.json"), FLO, 0.8)
    direct, _ = model.sparams(case("model_tt.json"), FLO, 0.8 * FLO)
    # The two calls solve different right-hand sides, so GMRES's tolerance sets their agreement
    assert figures["loss13_db"] == pytest.approx(-db(direct[2, 0]), abs=1e-4)
    assert figures["loss32_db"] == pytest.approx(-db(direct[1, 2]), abs=1e-4)
    assert figures["iso12_db"] == pytest.approx(-db(direct[1, 0]), abs=1e-4)
    assert figures["match3_db"] == pytest.approx(db(direct[2, 2]), abs=1e-4)
    assert figures["margin_db"] == pytest.approx(min(4.5 - figures["loss13_db"], 4.5 - figures["loss32_db"],
                                                     figures["iso12_db"] - 15, -10 - figures["match3_db"]))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, code", [(0.8, 3), (1.0, 0)])
def test_noise_in_equilibrium_is_4ktr(ratio, code):
    # Every source at 290 K: the whole noise at P2, its own load's included, is 4 k T Re(Z_22)
    params = case("model_tt.json")
    params["temp_c"] = noise.T0_K - noise.KELVIN
    params = model.params.check(params)
    terms = noise.contributions(params, FLO, ratio, code)
    direct, _ = network.terms(params, FLO, ratio * FLO, (code,))
    impedance = params["r_port"] * direct[0, 1, 1]
    assert sum(terms.values()) == pytest.approx(4 * noise.BOLTZMANN * noise.T0_K * impedance.real, rel=1e-5)


def test_noise_figure_estimate():
    params = case("model_tt.json")
    terms = noise.contributions(model.params.check(params), FLO, 0.8)
    assert terms["switches"] > terms["p1"] > 0
    estimate = noise.nf32_db(params, FLO, 0.8)
    added = sum(value for name, value in terms.items() if name != "p2_load")
    assert estimate == pytest.approx(10 * np.log10(added / terms["source"]))

    # Switches twice as hot add exactly twice their noise
    params["temp_c"] = 2 * (params["temp_c"] + noise.KELVIN) - noise.KELVIN
    hot = noise.contributions(model.params.check(params), FLO, 0.8)
    assert hot["switches"] == pytest.approx(2 * terms["switches"], rel=1e-6)
    assert hot["p1"] == pytest.approx(terms["p1"], rel=1e-6)


# ---------------------------------------------------------------------------
# Band and table
# ---------------------------------------------------------------------------

def test_isolation_band_edges_sit_on_20_db(monkeypatch):
    monkeypatch.setattr(band, "SCAN", (0.6, 1.0, 0.02))
    params = model.params.check(case("model_tt.json"))
    low, high = band.iso20_band(params, FLO)
    for edge in (low, high):
        assert band.isolation_db(params, FLO, edge, 0) == pytest.approx(20.0, abs=0.01)
    assert band.isolation_db(params, FLO, (low + high) / 2, 0) > 20


def test_isolation_band_in_percent_of_its_centre(monkeypatch):
    monkeypatch.setattr(band, "iso20_band", lambda params, flo, code: (150e6, 170e6))
    assert band.iso20_band_pct(case("model_tt.json")) == pytest.approx(12.5)
    monkeypatch.setattr(band, "iso20_band", lambda params, flo, code: None)
    assert band.iso20_band_pct(case("model_tt.json")) == 0.0


def test_isolation_band_must_have_edges(monkeypatch):
    monkeypatch.setattr(band, "SCAN", (0.76, 0.84, 0.02))
    with pytest.raises(ArithmeticError, match="end of the scan"):
        band.iso20_band_pct(case("model_tt.json"), FLO)


def test_code_table_row():
    params = case("model_tt.json")
    row, = band.code_table(params, f_rf_hz=[1.6e8])
    assert 85e6 <= row["flo_hz"] <= 300e6
    assert row["flo_hz"] * row["ratio"] == pytest.approx(1.6e8)
    assert float(Fraction(row["fraction"])) == pytest.approx(row["ratio"])
    assert int(row["fraction"].split("/")[1]) / row["flo_hz"] <= band.COMMON_PERIOD_MAX_S + 1e-15
    again = model.figures(params, row["flo_hz"], row["ratio"], row["code"])
    for name, value in again.items():
        assert row[name] == pytest.approx(value, abs=1e-6)
    assert row["margin_db"] >= model.figures(params, 2e8, 0.8)["margin_db"] - 0.05


# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

def edited(edit):
    params = case("model_tt.json")
    edit(params)
    return params


BAD = [
    ("missing", lambda p: p["c_node"].pop("x3"), "c_node.x3 is missing"),
    ("missing table", lambda p: p.pop("bank"), "bank is missing"),
    ("negative capacitance", lambda p: p["c_path"].__setitem__(2, -18.4e-12), r"c_path\[2\]"),
    ("zero resistance", lambda p: p["switch"]["ron"].__setitem__("b3", 0.0), "switch.ron.b3"),
    ("zero port", lambda p: p.__setitem__("r_port", 0), "r_port"),
    ("nan", lambda p: p["bank"]["c_off_bit"].__setitem__(1, float("nan")), r"bank.c_off_bit\[1\]"),
    ("infinite", lambda p: p["gates"]["rise"].__setitem__("a2", float("inf")), "gates.rise.a2"),
    ("unknown key", lambda p: p["switch"].__setitem__("rdson", 3.0), "switch.rdson is unknown"),
    ("unknown top key", lambda p: p.__setitem__("c_tune", 1e-12), "c_tune is unknown"),
    ("text for a number", lambda p: p.__setitem__("vdd", "1.8"), "vdd"),
    ("short list", lambda p: p["bank"].__setitem__("c_bit", [1e-12, 2e-12]), "bank.c_bit"),
    ("below absolute zero", lambda p: p.__setitem__("temp_c", -300.0), "temp_c"),
    ("threshold above the supply", lambda p: p["switch"].__setitem__("vth", 2.0), "switch.vth"),
    ("gate on the wrong phase", lambda p: p["gates"]["rise"].__setitem__("a2", p["gates"]["rise"]["a3"]), "gates.rise.a2"),
    ("bank b on bank a's phases", lambda p: p["gates"]["rise"].update({f"b{k}": p["gates"]["rise"][f"a{k}"] for k in range(1, 5)}),
     r"gates.rise.b\d"),
    ("fall a quarter late", lambda p: p["gates"]["fall"].__setitem__("b4", p["gates"]["fall"]["b4"] + 1.25e-9), "gates.fall.b4"),
]


@pytest.mark.parametrize("label, edit, message", BAD, ids=[entry[0] for entry in BAD])
def test_bad_parameters_fail_naming_the_parameter(label, edit, message):
    with pytest.raises(ParameterError, match=message):
        model.figures(edited(edit), FLO, 0.8)


@pytest.mark.parametrize("arguments, message", [
    ({"flo": float("nan"), "ratio": 0.8}, "flo"),
    ({"flo": -2e8, "ratio": 0.8}, "flo"),
    ({"flo": 2e8, "ratio": 0.0}, "ratio"),
    ({"flo": 2e8, "ratio": 0.8, "code": 8}, "code"),
    ({"flo": 2e8, "ratio": 0.8, "code": 1.5}, "code"),
    ({"flo": 3e9, "ratio": 0.8}, "gate a1"),
])
def test_bad_operating_points_fail(arguments, message):
    with pytest.raises(ParameterError, match=message):
        model.figures(case("model_tt.json"), **arguments)


def test_load_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "cut.json"
    path.write_text((CASES / "model_tt.json").read_text()[:300])
    with pytest.raises(ParameterError, match="not valid JSON"):
        model.params.load(path)
    with pytest.raises(ParameterError, match="cannot read"):
        model.params.load(tmp_path / "absent.json")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "model", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures():
    result = run("figures", str(CASES / "model_tt.json"), "--flo", "2e8", "--ratio", "0.8")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"loss13_db", "loss32_db", "iso12_db", "match3_db", "margin_db"}
    assert float(printed["iso12_db"]) > 20


def test_command_writes_a_generated_table(tmp_path):
    out = tmp_path / "table.csv"
    result = run("table", str(CASES / "model_tt.json"), "--out", str(out), "--f-rf", "1.6e8")
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# Generated by python3 -m model table")
    assert lines[1].split(",")[:5] == ["f_rf_hz", "flo_hz", "ratio", "fraction", "code"]
    assert len(lines) == 3


def test_command_prints_the_noise_estimate():
    result = run("noise", str(CASES / "model_tt.json"), "--flo", "2e8", "--ratio", "0.8")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "nf32_estimate_db" and 0 < float(value) < 10


@pytest.mark.parametrize("arguments, message", [
    (["figures", "tests/cases/absent.json", "--flo", "2e8", "--ratio", "0.8"], "cannot read"),
    (["figures", "tests/cases/model_tt.json", "--flo", "2e8", "--ratio", "0.8", "--code", "9"], "code"),
    (["band", "tests/cases/model_tt.json", "--flo", "-1"], "flo"),
])
def test_command_fails_with_a_message(arguments, message):
    result = run(*arguments)
    assert result.returncode == 1
    assert message in result.stderr
