# ---------------------------------------------------------------------------
# test_meas.py: known answers and bad records for meas
# ---------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import compression, gates, ports, tones
from meas.__main__ import VECTORS, main
from meas.records import Record, RecordError, read

CASES = Path(__file__).parent / "cases"
FLO = 2e8

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def record(name, bench):
    return read(CASES / name, VECTORS[bench])


def edited(tmp_path, name, edit):
    """A copy of a case with its text changed by edit."""
    path = tmp_path / name
    path.write_text(edit((CASES / name).read_text()))
    return path


def cut(data, until):
    """The record up to until, as if the deck had stopped there."""
    keep = data.time <= until
    return Record(data.path, data.time[keep], {name: values[keep] for name, values in data.columns.items()})


def mean_envelope_settling_ns(enable, tau, early_db, period, crossing):
    """Wake-up of a settling envelope read through one-period windows, from the envelope's mean."""
    step = 1e-12
    time = np.arange(0, enable + 20 * tau + 2 * period, step)
    envelope = cases.envelope(time, enable, tau, 10 ** (early_db / 20))
    total = np.cumsum(envelope) * step
    count = int(round(period / step))
    mean = (total[count:] - total[:-count]) / period
    outside = np.nonzero(np.abs(20 * np.log10(mean)) > tones.WAKE_TOL_DB)[0]
    return (time[count:][outside[-1] + 1] - crossing) * 1e9


# Tone benches

def test_tx_known_terms():
    figures = tones.tx(record("tx_ratio1.dat", "tx"), FLO, 1.0)
    assert figures["loss13_db"] == pytest.approx(-20 * np.log10(0.70 - 0.05), abs=0.01)
    assert figures["iso12_db"] == pytest.approx(-20 * np.log10(0.20 + 0.05), abs=0.01)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.10 + 0.02), abs=0.01)
    assert figures["power_mw"] == pytest.approx(5.4, abs=0.01)


def test_wakeup_known_settling_from_20db_low():
    data = record("tx_ratio1.dat", "tx")
    timeline = tones.Timeline(data, FLO, 1.0, wakeup=True)
    expected = mean_envelope_settling_ns(cases.SHORT["enable"], cases.TAU, cases.EARLY_DB, timeline.period, timeline.enable)
    wakeup = tones.wakeup_ns(data, timeline)

    # The reference reads the envelope's mean, where the measure reads a phasor, so one slide either way
    slide = timeline.period * 1e9 / tones.WAKE_SLIDES
    assert expected - slide <= wakeup <= expected + slide + 0.05


@pytest.mark.parametrize("early", [1.0, 2.0, 10 ** (-1 / 20), 10 ** (-5 / 20)])
def test_wakeup_fails_with_gain_before_enable(early):
    data = record("tx_ratio1.dat", "tx")
    timeline = tones.Timeline(data, FLO, 1.0, wakeup=True)
    steady = tones.window_gain(data, timeline, "v(e1)", "v(p3)", *timeline.a)
    before = data.time < timeline.enable
    now = tones.window_gain(data, timeline, "v(e1)", "v(p3)", timeline.enable - timeline.period, timeline.enable)
    data.columns["v(p3)"][before] *= early * steady / now
    with pytest.raises(RecordError, match="before EN"):
        tones.wakeup_ns(data, timeline)


def test_wakeup_fails_when_window_a_has_not_settled():
    # Settling with 60 ns from -40 dB truly reaches 0.5 dB 172.5 ns after EN, past the 150 ns limit
    with pytest.raises(RecordError, match="not settled"):
        tones.tx(record("tx_slow.dat", "tx"), FLO, 1.0)


def test_wakeup_check_sees_a_gain_falling_into_window_a():
    data = record("tx_ratio1.dat", "tx")
    timeline = tones.Timeline(data, FLO, 1.0, wakeup=True)
    after = data.time > timeline.enable
    data.columns["v(p3)"][after] *= 1 + 0.5 * np.exp(-(data.time[after] - timeline.enable) / 60e-9)
    with pytest.raises(RecordError, match="not settled"):
        tones.wakeup_ns(data, timeline)


def test_tx_at_ratio_08_on_the_deck_timeline():
    data = record("tx_ratio08.dat", "tx")
    timeline = tones.Timeline(data, FLO, 0.8, wakeup=True, tail=True)
    assert (timeline.a[1] - timeline.a[0]) == pytest.approx(3 * timeline.period)
    assert (timeline.b[1] - timeline.b[0]) == pytest.approx(2 * timeline.period)
    figures = tones.tx(data, FLO, 0.8)
    assert figures["loss13_db"] == pytest.approx(-20 * np.log10(0.70), abs=0.01)
    assert figures["iso12_db"] == pytest.approx(-20 * np.log10(0.20), abs=0.01)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.10), abs=0.01)
    expected = mean_envelope_settling_ns(cases.TX_DECK["enable"], cases.TAU, cases.EARLY_DB, timeline.period, timeline.enable)
    assert expected <= figures["wakeup_ns"] <= expected + timeline.period * 1e9 / tones.WAKE_SLIDES + 0.05
    assert figures["power_mw"] == pytest.approx(5.4, abs=0.01)


def test_tx_needs_a_common_period_before_enable():
    # EN at 20 ns lies inside the 25 ns common period of ratio 0.8
    data = record("tx_ratio08.dat", "tx")
    data.columns["v(en)"] = cases.ramp(data.time, 20e-9)
    with pytest.raises(RecordError, match="before EN"):
        tones.tx(data, FLO, 0.8)


def test_tx_refuses_a_common_period_beyond_its_span():
    with pytest.raises(RecordError, match="no whole period of 100 ns"):
        tones.tx(record("tx_ratio08.dat", "tx"), FLO, 0.85)


# Clock feedthrough

@pytest.mark.parametrize("name, count", [("tx_ratio1.dat", 6), ("tx_ratio08.dat", 3)])
def test_tx_feedthrough_known_levels(name, count):
    # Each port has its own level, 3 dB or more from the others, and P3 holds a large harmonic
    # above the count, so a factor of 2, a harmonic on the wrong port or one too many all fail
    ratio = 1.0 if "ratio1" in name else 0.8
    figures = tones.tx(record(name, "tx"), FLO, ratio)
    assert figures["ft_harmonics"] == count
    for port in (1, 2, 3):
        assert figures[f"ft_p{port}_dbm"] == pytest.approx(cases.feedthrough_dbm(f"v(p{port})", count=count), abs=0.05)


def test_tx_feedthrough_follows_a_harmonic_to_its_port():
    data = record("tx_ratio1.dat", "tx")
    tail = data.time >= cases.TX_SHORT["off"]
    moved = cases.tone(data.time[tail], cases.FEEDTHROUGH["v(p3)"][3], 3 * FLO)
    data.columns["v(p3)"][tail] -= moved
    data.columns["v(p2)"][tail] += moved
    figures = tones.tx(data, FLO, 1.0)
    p2 = 10 ** (cases.feedthrough_dbm("v(p2)") / 10) + abs(cases.FEEDTHROUGH["v(p3)"][3]) ** 2 / 100 * 1e3
    p3 = 10 ** (cases.feedthrough_dbm("v(p3)") / 10) - abs(cases.FEEDTHROUGH["v(p3)"][3]) ** 2 / 100 * 1e3
    assert figures["ft_p2_dbm"] == pytest.approx(10 * np.log10(p2), abs=0.05)
    assert figures["ft_p3_dbm"] == pytest.approx(10 * np.log10(p3), abs=0.05)
    assert figures["ft_p1_dbm"] == pytest.approx(cases.feedthrough_dbm("v(p1)"), abs=0.05)
    assert figures["ft_p2_h3_dbm"] == pytest.approx(10 * np.log10(0.009 ** 2 / 100 * 1e3), abs=0.05)
    assert figures["ft_p3_h3_dbm"] < -100
    assert figures["ft_harm_dbm"] == pytest.approx(figures["ft_p2_h3_dbm"], abs=1e-9)


def test_tx_feedthrough_each_harmonic_known():
    figures = tones.tx(record("tx_ratio1.dat", "tx"), FLO, 1.0)
    for port in (1, 2, 3):
        known = cases.FEEDTHROUGH[f"v(p{port})"]
        for order in range(1, 7):
            level = figures[f"ft_p{port}_h{order}_dbm"]
            if order in known:
                assert level == pytest.approx(10 * np.log10(abs(known[order]) ** 2 / 100 * 1e3), abs=0.05)
            else:
                assert level < -100
    assert "ft_p3_h7_dbm" not in figures and "ft_p3_h8_dbm" not in figures


def test_tx_feedthrough_worst_port_and_harmonic():
    # P3 has the largest sum (5 and 9 mV) and the largest harmonic (9 mV at 3 f_LO)
    figures = tones.tx(record("tx_ratio1.dat", "tx"), FLO, 1.0)
    assert figures["ft_port_dbm"] == pytest.approx(cases.feedthrough_dbm("v(p3)"), abs=0.05)
    assert figures["ft_harm_dbm"] == pytest.approx(10 * np.log10(0.009 ** 2 / 100 * 1e3), abs=0.05)


@pytest.mark.parametrize("port, volts, worst_port, worst_volts", [
    # 9.5 mV at 4 f_LO on P2 tops P3's 9 mV, while P2's sum stays below P3's
    ("v(p2)", 0.0095, "v(p3)", 0.0095),
    # 8.5 mV on P1 lifts its sum above P3's, while P3 keeps the largest harmonic
    ("v(p1)", 0.0085, "v(p1)", 0.009),
])
def test_tx_feedthrough_worst_sum_and_harmonic_on_different_ports(port, volts, worst_port, worst_volts):
    data = record("tx_ratio1.dat", "tx")
    tail = data.time >= cases.TX_SHORT["off"]
    data.columns[port][tail] += cases.tone(data.time[tail], volts, 4 * FLO)
    figures = tones.tx(data, FLO, 1.0)
    extra = volts ** 2 / 100 * 1e3 if port == worst_port else 0.0
    assert figures["ft_port_dbm"] == pytest.approx(10 * np.log10(10 ** (cases.feedthrough_dbm(worst_port) / 10) + extra), abs=0.05)
    assert figures["ft_harm_dbm"] == pytest.approx(10 * np.log10(worst_volts ** 2 / 100 * 1e3), abs=0.05)


@pytest.mark.parametrize("step, flo, count", [(20e-12, 2e8, 20), (20e-12, 1e8, 40), (20e-12, 3e8, 13), (100e-12, 2e8, 6)])
def test_feedthrough_harmonics_up_to_4_ghz_and_the_step(step, flo, count):
    time = np.arange(0, 50e-9, step)
    assert tones.harmonic_count(Record("none", time, {}), flo) == count


def test_tx_cut_before_the_tail_fails(tmp_path):
    lines = (CASES / "tx_ratio1.dat").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < cases.TX_SHORT["off"] + 5e-9]
    path = tmp_path / "cut.dat"
    path.write_text("\n".join([lines[0], *kept]) + "\n")
    with pytest.raises(RecordError, match="stop time"):
        read(path, VECTORS["tx"])


def test_tx_tail_with_no_whole_period_fails():
    # The tail ends 4 ns into its window, short of one 5 ns period of f_LO
    data = cut(record("tx_ratio1.dat", "tx"), cases.TX_SHORT["off"] + tones.TAIL_SETTLE_S + 4e-9)
    with pytest.raises(RecordError, match="no whole period of 5 ns"):
        tones.tx(data, FLO, 1.0)


def test_tx_without_the_tone_stopping_fails():
    data = record("tx_ratio1.dat", "tx")
    data.columns["off"] = np.zeros_like(data.time)
    with pytest.raises(RecordError, match="off never rises"):
        tones.tx(data, FLO, 1.0)


def test_tx_tone_left_on_in_the_tail_fails():
    data = record("tx_ratio1.dat", "tx")
    tail = data.time >= cases.TX_SHORT["off"]
    data.columns["v(e1)"][tail] = cases.tone(data.time[tail], cases.AMPLITUDE, FLO)
    with pytest.raises(RecordError, match="not off"):
        tones.tx(data, FLO, 1.0)


def test_core_reads_a_record_without_a_tail():
    data = record("tx_ratio1.dat", "tx")
    whole = cut(data, cases.TX_SHORT["off"])
    del whole.columns["off"]
    figures = tones.core(whole, FLO, 1.0)
    assert figures["loss13_db"] == pytest.approx(-20 * np.log10(0.70 - 0.05), abs=0.01)
    assert not any(name.startswith("ft_") for name in figures)


def test_ant_known_terms():
    figures = tones.ant(record("ant_ratio1.dat", "ant"), FLO, 1.0)
    assert figures["loss32_db"] == pytest.approx(-20 * np.log10(0.60 - 0.10), abs=0.01)
    assert figures["match3_db"] == pytest.approx(20 * np.log10(abs(1.2 * np.exp(0.1j) - 1) + 0.04), abs=0.01)
    assert figures["s13_db"] == pytest.approx(20 * np.log10(0.12), abs=0.01)


@pytest.mark.parametrize("name, flo, ratio", [("circ_ratio08.dat", 2e8, 0.8), ("circ_ratio085.dat", 2e8, 0.85),
                                              ("circ_ratio07_125.dat", 1.25e8, 0.7), ("circ_ratio085_300.dat", 3e8, 0.85)])
def test_circ_known_ports_and_margin(name, flo, ratio):
    figures = tones.circ(record(name, "circ"), flo, ratio)
    assert figures["loss13_db"] == pytest.approx(-20 * np.log10(0.80), abs=0.01)
    assert figures["iso12_db"] == pytest.approx(-20 * np.log10(0.02), abs=0.05)
    assert figures["loss32_db"] == pytest.approx(-20 * np.log10(0.76), abs=0.01)
    assert figures["match3_db"] == pytest.approx(-20.0, abs=0.01)
    assert figures["margin_db"] == pytest.approx(4.5 + 20 * np.log10(0.76), abs=0.01)
    assert figures["rotation"] == 1


def test_circ_windows_hold_whole_long_periods():
    timeline = tones.Timeline(record("circ_ratio085.dat", "circ"), FLO, 0.85)
    assert timeline.period == pytest.approx(100e-9)
    assert timeline.a == pytest.approx((timeline.switch - tones.GUARD_S - 100e-9, timeline.switch - tones.GUARD_S))
    assert timeline.b == pytest.approx((250e-9, 350e-9))


@pytest.mark.parametrize("name, flo, ratio, period, count_a, count_b", [("circ_ratio07_125.dat", 1.25e8, 0.7, 80e-9, 1, 1),
                                                                      ("circ_ratio085_300.dat", 3e8, 0.85, 20 / 3e8, 2, 1)])
def test_circ_reads_the_band_ends(name, flo, ratio, period, count_a, count_b):
    timeline = tones.Timeline(record(name, "circ"), flo, ratio)
    assert timeline.period == pytest.approx(period)
    assert timeline.a[1] - timeline.a[0] == pytest.approx(count_a * period)
    assert timeline.b[1] - timeline.b[0] == pytest.approx(count_b * period)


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


def test_flipped_supply_current_fails(tmp_path, capsys):
    data = record("tx_ratio1.dat", "tx")
    data.columns["i(vdd)"] = -data.columns["i(vdd)"]
    with pytest.raises(RecordError, match="wrong sign"):
        tones.tx(data, FLO, 1.0)

    lines = (CASES / "tx_ratio1.dat").read_text().splitlines()
    column = lines[0].split().index("i(vdd)")
    for number in range(1, len(lines)):
        words = lines[number].split()
        words[column] = f"{-float(words[column]):.7e}"
        lines[number] = " ".join(words)
    (tmp_path / "tone.dat").write_text("\n".join(lines) + "\n")
    assert main(["tx", "--dir", str(tmp_path), "--flo", "2e8", "--ratio", "1"]) == 1
    assert "power_mw" not in capsys.readouterr().out


def test_flipped_port_1_moves_the_match():
    # Negating P1 alone turns V/E = 0.55 into -0.55, so |2 a - 1| goes from 0.1 to 2.1
    data = record("tx_ratio1.dat", "tx")
    data.columns["v(p1)"] = -data.columns["v(p1)"]
    figures = tones.tx(data, FLO, 1.0)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(2.10 + 0.02), abs=0.01)
    assert figures["loss13_db"] == pytest.approx(-20 * np.log10(0.65), abs=0.01)


def test_flipped_port_3_moves_the_antenna_match():
    data = record("ant_ratio1.dat", "ant")
    data.columns["v(p3)"] = -data.columns["v(p3)"]
    figures = tones.ant(data, FLO, 1.0)
    assert figures["match3_db"] == pytest.approx(20 * np.log10(abs(-1.2 * np.exp(0.1j) - 1) + 0.04), abs=0.01)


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


def test_drv_edges_drifting_across_whole_periods_from_the_end_still_measure():
    # Every edge early by 25 ps at 7.5 ns, easing to 15 ps at 27.5 ns: gate_a3 then rises 5 ps
    # before 7.5 ns and 5 ps after 27.5 ns, whole periods back from the end less half a period,
    # where such a window would hold three of its rises and four of its falls
    data = record("drv_known.dat", "drv")
    early = 25e-12 - 0.5e-3 * (data.time - 7.5e-9)
    for name in gates.GATES:
        data.columns[name] = np.interp(data.time + early, data.time, data.columns[name])
    figures = gates.drv(data, FLO)
    assert figures["gap_ps"] == pytest.approx(50, abs=3)
    assert figures["edge_ps"] == pytest.approx(60, abs=2)


def test_drv_worst_in_either_bank():
    data = record("drv_known.dat", "drv")
    data.columns["gate_a2"], data.columns["gate_b3"] = data.columns["gate_b3"].copy(), data.columns["gate_a2"].copy()
    data.columns["gate_a3"], data.columns["gate_b4"] = data.columns["gate_b4"].copy(), data.columns["gate_a3"].copy()
    data.columns["gate_a1"], data.columns["gate_b2"] = data.columns["gate_b2"].copy(), data.columns["gate_a1"].copy()
    data.columns["gate_a4"], data.columns["gate_b1"] = data.columns["gate_b1"].copy(), data.columns["gate_a4"].copy()
    figures = gates.drv(data, FLO)
    assert figures["gap_ps"] == pytest.approx(50, abs=1)


@pytest.mark.parametrize("gap", [600, 700])
def test_drv_wide_gaps(gap):
    figures = gates.drv(record(f"drv_gap{gap}.dat", "drv"), FLO)
    assert figures["gap_ps"] == pytest.approx(gap, abs=1)
    assert figures["clear_ps"] == pytest.approx(gap - 2 * (0.5 - 0.55 / 1.8) * 75, abs=1)


def test_drv_late_gate_prints_gap_and_overlap():
    # gate_b3 700 ps late: 740 ps after B2 falls, and 660 ps into B4 at 50 %
    figures = gates.drv(record("drv_late700.dat", "drv"), FLO)
    assert figures["gap_ps"] == pytest.approx(740, abs=1)
    assert figures["clear_ps"] == pytest.approx(-660 - 2 * (0.5 - 0.55 / 1.8) * 75, abs=1)
    assert figures["skew_ps"] == pytest.approx(700, abs=1)


@pytest.mark.parametrize("name", ["drv_a2_on_ph3.dat", "drv_b2_on_ph2.dat"])
def test_drv_gate_on_wrong_phase_prints_gap_and_overlap(name):
    # The moved gate rises a quarter late, 1290 ps after the gate before it falls, and shares
    # its quarter with the gate after it, which rises 1210 ps before the moved gate falls
    figures = gates.drv(record(name, "drv"), FLO)
    assert figures["gap_ps"] == pytest.approx(1290, abs=1)
    assert figures["clear_ps"] == pytest.approx(-1210 - 2 * (0.5 - 0.55 / 1.8) * 75, abs=1)
    assert figures["skew_ps"] == pytest.approx(1250, abs=1)


def test_drv_swapped_gates_print_gap_and_overlap():
    data = record("drv_known.dat", "drv")
    data.columns["gate_a2"], data.columns["gate_a3"] = data.columns["gate_a3"].copy(), data.columns["gate_a2"].copy()
    figures = gates.drv(data, FLO)
    assert figures["gap_ps"] == pytest.approx(1290, abs=1)
    assert figures["clear_ps"] == pytest.approx(-2460 - 2 * (0.5 - 0.55 / 1.8) * 75, abs=1)


@pytest.mark.parametrize("above, below", [(0.03, 0.045), (0.06, 0.045)])
def test_drv_overshoot_above_and_below(above, below):
    # One gate 30 or 60 mV above VDD and another 45 mV below VSS, so either side can be the worst
    data = record("drv_known.dat", "drv")
    assert gates.drv(data, FLO)["overshoot_mv"] == pytest.approx(0, abs=1e-6)
    late = (data.time > 15e-9) & (data.time < 20e-9)
    high = late & (data.columns["gate_b2"] > 1.8 - 1e-9)
    low = late & (data.columns["gate_a4"] < 1e-9)
    data.columns["gate_b2"] = np.where(high, data.columns["gate_b2"] + above, data.columns["gate_b2"])
    assert gates.drv(data, FLO)["overshoot_mv"] == pytest.approx(above * 1e3, abs=0.01)
    data.columns["gate_a4"] = np.where(low, data.columns["gate_a4"] - below, data.columns["gate_a4"])
    assert gates.drv(data, FLO)["overshoot_mv"] == pytest.approx(max(above, below) * 1e3, abs=0.01)


def test_drv_overshoot_before_enable_is_not_counted():
    data = record("drv_known.dat", "drv")
    early = data.time < 1e-9
    data.columns["gate_b1"] = np.where(early, -0.2, data.columns["gate_b1"])
    assert gates.drv(data, FLO)["overshoot_mv"] == pytest.approx(0, abs=1e-6)

def test_drv_bank_b_on_bank_a_phases_fails():
    data = record("drv_known.dat", "drv")
    for k in range(1, 5):
        data.columns[f"gate_b{k}"] = data.columns[f"gate_a{k}"].copy()
    with pytest.raises(RecordError, match="bank B"):
        gates.drv(data, FLO)


def test_drv_extra_pulse_fails():
    data = record("drv_known.dat", "drv")
    glitch = (data.time > 17.6e-9) & (data.time < 17.8e-9)
    data.columns["gate_a1"] = np.where(glitch, 1.8, data.columns["gate_a1"])
    with pytest.raises(RecordError, match="rises and"):
        gates.drv(data, FLO)


def test_drv_fails_on_stuck_gate():
    data = record("drv_known.dat", "drv")
    data.columns["gate_a3"] = np.zeros_like(data.time)
    with pytest.raises(RecordError, match="rises and"):
        gates.drv(data, FLO)


# Idle

def test_idle_known():
    figures = gates.idle(record("idle_known.dat", "idle"))
    assert figures["gates_max_v"] == pytest.approx(0.05)
    assert figures["gates_up_v"] == pytest.approx(0.02)
    assert figures["gates_off_ns"] == pytest.approx(2.25, abs=0.01)
    assert figures["rx_edges"] == 4
    assert figures["ens_max_v"] == pytest.approx(0.03)


def test_idle_worst_window_in_either_order():
    data = record("idle_known.dat", "idle")
    data.columns["gate_b1"] = np.where((data.time > 50e-9) & (data.time < 60e-9), 0.07, data.columns["gate_b1"])
    assert gates.idle(data)["gates_max_v"] == pytest.approx(0.07)


def test_idle_ens_stuck_high_prints_its_level():
    assert gates.idle(record("idle_ens_high.dat", "idle"))["ens_max_v"] == pytest.approx(1.8)


def test_idle_ens_worst_in_either_order():
    data = record("idle_known.dat", "idle")
    data.columns["ens"] = np.where((data.time > 280e-9) & (data.time < 285e-9), 0.07, data.columns["ens"])
    assert gates.idle(data)["ens_max_v"] == pytest.approx(0.07)


@pytest.mark.parametrize("until, expected", [(274.5e-9, 0.03), (276e-9, 1.8)])
def test_idle_ens_read_from_5ns_after_en_falls(until, expected):
    data = record("idle_known.dat", "idle")
    data.columns["ens"] = np.where((data.time > 270e-9) & (data.time <= until), 1.8, data.columns["ens"])
    assert gates.idle(data)["ens_max_v"] == pytest.approx(expected)


# Compression

def tanh_p1db_dbm(limit, gain):
    """Input power at which the fundamental of limit tanh(0.5 gain e / limit) falls 1 dB below 0.5 gain e."""
    phase = 2 * np.pi * np.arange(4096) / 4096

    def compression_db(dbm):
        emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))
        out = limit * np.tanh(0.5 * gain * emf * np.sin(phase) / limit)
        return 20 * np.log10(2 * np.mean(out * np.sin(phase)) / (0.5 * gain * emf))

    low, high = -30.0, 20.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if compression_db(middle) > -1 else (low, middle)
    return 0.5 * (low + high)


def test_p1db_known():
    figures = compression.p1db_dbm(record("p1db_known.dat", "p1db"), FLO, 1.0)
    assert figures["p1db_dbm"] == pytest.approx(0.5, abs=0.02)
    assert figures["gain13_db"] == pytest.approx(20 * np.log10(0.6), abs=0.01)


def test_p1db_tanh_limiter():
    truth = tanh_p1db_dbm(cases.LIMIT_V, cases.GAIN)
    assert -1.0 < truth < 0.5
    figures = compression.p1db_dbm(record("p1db_tanh.dat", "p1db"), FLO, 1.0)
    assert figures["p1db_dbm"] == pytest.approx(truth, abs=0.2)
    assert figures["gain13_db"] == pytest.approx(20 * np.log10(cases.GAIN), abs=0.05)


@pytest.mark.parametrize("name", ["p1db_compressed.dat", "p1db_first.dat"])
def test_p1db_fails_when_the_sweep_starts_compressed(name):
    with pytest.raises(RecordError, match="first two steps"):
        compression.p1db_dbm(record(name, "p1db"), FLO, 1.0)


def test_p1db_fails_without_compression():
    with pytest.raises(RecordError, match="without 1 dB"):
        compression.p1db_dbm(record("p1db_flat.dat", "p1db"), FLO, 1.0)


# Bad records

def test_cut_inside_a_line_fails(tmp_path):
    path = edited(tmp_path, "tx_ratio1.dat", lambda text: text[: len(text) - 40])
    with pytest.raises(RecordError, match="newline"):
        read(path, VECTORS["tx"])


def test_cut_inside_the_last_number_fails(tmp_path):
    text = (CASES / "tx_ratio1.dat").read_text()
    cut = text[: len(text) - 5]
    assert len(cut.splitlines()[-1].split()) == len(text.splitlines()[0].split())
    float(cut.split()[-1])
    path = tmp_path / "cut.dat"
    path.write_text(cut)
    with pytest.raises(RecordError, match="newline"):
        read(path, VECTORS["tx"])


def test_cut_at_a_line_inside_window_b_fails(tmp_path):
    lines = (CASES / "tx_ratio1.dat").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 170e-9]
    path = tmp_path / "cut.dat"
    path.write_text("\n".join([lines[0], *kept]) + "\n")
    with pytest.raises(RecordError, match="stop time"):
        read(path, VECTORS["tx"])


def with_lines(text, edit):
    lines = text.splitlines()
    edit(lines)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_nan_and_inf_fail(tmp_path, word):
    def put(lines):
        words = lines[800].split()
        words[7] = word
        lines[800] = " ".join(words)

    path = edited(tmp_path, "tx_ratio1.dat", lambda text: with_lines(text, put))
    with pytest.raises(RecordError, match="not finite"):
        read(path, VECTORS["tx"])


def test_garbled_value_fails(tmp_path):
    path = edited(tmp_path, "tx_ratio1.dat", lambda text: text.replace("e-", "x-", 1).replace("e+", "x+", 1) if "x" not in text else text)
    with pytest.raises(RecordError, match="not a number"):
        read(path, VECTORS["tx"])


# A port, or the stop time that shows a whole record
@pytest.mark.parametrize("name", ["v(p3)", "v(tstop)"])
def test_missing_vector_fails(tmp_path, name):
    path = edited(tmp_path, "tx_ratio1.dat", lambda text: text.replace(name, "v(other)", 1))
    with pytest.raises(RecordError, match="no vector"):
        read(path, VECTORS["tx"])


def test_uneven_step_fails(tmp_path):
    path = edited(tmp_path, "tx_ratio1.dat", lambda text: with_lines(text, lambda lines: lines.pop(500)))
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
