# ---------------------------------------------------------------------------
# test_txstep.py: known answers and bad records for txstep
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from meas import txstep
from meas.__main__ import main
from meas.records import STOP, Record, RecordError

FLO, RATIO = 2e8, 0.8
STEP_S = 20e-12
EDGES = (100e-9, 140e-9, 180e-9, 220e-9)     # ends of four steps
LEVELS = (-30.0, -27.0, -24.0, -21.0)


def synthetic(iso_db=(30, 29, 28, 27), loss_db=(2.0, 2.0, 2.1, 2.2), gate_top=1.8, node_peak=0.1,
              gate_top_step=None, node_low_step=None, bit_low_step=None, vdd=1.8):
    """Four steps of a P1 tone with known isolation and loss, and core nodes of known swing.

    The switch gates run from 0 to gate_top, so an on switch sees gate_top plus the path node's peak
    between gate and path. Each *_step argument is (step, value) and changes one node in that step
    alone: gate_top_step raises gate A1's top, node_low_step takes path node 1 down to a value, and
    bit_low_step takes tuning-bit node 0 down to a value.
    """
    time = np.arange(0, EDGES[-1] + STEP_S / 2, STEP_S)
    index = np.searchsorted(EDGES, time, side="left").clip(max=len(EDGES) - 1).astype(float)
    step = index.astype(int)
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.array(LEVELS)[step] / 10))
    phase = 2 * np.pi * RATIO * FLO * time
    e1 = amplitude * np.sin(phase)
    iso = 10 ** (-np.array(iso_db)[step] / 20)
    gain = 10 ** (-np.array(loss_db)[step] / 20)
    clock = 0.5 * (1 + np.sign(np.sin(2 * np.pi * FLO * time)))
    columns = {
        "v(en)": np.where(time > 20e-9, vdd, 0.0), "v(step)": index, "v(level)": np.array(LEVELS)[step],
        "v(vdd)": np.full_like(time, vdd),
        "v(e1)": e1, "v(p1)": 0.5 * e1, "v(p2)": 0.5 * iso * amplitude * np.sin(phase + 1.0),
        "v(p3)": 0.5 * gain * amplitude * np.sin(phase - 0.4),
        "v(t0)": np.zeros_like(time), "v(t1)": np.zeros_like(time), "v(t2)": np.zeros_like(time),
        STOP: np.full_like(time, time[-1]),
    }
    for bank in txstep.BANK:
        for k in txstep.PATHS:
            columns[f"g{bank}{k}"] = vdd * (1 - clock)
            columns[f"s{bank}{k}"] = gate_top * clock
            columns[f"x{k}"] = node_peak * np.sin(phase)
    for bit in txstep.BITS:
        columns[f"n{bit}"] = node_peak * np.sin(phase)
        columns[f"m{bit}"] = np.full_like(time, vdd)
    if gate_top_step:
        number, value = gate_top_step
        columns["sa1"] = np.where(step == number, value * clock, columns["sa1"])
    if node_low_step:
        number, value = node_low_step
        columns["x1"] = np.where(step == number, np.minimum(columns["x1"], value * np.sin(phase)), columns["x1"])
    if bit_low_step:
        number, value = bit_low_step
        columns["n0"] = np.where(step == number, -value * np.abs(np.sin(phase)), columns["n0"])
    return Record("synthetic", time, {name.lower(): values for name, values in columns.items()})


def test_known_levels_isolation_and_loss():
    figures = txstep.txstep(synthetic(), FLO, RATIO)
    for number, level in enumerate(LEVELS):
        assert figures[f"s{number:02d}_level_dbm"] == pytest.approx(level, abs=0.01)
    assert [figures[f"s{n:02d}_iso12_db"] for n in range(4)] == pytest.approx([30, 29, 28, 27], abs=0.01)
    assert [figures[f"s{n:02d}_loss13_db"] for n in range(4)] == pytest.approx([2.0, 2.0, 2.1, 2.2], abs=0.01)
    assert figures["rated_steps"] == 4
    assert figures["rated_dbm"] == pytest.approx(-21.0, abs=0.01)


def test_known_device_voltages():
    figures = txstep.txstep(synthetic(gate_top=1.8, node_peak=0.1), FLO, RATIO)
    # An on switch's gate at 1.8 V over a path node at -0.1 V
    assert figures["s00_vgs_v"] == pytest.approx(1.9, abs=0.005)
    assert figures["s00_vmax_v"] == pytest.approx(1.9, abs=0.005)
    # Path node and bit node at -0.1 V below the grounded body
    assert figures["s00_fwd_v"] == pytest.approx(0.1, abs=0.005)
    assert figures["s00_offbit_vgs_v"] == pytest.approx(0.1, abs=0.005)


def test_gate_over_limit_ends_the_rating():
    figures = txstep.txstep(synthetic(gate_top_step=(2, 2.05)), FLO, RATIO)
    assert figures["s02_vmax_v"] == pytest.approx(2.15, abs=0.005)
    assert figures["rated_steps"] == 2
    assert figures["rated_dbm"] == pytest.approx(-27.0, abs=0.01)


def test_a_later_step_that_passes_again_does_not_count():
    figures = txstep.txstep(synthetic(gate_top_step=(1, 2.05)), FLO, RATIO)
    assert figures["rated_dbm"] == pytest.approx(-30.0, abs=0.01)


def test_isolation_below_twenty_ends_the_rating_in_either_order():
    assert txstep.txstep(synthetic(iso_db=(30, 29, 19, 27)), FLO, RATIO)["rated_dbm"] == pytest.approx(-27.0, abs=0.01)
    assert txstep.txstep(synthetic(iso_db=(30, 19, 29, 27)), FLO, RATIO)["rated_dbm"] == pytest.approx(-30.0, abs=0.01)


def test_forward_bias_ends_the_rating():
    figures = txstep.txstep(synthetic(node_low_step=(3, 0.35)), FLO, RATIO)
    assert figures["s03_fwd_v"] == pytest.approx(0.35, abs=0.005)
    assert figures["rated_steps"] == 3


def test_off_bit_turning_on_ends_the_rating():
    figures = txstep.txstep(synthetic(bit_low_step=(1, 0.32)), FLO, RATIO)
    assert figures["s01_offbit_vgs_v"] == pytest.approx(0.32, abs=0.005)
    assert figures["rated_steps"] == 1


def test_pfet_junction_above_supply():
    figures = txstep.txstep(synthetic(gate_top=1.8 + 0.31), FLO, RATIO)
    assert figures["s00_fwd_v"] == pytest.approx(0.31, abs=0.005)
    assert figures["rated_steps"] == 0
    assert figures["rated_dbm"] == pytest.approx(-33.0, abs=0.01)


def test_swapped_ports_move_isolation_to_loss():
    data = synthetic()
    data.columns["v(p2)"], data.columns["v(p3)"] = data.columns["v(p3)"], data.columns["v(p2)"]
    figures = txstep.txstep(data, FLO, RATIO)
    assert figures["s00_iso12_db"] == pytest.approx(2.0, abs=0.01)
    assert figures["rated_steps"] == 0


def test_steps_that_do_not_rise_fail():
    data = synthetic()
    data.columns["v(level)"] = data.columns["v(level)"][::-1].copy()
    data.columns["v(e1)"] = data.columns["v(e1)"][::-1].copy()
    with pytest.raises(RecordError):
        txstep.txstep(data, FLO, RATIO)


def test_source_off_its_set_level_fails():
    data = synthetic()
    data.columns["v(e1)"] = data.columns["v(e1)"] * 10 ** (0.5 / 20)
    with pytest.raises(RecordError):
        txstep.txstep(data, FLO, RATIO)


def write(path, data):
    names = ["time", *data.columns]
    rows = np.column_stack([data.time, *data.columns.values()])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9g")


def test_command_prints_the_rating(tmp_path, capsys):
    write(tmp_path / "txstep.dat", synthetic())
    assert main(["txstep", "--dir", str(tmp_path), "--flo", str(FLO), "--ratio", str(RATIO)]) == 0
    assert "rated_dbm = -21" in capsys.readouterr().out


def test_command_fails_on_a_missing_vector_and_a_cut_record(tmp_path):
    data = synthetic()
    del data.columns["x3"]
    write(tmp_path / "txstep.dat", data)
    assert main(["txstep", "--dir", str(tmp_path), "--flo", str(FLO), "--ratio", str(RATIO)]) == 1

    data = synthetic()
    keep = data.time < 200e-9
    write(tmp_path / "txstep.dat", Record("cut", data.time[keep], {k: v[keep] for k, v in data.columns.items()}))
    assert main(["txstep", "--dir", str(tmp_path), "--flo", str(FLO), "--ratio", str(RATIO)]) == 1
