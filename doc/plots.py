#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py: datasheet plots from a sign-off run's records
# ---------------------------------------------------------------------------
"""Writes doc/gates_tt.png and doc/wakeup_tt.png from build/signoff/tumrin.

The PNG files are generated: run `make plots` after `signoff run signoff/tumrin.toml`.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import tones  # noqa: E402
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
    figure.suptitle("Switch gates, tt, f_LO 200 MHz (schematic)", fontsize=10)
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
    figure.suptitle("Wake-up at f_RF = f_LO = 200 MHz, tt (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(HERE / "wakeup_tt.png")


if __name__ == "__main__":
    gates()
    wakeup()
