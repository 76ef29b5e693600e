# ---------------------------------------------------------------------------
# test_blocks.py: known answers and bad tables for the model's block readers
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas import blocks
from meas.records import RecordError, read

CASES = Path(__file__).parent / "cases"
FLO = 2e8
VDD = 1.8
GATES = ["v(en)", "v(vdd)", *blocks.GATE_NAMES.values(), "v(tstop)"]

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def tables(folder=CASES):
    return {
        "op": blocks.table(folder / "blocks_sweep_op.txt", ["path_on"]),
        "ac": blocks.table(folder / "blocks_sweep_ac.txt", blocks.SWEEP_AC),
        "offcap": blocks.table(folder / "blocks_offcap.txt", blocks.OFFCAP, count=10),
        "caps": blocks.table(folder / "blocks_caps.txt", blocks.CAPS, count=8),
    }


def switch_figures(found):
    return blocks.switches(found["op"], found["ac"], found["offcap"], VDD)


def copied(tmp_path, edit=None, name=None):
    """The four tables in tmp_path, the one called name changed by edit."""
    for path in CASES.glob("blocks_*.txt"):
        text = path.read_text()
        (tmp_path / path.name).write_text(edit(text) if path.name == name else text)
    return tmp_path


def gates_record():
    return read(CASES / "gates_known.dat", GATES)


# Switches

def test_switch_known_ron_threshold_and_off_capacitance():
    figures = switch_figures(tables())
    for name in cases.SWITCH_NAMES:
        assert figures["ron"][name] == pytest.approx(cases.RON[name], rel=1e-6), name
        assert figures["vth"][name] == pytest.approx(cases.VTH[name], abs=1e-3), name
        assert figures["c_off"][name] == pytest.approx(cases.C_OFF[name], rel=1e-6), name


def test_threshold_is_equal_area():
    # 0 up to 0.5 V, then slopes of 1 S/V to 1.3 V and 0.4 S/V to vdd: 0.77 V.S in all
    gate = np.linspace(0, VDD, 37)
    bent = np.interp(gate, [0, 0.5, 1.3, VDD], [0, 0, 0.8, 1.0])
    assert blocks.threshold(gate, bent, VDD) == pytest.approx(VDD - 2 * 0.77, abs=1e-9)


@pytest.mark.parametrize("gate, conductance, message", [
    (np.linspace(0, 0.9, 10), np.linspace(0, 1, 10), "not at vdd"),
    (np.linspace(0.5, 1.8, 10), np.linspace(0, 1, 10), "starts at"),
    (np.linspace(1.8, 0, 10), np.linspace(1, 0, 10), "does not rise"),
    (np.linspace(0, 1.8, 10), np.ones(10), "does not turn off"),
    (np.linspace(0, 1.8, 10), -np.linspace(0, 1, 10), "does not turn off"),
])
def test_threshold_refuses_a_bad_sweep(gate, conductance, message):
    with pytest.raises(RecordError, match=message):
        blocks.threshold(gate, conductance, VDD)


def test_swapped_ports_in_the_sweep_move_the_banks(tmp_path):
    folder = copied(tmp_path, lambda text: text.replace("v(p1)", "v(px)").replace("v(p2)", "v(p1)").replace("v(px)", "v(p2)"), "blocks_sweep_ac.txt")
    with pytest.raises(RecordError, match="does not turn off"):
        switch_figures(tables(folder))


def test_flipped_current_sign_fails(tmp_path):
    def flip(text):
        lines = text.splitlines()
        for number in range(1, len(lines), 2):
            header, words = lines[number - 1].split(), lines[number].split()
            for column, name in enumerate(header):
                if name in ("i(vp1)", "i(vp2)", "i(vp3)"):
                    words[column] = f"{-float(words[column]):.10e}"
            lines[number] = " ".join(words)
        return "\n".join(lines) + "\n"

    found = tables(copied(tmp_path, flip, "blocks_offcap.txt"))
    figures = switch_figures(found)
    assert all(value < 0 for value in figures["c_off"].values())


# Capacitances

def test_capacitances_known():
    found = tables()
    figures = blocks.capacitances(found["caps"], found["offcap"], switch_figures(found)["c_off"])
    assert figures["c_path"] == pytest.approx(cases.C_PATH, rel=1e-6)
    for node, value in cases.C_NODE.items():
        assert figures["c_node"][node] == pytest.approx(value, rel=1e-6), node
    assert figures["bank"]["c_bit"] == pytest.approx(cases.C_BIT, rel=1e-6)
    assert figures["bank"]["ron_bit"] == pytest.approx(cases.RON_BIT, rel=1e-6)
    assert figures["bank"]["c_off_bit"] == pytest.approx(cases.C_OFF_BIT, rel=1e-4)


def test_node_capacitance_needs_the_off_capacitance_of_its_own_switches():
    found = tables()
    c_off = switch_figures(found)["c_off"]
    doubled = {name: 2 * value for name, value in c_off.items()}
    figures = blocks.capacitances(found["caps"], found["offcap"], doubled)
    assert figures["c_node"]["x1"] == pytest.approx(cases.C_NODE["x1"] - c_off["a1"] - c_off["b1"], rel=1e-6)


def test_a_switch_that_does_not_close_fails(tmp_path):
    # Run 1 of the caps table then repeats run 0
    def repeat(text):
        lines = text.splitlines()
        words = lines[1].split()
        lines[3] = " ".join([words[0], "1.0000000000e+00", *words[2:]])
        return "\n".join(lines) + "\n"

    found = tables(copied(tmp_path, repeat, "blocks_caps.txt"))
    with pytest.raises(RecordError, match="did not close"):
        blocks.capacitances(found["caps"], found["offcap"], switch_figures(found)["c_off"])


def test_missing_run_fails(tmp_path):
    def drop(text):
        lines = text.splitlines()
        return "\n".join(lines[:-2]) + "\n"

    with pytest.raises(RecordError, match="7 rows"):
        tables(copied(tmp_path, drop, "blocks_caps.txt"))
    found = tables(CASES)
    found["caps"] = found["caps"][:-1]
    with pytest.raises(RecordError, match="0 rows with on_a 0, code 4"):
        blocks.capacitances(found["caps"], found["offcap"], switch_figures(found)["c_off"])


# Bad tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(RecordError, match="no such table"):
        blocks.table(tmp_path / "none.txt", ["path_on"])


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:-30], "newline"),
    (lambda text: text.replace("e-", "x-", 1), "not a number"),
    (lambda text: text.replace("1.0000000000e+00", "nan", 1), "not finite"),
    (lambda text: text.replace("v(xcore.x3)", "v(xcore.y3)"), "no vector"),
    (lambda text: text.replace(" frequency", "", 1), "values where"),
    (lambda text: "\n", "no rows"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    path = tmp_path / "caps.txt"
    path.write_text(edit((CASES / "blocks_caps.txt").read_text()))
    with pytest.raises(RecordError, match=message):
        blocks.table(path, blocks.CAPS)


def test_values_before_names_fail(tmp_path):
    path = tmp_path / "caps.txt"
    path.write_text("\n".join((CASES / "blocks_caps.txt").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(RecordError, match="before any names"):
        blocks.table(path, blocks.CAPS)


def test_fractional_tag_fails():
    rows = blocks.table(CASES / "blocks_caps.txt", blocks.CAPS)
    rows[0]["on_a"] = 0.5
    with pytest.raises(RecordError, match="not a whole number"):
        blocks.pick(rows, on_a=0, code=0)


# Gate timing

def test_timing_known():
    figures = blocks.timing(gates_record(), FLO)
    period, quarter = 1 / FLO, 0.25 / FLO
    # The window opens at 22.5 ns, half a period into the pulses' own period
    for bank, shift in (("a", 0), ("b", -1)):
        for k in range(1, 5):
            name = f"{bank}{k}"
            late = 10e-12 if name == "b3" else 0.0
            start = ((k - 1 + shift) % 4) * quarter + period / 2
            assert figures["rise"][name] == pytest.approx(np.mod(start + 20e-12 + late, period), abs=0.5e-12), name
            assert figures["fall"][name] == pytest.approx(np.mod(start + quarter - 20e-12 + late, period), abs=0.5e-12), name
    assert figures["edge"] == pytest.approx(60e-12, abs=0.5e-12)
    assert blocks.handover_gap(figures) == pytest.approx(50e-12, abs=0.5e-12)


def test_timing_refuses_a_frequency_of_zero():
    with pytest.raises(RecordError, match="must be positive"):
        blocks.timing(gates_record(), 0.0)


def test_timing_swapped_gates_move_their_times():
    data = gates_record()
    data.columns["gate_a1"], data.columns["gate_a2"] = data.columns["gate_a2"].copy(), data.columns["gate_a1"].copy()
    figures = blocks.timing(data, FLO)
    reference = blocks.timing(gates_record(), FLO)
    assert figures["rise"]["a1"] == pytest.approx(reference["rise"]["a2"], abs=0.5e-12)
    assert blocks.handover_gap(figures) == pytest.approx(1250e-12 + 40e-12, abs=1e-12)


def test_timing_inverted_gate_swaps_its_edges():
    data = gates_record()
    data.columns["gate_b2"] = np.where(data.time > 13e-9, VDD - data.columns["gate_b2"], 0.0)
    figures = blocks.timing(data, FLO)
    reference = blocks.timing(gates_record(), FLO)
    assert figures["rise"]["b2"] == pytest.approx(reference["fall"]["b2"], abs=0.5e-12)
    assert figures["fall"]["b2"] == pytest.approx(reference["rise"]["b2"], abs=0.5e-12)


def test_timing_fails_on_a_stuck_gate():
    data = gates_record()
    data.columns["gate_a3"] = np.zeros_like(data.time)
    with pytest.raises(RecordError, match="gate a3 has 0 rises"):
        blocks.timing(data, FLO)


def test_timing_fails_on_a_drifting_gate():
    data = gates_record()
    data.columns["gate_a4"] = np.interp(data.time + 1e-3 * (data.time - 20e-9), data.time, data.columns["gate_a4"])
    with pytest.raises(RecordError, match="not steady"):
        blocks.timing(data, FLO)


def test_timing_fails_when_the_gates_start_late():
    data = gates_record()
    for name in blocks.GATE_NAMES.values():
        data.columns[name] = np.where(data.time > 20e-9, data.columns[name], 0.0)
    with pytest.raises(RecordError, match="whole period before"):
        blocks.timing(data, FLO)


def test_timing_fails_on_a_slow_gate():
    data = gates_record()
    data.columns["gate_b1"] = np.clip(data.columns["gate_b1"], 0, 0.85 * VDD)
    with pytest.raises(RecordError, match="does not complete an edge"):
        blocks.timing(data, FLO)
