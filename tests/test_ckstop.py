# ---------------------------------------------------------------------------
# test_ckstop.py: known answers and bad records for the clock-stop reader
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas import clockstop, tones
from meas.__main__ import VECTORS, main
from meas.records import Record, RecordError, read

CASES = Path(__file__).parent / "cases"
FLO = 2e8
RATIO = 0.8

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

LAST = cases.CKSTOP["last"]
FIRST = cases.CKSTOP["first"]
PERIOD = 5 / FLO
SLIDE_NS = PERIOD * 1e9 / tones.WAKE_SLIDES


def record(name="ckstop_known.dat"):
    return read(CASES / name, VECTORS["ckstop"])


def plateau(data, name, start, stop, volts):
    inside = (data.time >= LAST + start) & (data.time < LAST + stop)
    data.columns[name] = np.where(inside, volts, data.columns[name])


def step_settling_ns(step_after):
    """Wake-up of a gain that steps back to steady, read through one-period windows from its mean."""
    early = cases.CKSTOP_EARLY
    fraction = (10 ** (-tones.WAKE_TOL_DB / 20) - early) / (1 - early)
    return step_after * 1e9 + fraction * PERIOD * 1e9


# Known answers

def test_ckstop_known():
    figures = clockstop.ckstop(record(), FLO, RATIO)
    assert figures["gates_max_v"] == pytest.approx(0.06)
    assert figures["iso12_stop_db"] == pytest.approx(-20 * np.log10(2 * cases.CKSTOP_LEAK), abs=0.01)
    assert figures["stop_ns"] == pytest.approx((FIRST - LAST) * 1e9, abs=0.05)

    # the 0.5 V plateau from 45 to 47 ns is the last time a gate stands at 0.1 V or more
    assert figures["gates_off_ns"] == pytest.approx(47 - 0.1, abs=0.05)


def test_ckstop_restart_from_the_first_returning_edge():
    # The measure ends on a slide and reads a phasor where the reference reads the gain's mean, so
    # it may read up to two slides late. Timed from ckon's rise, it would read 5.6 ns more.
    restart = clockstop.ckstop(record(), FLO, RATIO)["restart_ns"]
    expected = step_settling_ns(cases.CKSTOP_WAKE_S)
    assert expected - SLIDE_NS <= restart <= expected + 2 * SLIDE_NS


def test_ckstop_restart_follows_a_later_recovery():
    data = record()
    late = (data.time >= FIRST + cases.CKSTOP_WAKE_S) & (data.time < FIRST + cases.CKSTOP_WAKE_S + 8e-9)
    data.columns["v(p3)"][late] *= cases.CKSTOP_EARLY
    restart = clockstop.ckstop(data, FLO, RATIO)["restart_ns"]
    expected = step_settling_ns(cases.CKSTOP_WAKE_S + 8e-9)
    assert expected - SLIDE_NS <= restart <= expected + 2 * SLIDE_NS


@pytest.mark.parametrize("first, second", [(0.06, 0.04), (0.04, 0.06)])
def test_ckstop_worst_gate_in_either_order(first, second):
    data = record()
    plateau(data, "gate_a2", 40e-9, 48e-9, 0.02)
    plateau(data, "gate_a3", 80e-9, 82e-9, first)
    plateau(data, "gate_b4", 150e-9, 152e-9, second)
    assert clockstop.ckstop(data, FLO, RATIO)["gates_max_v"] == pytest.approx(0.06)


@pytest.mark.parametrize("start, stop, expected", [(48e-9, 49.9e-9, 0.06), (50.1e-9, 51e-9, 0.3)])
def test_ckstop_gates_read_from_50ns_after_the_last_edge(start, stop, expected):
    data = record()
    plateau(data, "gate_b1", start, stop, 0.3)
    assert clockstop.ckstop(data, FLO, RATIO)["gates_max_v"] == pytest.approx(expected)


def test_ckstop_gates_read_until_the_first_returning_edge():
    data = record()
    plateau(data, "gate_b3", FIRST - LAST - 1e-9, FIRST - LAST - 0.2e-9, 0.2)
    plateau(data, "gate_a4", FIRST - LAST + 0.2e-9, FIRST - LAST + 1e-9, 0.9)
    assert clockstop.ckstop(data, FLO, RATIO)["gates_max_v"] == pytest.approx(0.2)


# Faults

def test_ckstop_fails_when_the_guard_never_trips():
    # SA1 and SB2 stay on, so P3 keeps its gain and the restart has nothing to time
    with pytest.raises(RecordError, match="10 dB below steady"):
        clockstop.ckstop(record("ckstop_no_trip.dat"), FLO, RATIO)


def test_ckstop_fails_when_the_clock_never_returns():
    with pytest.raises(RecordError):
        clockstop.ckstop(record("ckstop_no_return.dat"), FLO, RATIO)


def test_ckstop_edge_while_stopped_moves_the_last_edge():
    # A CK pulse 170 ns into the stop leaves 36 ns before the return, too short to read
    data = record()
    plateau(data, "ck", 170e-9, 171e-9, 0.0)
    with pytest.raises(RecordError, match="too short"):
        clockstop.ckstop(data, FLO, RATIO)


def test_ckstop_without_returning_edges_fails():
    data = record()
    after = data.time > cases.CKSTOP["back"]
    data.columns["ck"] = np.where(after, 1.8, data.columns["ck"])
    with pytest.raises(RecordError, match="no clock edge after"):
        clockstop.ckstop(data, FLO, RATIO)


# Bad input

def test_ckstop_command_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    known = str(CASES / "ckstop_known.dat")
    assert main(["ckstop", "--record", known, "--flo", "2e8", "--ratio", "0.8"]) == 0
    assert "gates_max_v = 0.06" in capsys.readouterr().out
    assert main(["ckstop", "--record", known, "--flo", "2e8"]) == 1

    lines = (CASES / "ckstop_known.dat").read_text().splitlines(keepends=True)
    (tmp_path / "cut.dat").write_text("".join(lines[: len(lines) // 2]))
    assert main(["ckstop", "--record", str(tmp_path / "cut.dat"), "--flo", "2e8", "--ratio", "0.8"]) == 1

    header = lines[0].split()
    dropped = header.index("ck")
    (tmp_path / "no_ck.dat").write_text("".join(" ".join(word for k, word in enumerate(line.split()) if k != dropped) + "\n" for line in lines))
    assert main(["ckstop", "--record", str(tmp_path / "no_ck.dat"), "--flo", "2e8", "--ratio", "0.8"]) == 1
    assert "no vector ck" in capsys.readouterr().err
