# ---------------------------------------------------------------------------
# test_meas.py: known answers and bad records for meas
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import compression, gates, ports, tones
from meas.__main__ import VECTORS, main
from meas.records import RecordError, read

CASES = Path(__file__).parent / "cases"
FLO = 2e8


def record(name, bench):
    return read(CASES / name, VECTORS[bench])


def edited(tmp_path, name, edit):
    """A copy of a case with its text changed by edit."""
    path = tmp_path / name
    path.write_text(edit((CASES / name).read_text()))
    return path


# Known answers

def test_tx_known_terms():
    figures = tones.tx(record("tx_ratio1.dat", "tx"), FLO, 1.0)
    assert figures["loss13_db"] == pytest.approx(-20 * np.log10(0.70 - 0.05), abs=0.01)
    assert figures["iso12_db"] == pytest.approx(-20 * np.log10(0.20 + 0.05), abs=0.01)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.10 + 0.02), abs=0.01)
    assert figures["power_mw"] == pytest.approx(5.4, abs=0.01)


def test_wakeup_known_settling():
    # Envelope 1 - 0.99 exp(-t / 2 ns) read through 5 ns windows reaches -0.5 dB 8.74 ns after EN
    wakeup = tones.tx(record("tx_ratio1.dat", "tx"), FLO, 1.0)["wakeup_ns"]
    assert 8.74 <= wakeup <= 8.74 + 5 / tones.WAKE_SLIDES + 0.05


def test_wakeup_fails_with_gain_before_enable(tmp_path):
    data = record("tx_ratio1.dat", "tx")
    before = data.time < 10e-9
    data.columns["v(p3)"][before] = data.columns["v(e1)"][before] * 0.7
    timeline = tones.Timeline(data, FLO, 1.0)
    with pytest.raises(RecordError, match="before EN"):
        tones.wakeup_ns(data, timeline)


def test_ant_known_terms():
    figures = tones.ant(record("ant_ratio1.dat", "ant"), FLO, 1.0)
    assert figures["loss32_db"] == pytest.approx(-20 * np.log10(0.60 - 0.10), abs=0.01)
    assert figures["match3_db"] == pytest.approx(20 * np.log10(abs(1.2 * np.exp(0.1j) - 1) + 0.04), abs=0.01)
    assert figures["s13_db"] == pytest.approx(20 * np.log10(0.12), abs=0.01)


def test_circ_known_ports_and_margin():
    figures = tones.circ(record("circ_ratio08.dat", "circ"), FLO, 0.8)
    assert figures["loss13_db"] == pytest.approx(-20 * np.log10(0.80), abs=0.01)
    assert figures["iso12_db"] == pytest.approx(-20 * np.log10(0.02), abs=0.05)
    assert figures["loss32_db"] == pytest.approx(-20 * np.log10(0.76), abs=0.01)
    assert figures["match3_db"] == pytest.approx(-20.0, abs=0.01)
    assert figures["margin_db"] == pytest.approx(4.5 + 20 * np.log10(0.76), abs=0.01)
    assert figures["rotation"] == 1


def test_split_known_direct_and_image():
    direct, image = 0.3 * np.exp(0.5j), 0.07 * np.exp(-2.0j)
    sources = [0.1 * np.exp(0.2j), 0.1 * np.exp(1.9j)]
    responses = [direct * e + image * np.conj(e) for e in sources]
    found = ports.split(sources, responses)
    assert found[0] == pytest.approx(direct)
    assert found[1] == pytest.approx(image)
    assert ports.loss_db(*found) == pytest.approx(-20 * np.log10(0.6 - 0.14))
    assert ports.isolation_db(*found) == pytest.approx(-20 * np.log10(0.6 + 0.14))


def test_split_needs_two_phases():
    with pytest.raises(RecordError, match="one phase"):
        ports.split([0.1, -0.1], [0.03, -0.03])


def test_loss_fails_when_image_outweighs():
    with pytest.raises(RecordError):
        ports.loss_db(0.1, 0.2)


# Swapped ports, flipped signs and order

def test_swapped_ports_swap_figures(tmp_path):
    path = edited(tmp_path, "tx_ratio1.dat", lambda text: text.replace("v(p2)", "v(px)", 1).replace("v(p3)", "v(p2)", 1).replace("v(px)", "v(p3)", 1))
    figures = tones.tx(read(path, VECTORS["tx"]), FLO, 1.0)
    assert figures["loss13_db"] == pytest.approx(-20 * np.log10(0.20 - 0.05), abs=0.01)
    assert figures["iso12_db"] == pytest.approx(-20 * np.log10(0.70 + 0.05), abs=0.01)


def test_flipped_supply_current_sign():
    data = record("tx_ratio1.dat", "tx")
    data.columns["i(vdd)"] = -data.columns["i(vdd)"]
    assert tones.power_mw(data, 30e-9, 80e-9) == pytest.approx(-5.4, abs=0.01)


def test_flipped_tone_sign_keeps_magnitudes():
    data = record("tx_ratio1.dat", "tx")
    for name in ("v(e1)", "v(p1)", "v(p2)", "v(p3)"):
        data.columns[name] = -data.columns[name]
    figures = tones.tx(data, FLO, 1.0)
    assert figures["loss13_db"] == pytest.approx(-20 * np.log10(0.65), abs=0.01)


def test_reversed_rotation_is_seen():
    data = record("circ_ratio08.dat", "circ")
    data.columns["v(p1)"], data.columns["v(p2)"] = data.columns["v(p2)"].copy(), data.columns["v(p1)"].copy()
    assert tones.circ(data, FLO, 0.8)["rotation"] == -1


@pytest.mark.parametrize("worst", ["loss13_db", "loss32_db", "iso12_db", "match3_db"])
def test_margin_picks_each_part(worst):
    parts = {"loss13_db": 2.0, "loss32_db": 2.0, "iso12_db": 20.0, "match3_db": -15.0}
    margins = {"loss13_db": 4.5 - 2.0, "loss32_db": 4.5 - 2.0, "iso12_db": 20.0 - 15, "match3_db": -10 + 15.0}
    parts[worst] += 3.0 if worst != "iso12_db" else -3.0
    expected = margins[worst] - 3.0
    assert tones.margin_db(parts) == pytest.approx(expected)


def test_image_ratio_rule():
    assert tones.image_on_tone(1.0) and tones.image_on_tone(0.5)
    assert not tones.image_on_tone(0.8)


# Gates

def test_drv_known_gap_edge_and_skew():
    figures = gates.drv(record("drv_known.dat", "drv"), FLO)
    assert figures["gap_ps"] == pytest.approx(50, abs=1)
    assert figures["clear_ps"] == pytest.approx(30 - 2 * (0.5 - 0.55 / 1.8) * 75, abs=1)
    assert figures["edge_ps"] == pytest.approx(60, abs=1)
    assert figures["skew_ps"] == pytest.approx(10, abs=1)


def test_drv_worst_in_either_bank():
    data = record("drv_known.dat", "drv")
    data.columns["gate_a2"], data.columns["gate_b3"] = data.columns["gate_b3"].copy(), data.columns["gate_a2"].copy()
    data.columns["gate_a3"], data.columns["gate_b4"] = data.columns["gate_b4"].copy(), data.columns["gate_a3"].copy()
    data.columns["gate_a1"], data.columns["gate_b2"] = data.columns["gate_b2"].copy(), data.columns["gate_a1"].copy()
    data.columns["gate_a4"], data.columns["gate_b1"] = data.columns["gate_b1"].copy(), data.columns["gate_a4"].copy()
    figures = gates.drv(data, FLO)
    assert figures["gap_ps"] == pytest.approx(50, abs=1)


def test_drv_fails_on_stuck_gate():
    data = record("drv_known.dat", "drv")
    data.columns["gate_a3"] = np.zeros_like(data.time)
    with pytest.raises(RecordError, match="does not switch"):
        gates.drv(data, FLO)


def test_idle_known():
    figures = gates.idle(record("idle_known.dat", "idle"))
    assert figures["gates_max_v"] == pytest.approx(0.05)
    assert figures["gates_up_v"] == pytest.approx(0.02)
    assert figures["gates_off_ns"] == pytest.approx(2.25, abs=0.01)
    assert figures["rx_edges"] == 4


def test_idle_worst_window_in_either_order():
    data = record("idle_known.dat", "idle")
    data.columns["gate_b1"] = np.where((data.time > 50e-9) & (data.time < 60e-9), 0.07, data.columns["gate_b1"])
    assert gates.idle(data)["gates_max_v"] == pytest.approx(0.07)


# Compression

def test_p1db_known():
    figures = compression.p1db_dbm(record("p1db_known.dat", "p1db"), FLO, 1.0)
    assert figures["p1db_dbm"] == pytest.approx(0.5, abs=0.02)
    assert figures["gain13_db"] == pytest.approx(20 * np.log10(0.6), abs=0.01)


def test_p1db_fails_without_compression():
    with pytest.raises(RecordError, match="without 1 dB"):
        compression.p1db_dbm(record("p1db_flat.dat", "p1db"), FLO, 1.0)


def test_p1db_fails_at_first_step():
    with pytest.raises(RecordError, match="first step"):
        compression.p1db_dbm(record("p1db_first.dat", "p1db"), FLO, 1.0)


# Bad records

def test_truncated_line_fails(tmp_path):
    path = edited(tmp_path, "tx_ratio1.dat", lambda text: text[: len(text) - 40])
    with pytest.raises(RecordError, match="values where"):
        read(path, VECTORS["tx"])


def test_truncated_run_fails(tmp_path):
    path = edited(tmp_path, "tx_ratio1.dat", lambda text: "\n".join(text.splitlines()[:1200]) + "\n")
    with pytest.raises(RecordError):
        tones.tx(read(path, VECTORS["tx"]), FLO, 1.0)


def test_garbled_value_fails(tmp_path):
    path = edited(tmp_path, "tx_ratio1.dat", lambda text: text.replace("e-", "x-", 1).replace("e+", "x+", 1) if "x" not in text else text)
    with pytest.raises(RecordError, match="not a number"):
        read(path, VECTORS["tx"])


def test_missing_vector_fails(tmp_path):
    path = edited(tmp_path, "tx_ratio1.dat", lambda text: text.replace("v(p3)", "v(q3)", 1))
    with pytest.raises(RecordError, match="no vector"):
        read(path, VECTORS["tx"])


def test_uneven_step_fails(tmp_path):
    lines = (CASES / "tx_ratio1.dat").read_text().splitlines()
    del lines[500]
    path = tmp_path / "uneven.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not even"):
        read(path, VECTORS["tx"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read(tmp_path / "none.dat", VECTORS["tx"])


def test_command_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    shutil.copy(CASES / "circ_ratio08.dat", tmp_path / "tone.dat")
    assert main(["circ", "--dir", str(tmp_path), "--flo", "2e8", "--ratio", "0.8"]) == 0
    assert "margin_db = 2.116" in capsys.readouterr().out
    assert main(["circ", "--dir", str(tmp_path), "--flo", "2e8"]) == 1
    (tmp_path / "tone.dat").write_text("time v(en)\n0 0\n")
    assert main(["circ", "--dir", str(tmp_path), "--flo", "2e8", "--ratio", "0.8"]) == 1
