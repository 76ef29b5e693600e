# ---------------------------------------------------------------------------
# test_model_bench.py: deck writing and failures of the model bench
# ---------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model_bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

NETLIST = """* The cells of bench model
.subckt tumrin_core VDD VSS P1 P2 P3 GA1 GA2 GA3 GA4 GB1 GB2 GB3 GB4 T2 T1 T0
.ends tumrin_core
.subckt tumrin_drv_inv1 A Y VDD VSS
.ends tumrin_drv_inv1
"""


@pytest.fixture
def corner(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    return {"dir": str(tmp_path), "header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "cells.spice"),
            "corner": "tt", "vdd": "1.8", "temp": "27"}


def test_tx_deck_is_read_in_whole_with_the_corner_first(tmp_path, corner):
    deck = bench.write_deck(tmp_path, ROOT / "benches/tx.sp", corner, {"flo": 2e8, "ratio": 1.0, "tone_emf": 0.2}).read_text()
    lines = deck.splitlines()
    assert lines[0].startswith("tx:")
    assert lines[1:3] == [f".include {corner['header']}", f".include {corner['netlist']}"]
    # parameters last, so that they override the deck's own defaults
    assert lines[-4:] == [".param flo=2e+08", ".param ratio=1", ".param tone_emf=0.2", ".end"]
    assert lines.index(".param tone_emf=0.1          $ -16 dBm available, well below compression") < lines.index(".param tone_emf=0.2")
    assert not [line for line in lines if line.lower().startswith((".inc", ".lib"))][2:]
    assert "tumrin_core" in deck and ".subckt tumrin " in deck
    assert "wrdata tone.dat" in deck


def test_block_decks_take_the_core_from_the_netlist_alone(tmp_path, corner):
    for name in ("switch.sp", "caps.sp", "gates.sp"):
        deck = bench.write_deck(tmp_path, ROOT / "benches/model" / name, corner, {}).read_text()
        assert ".subckt tumrin_core" not in deck.lower(), name
        assert "num_threads=1" in deck, name


def test_a_deck_loses_its_own_copy_of_a_cell(tmp_path, corner):
    # The core schematic in a deck's own includes would shadow the extracted core
    source = tmp_path / "shadow.sp"
    source.write_text("shadow\n.include " + str(ROOT / "spice/tumrin_core.spice") + "\nx1 a b tumrin_tune_user\n.end\n")
    deck = bench.write_deck(tmp_path, source, corner, {}).read_text()
    assert not re.search(r"(?im)^\s*\.subckt\s+tumrin_core\b", deck)
    assert "* tumrin_core comes from the sign-off netlist" in deck
    # the core's own include, which the netlist does not hold, stays
    assert re.search(r"(?im)^\s*\.subckt\s+tumrin_tune\b", deck)
    assert deck.splitlines()[-2:] == ["x1 a b tumrin_tune_user", ".end"]


def test_a_subcircuit_without_its_end_is_refused(tmp_path, corner):
    source = tmp_path / "open.sp"
    source.write_text("open\n.subckt tumrin_core a b\nr1 a b 1\n.end\n")
    with pytest.raises(bench.BenchError, match="no .ends"):
        bench.write_deck(tmp_path, source, corner, {})


def test_a_deck_with_its_own_models_is_refused(tmp_path, corner):
    source = tmp_path / "own.sp"
    source.write_text("own\n.lib /some/models.lib tt\n.end\n")
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.write_deck(tmp_path, source, corner, {})


def test_a_missing_include_is_refused(tmp_path, corner):
    source = tmp_path / "lost.sp"
    source.write_text("lost\n.include nowhere.spice\n.end\n")
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.write_deck(tmp_path, source, corner, {})


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xcore.x5)",
    "Error on line 12 :",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 1e-21: trouble with node \"p1\"",
    "run simulation(s) aborted",
    "Unable to open file header.spice",
    "Undefined parameter [flo]",
    "Warning from checkvalid: vector v(xcore.xtune_n0) is not available or has zero length.",
])
def test_failed_runs_are_seen_in_the_log(line):
    assert bench.FAILED.search(line)


@pytest.mark.parametrize("line", [
    "Warning: vddc: no DC value, transient time 0 value used",
    "No. of Data Rows : 4001",
    "loss_err = 1.2",
])
def test_ordinary_log_lines_pass(line):
    assert not bench.FAILED.search(line)


def test_simulation_that_writes_nothing_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("empty\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(bench.BenchError, match="wrote no out.txt"):
        bench.simulate(deck, ["out.txt"])


def test_simulation_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\nprint v(nowhere)\n.endc\n.end\n")
    with pytest.raises(bench.BenchError, match="ngspice"):
        bench.simulate(deck, [])


def test_command_fails_outside_signoff(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_DIR" in captured.err and captured.out == ""


def test_probes_follow_a_flat_extraction(tmp_path, corner):
    (tmp_path / "cells.spice").write_text(".subckt tumrin VDD VSS P1\nC1 xcore_sa1 VSS 1f\n.ends tumrin\n")
    source = tmp_path / "probe.sp"
    source.write_text("probe\nxdut vdd 0 p1 tumrin\nsave v(xdut.xcore.sa1) v(xdut.xcore.sb1)\n.end\n")
    deck = bench.write_deck(tmp_path, source, corner, {}).read_text()
    # only a net that the flat netlist holds is renamed
    assert "save v(xdut.xcore_sa1) v(xdut.xcore.sb1)" in deck


def test_probes_stay_with_a_hierarchical_netlist(tmp_path, corner):
    source = tmp_path / "probe.sp"
    source.write_text("probe\nxdut vdd 0 p1 tumrin\nsave v(xdut.xcore.sa1)\n.end\n")
    deck = bench.write_deck(tmp_path, source, corner, {}).read_text()
    assert "save v(xdut.xcore.sa1)" in deck
