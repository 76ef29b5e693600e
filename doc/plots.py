#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py: datasheet plots from a sign-off run's records
# ---------------------------------------------------------------------------
"""Writes the datasheet's plots and tuning tables from build/signoff/tumrin.

The PNG files and doc/tuning_*.csv are generated: run `make plots` after
`signoff run signoff/tumrin.toml`. The S-parameter plot also reads the transistor
points of doc/band_sweep.csv (make sweep).
"""

import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import model  # noqa: E402
from meas import tones, txstep  # noqa: E402
from meas.__main__ import VECTORS  # noqa: E402
from meas.records import read  # noqa: E402

RUN = Path("build/signoff/tumrin/spec")
HERE = Path(__file__).resolve().parent
FLO = 2e8


def gates():
    record = read(RUN / "drv/tt_flo_200000000.0/drv.dat", VECTORS["drv"])
    end = record.time[-1]
    inside = record.time > end - 1.5 / FLO
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    for axis, bank in zip(axes, "ab"):
        for k in range(1, 5):
            axis.plot((record.time[inside] - end) * 1e9, record[f"gate_{bank}{k}"][inside], label=f"{bank.upper()}{k}")
        axis.set_ylabel(f"bank {bank.upper()} (V)")
        axis.legend(loc="right", fontsize=7, ncol=4)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time before the end of the run (ns)")
    figure.suptitle("Switch gates, tt, f_LO 200 MHz (extracted core, clock path schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(HERE / "gates_tt.png")


def wakeup():
    record = read(RUN / "tx/tt_flo_200000000.0_ratio_1.0/tone.dat", VECTORS["tx"])
    timeline = tones.Timeline(record, FLO, 1.0, wakeup=True, tail=True)
    period = timeline.period
    steady = tones.window_gain(record, timeline, "v(e1)", "v(p3)", *timeline.a)
    ends = np.arange(record.time[0] + period, timeline.enable + 60e-9, period / tones.WAKE_SLIDES)
    gains = [20 * np.log10(tones.window_gain(record, timeline, "v(e1)", "v(p3)", end - period, end) / steady) for end in ends]
    settled = tones.wakeup_ns(record, timeline)

    figure, axis = plt.subplots(figsize=(6, 2.8), dpi=100)
    axis.plot((ends - timeline.enable) * 1e9, gains, label="gain 1 to 3, one-period windows")
    axis.axhspan(-tones.WAKE_TOL_DB, tones.WAKE_TOL_DB, color="tab:green", alpha=0.2, label="0.5 dB of steady")
    axis.axvline(0, color="k", lw=0.8, label="EN rises")
    axis.axvline(settled, color="tab:red", lw=0.8, ls="--", label=f"wake-up {settled:.1f} ns")
    axis.set_xlabel("time after EN rises (ns)")
    axis.set_ylabel("gain against steady (dB)")
    axis.set_ylim(-40, 3)
    axis.legend(loc="lower right", fontsize=7)
    axis.grid(alpha=0.3)
    figure.suptitle("Wake-up at f_RF = f_LO = 200 MHz, tt (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(HERE / "wakeup_tt.png")


def tx_level():
    """Isolation, loss and the core's worst device voltages against the P1 level, from txstep at tt."""
    record = read(RUN / "txstep/tt_flo_200000000.0_ratio_0.8/txstep.dat", VECTORS["txstep"])
    figures = txstep.txstep(record, FLO, 0.8)
    count = sum(1 for name in figures if name.endswith("_level_dbm"))
    pick = lambda name: np.array([figures[f"s{step:02d}_{name}"] for step in range(count)])
    level = pick("level_dbm")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.4), dpi=100)
    upper.plot(level, pick("iso12_db"), "o-", label="isolation 1 to 2")
    upper.plot(level, pick("loss13_db"), "s-", label="loss 1 to 3")
    upper.axhline(txstep.ISOLATION_MIN_DB, color="tab:red", lw=0.8, ls="--")
    upper.set_ylabel("dB")
    upper.legend(loc="center left", fontsize=7)
    lower.plot(level, pick("vmax_v"), "o-", label="largest voltage between terminals")
    lower.plot(level, pick("fwd_v"), "s-", label="largest junction forward bias")
    lower.axhline(txstep.TERMINAL_MAX_V, color="tab:red", lw=0.8, ls="--")
    lower.axhline(txstep.FORWARD_MAX_V, color="tab:red", lw=0.8, ls=":")
    lower.set_ylabel("V")
    lower.set_xlabel("available power at P1 (dBm)")
    lower.legend(loc="center left", fontsize=7)
    for axis in (upper, lower):
        axis.axvline(figures["rated_dbm"], color="k", lw=0.8)
        axis.grid(alpha=0.3)
    figure.suptitle("TX level at f_RF = 0.8 f_LO, f_LO 200 MHz, tt (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(HERE / "txstep_tt.png")


# ---------------------------------------------------------------------------
# Model plots and tuning tables
# ---------------------------------------------------------------------------

def model_run(corner):
    folder = RUN / "model" / corner
    if not (folder / "params.json").is_file():
        raise SystemExit(f"{folder}/params.json is missing: run the sign-off first")
    return folder


def sweep_points(flo_mhz):
    with open(HERE / "band_sweep.csv") as table:
        rows = csv.DictReader(line for line in table if not line.startswith("#"))
        return [row for row in rows if float(row["flo_mhz"]) == flo_mhz and row["status"] == "measured"]


def sparams():
    params = model.params.load(model_run("tt") / "params.json")
    f_rf = np.linspace(100e6, 230e6, 53)
    curves = {name: [] for name in ("loss13_db", "loss32_db", "iso12_db", "match3_db")}
    for f in f_rf:
        figures = model.figures(params, FLO, f / FLO)
        for name in curves:
            curves[name].append(figures[name])

    points = sweep_points(FLO / 1e6)
    labels = {"loss13_db": "S31 (1 to 3)", "loss32_db": "S23 (3 to 2)", "iso12_db": "S21 (1 to 2)",
              "match3_db": "S33 (match)"}
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for (name, values), colour in zip(curves.items(), ("tab:blue", "tab:orange", "tab:red", "tab:green")):
        sign = 1 if name == "match3_db" else -1
        axis.plot(f_rf / 1e6, sign * np.array(values), color=colour, label=f"{labels[name]}, model")
        axis.plot([float(row["frf_mhz"]) for row in points], [sign * float(row[name]) for row in points],
                  "o", color=colour, ms=4)
    axis.plot([], [], "ok", ms=4, label="transistors (extracted core)")
    axis.set_xlabel("f_RF (MHz)")
    axis.set_ylabel("S-parameter (dB)")
    axis.set_ylim(-40, 0)
    axis.legend(loc="lower left", fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.suptitle("S-parameters at f_LO 200 MHz, code 0, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(HERE / "sparams_tt.png")


def sweep_against_model():
    """The model's figures at every measured point of the transistor band sweep (tt, code 0)."""
    params = model.params.load(model_run("tt") / "params.json")
    names = ("loss13_db", "loss32_db", "iso12_db", "match3_db", "margin_db")
    with open(HERE / "band_sweep_model.csv", "w", newline="") as out:
        out.write("# Generated by doc/plots.py (make plots): the model with the tt parameters of the sign-off run, "
                  "at each measured point of doc/band_sweep.csv\n")
        writer = csv.writer(out)
        writer.writerow(["flo_mhz", "ratio", *(f"{name}_transistors" for name in names),
                         *(f"{name}_model" for name in names)])
        for flo_mhz in (125, 200, 300):
            for row in sweep_points(flo_mhz):
                figures = model.figures(params, flo_mhz * 1e6, float(row["ratio"]))
                writer.writerow([flo_mhz, row["ratio"], *(row[name] for name in names),
                                 *(f"{figures[name]:.4g}" for name in names)])


def tuning_tables():
    """The model's code table at each corner, from the sign-off run's parameters; tt and the worst are kept."""
    tables = {}
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        params = model.params.load(model_run(corner) / "params.json")
        tables[corner] = [{name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()}
                          for row in model.band.code_table(params)]
    worst = min(tables, key=lambda corner: min(float(row["margin_db"]) for row in tables[corner]))
    for corner in ("tt", worst):
        with open(HERE / f"tuning_{corner}.csv", "w", newline="") as out:
            out.write(f"# Generated by doc/plots.py (make plots): the model's code table at {corner}, with the "
                      f"parameters that the sign-off run's model bench measured there\n")
            writer = csv.DictWriter(out, fieldnames=list(tables[corner][0]))
            writer.writeheader()
            writer.writerows(tables[corner])
    return tables, worst


def isolation_band(tables, worst):
    figure, axis = plt.subplots(figsize=(6, 3.0), dpi=100)
    for corner, style in (("tt", "o"), (worst, "s")):
        rows = tables[corner]
        axis.plot([float(row["flo_hz"]) / 1e6 for row in rows], [float(row["iso12_db"]) for row in rows],
                  style, ms=4, fillstyle="none", label=f"{corner}")
    codes = sorted({str(row["code"]) for rows in tables.values() for row in rows})
    axis.axhline(15, color="k", lw=0.8)
    axis.set_xlabel("f_LO of the chosen operating point (MHz)")
    axis.set_ylabel("isolation 1 to 2 (dB)")
    axis.set_ylim(10, 30)
    axis.legend(loc="lower right", fontsize=7)
    axis.grid(alpha=0.3)
    figure.suptitle(f"Isolation at the f_LO, ratio and code of the tuning table (code {', '.join(codes)}), model",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(HERE / "isolation_band.png")


if __name__ == "__main__":
    gates()
    wakeup()
    tx_level()
    sparams()
    sweep_against_model()
    isolation_band(*tuning_tables())
