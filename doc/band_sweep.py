#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# band_sweep.py: transistor band sweep at tt and its table
# ---------------------------------------------------------------------------
"""python3 doc/band_sweep.py [--run DIR] [--table FILE] [--table-only]

Runs the circ testbench at tt with the nominal code over every f_LO and ratio below, then writes
one line a point to the table. A point that printed no margin is written as failed, with the
reason that its run gave. `make sweep` runs it from the project's root.
"""

import argparse
import csv
import re
import resource
import shlex
import subprocess
import sys
import time
from pathlib import Path

FLOS_HZ = [1.25e8, 2e8, 3e8]
RATIOS  = [0.6, 0.7, 0.75, 0.8, 0.85, 0.9]
CODE    = 0
JOBS    = 4
FIGURES = ["loss13_db", "loss32_db", "iso12_db", "match3_db", "margin_db", "rotation"]
NOT_RUN = "no run of this point in the sweep"


class SweepError(Exception):
    """A sweep that did not run, or whose run cannot be read."""


def command(run):
    return ["signoff", "sim", "signoff/tumrin.toml", "circ", "--corner", "tt", "--samples", "0",
            "--at", "flo=" + ",".join(f"{flo:.0f}" for flo in FLOS_HZ),
            "--at", "ratio=" + ",".join(f"{ratio:g}" for ratio in RATIOS),
            "--at", f"code={CODE}", "-j", str(JOBS), "--out", str(run)]


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def simulate(run):
    """Runs the sweep into run and returns its CPU and wall seconds."""
    start = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run.parent / f"{run.name}.log", "w") as log:
        try:
            subprocess.run(command(run), stdout=log, stderr=subprocess.STDOUT, check=False)
        except FileNotFoundError:
            raise SweepError("signoff is not on PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, time.time() - start


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def parameters(deck):
    """flo and ratio as the run used them: the last .param line of each wins in ngspice."""
    found = {}
    for line in deck.read_text().splitlines():
        match = re.match(r"\.param\s+(flo|ratio)\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match:
            found[match[1].lower()] = float(match[2])
    if set(found) != {"flo", "ratio"}:
        raise SweepError(f"{deck}: no flo or ratio parameter")
    return found["flo"], found["ratio"]


def figures(folder):
    """Printed figures of one point, or the reason that it printed none."""
    post = folder / "post.log"
    if not post.is_file():
        return {}, reason_from_run(folder) or "the measure did not run"
    values, other = {}, []
    for line in post.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match[1]] = float(match[2])
        elif line.strip():
            other.append(line.strip())
    if "margin_db" in values and not other:
        return values, ""
    reason = "; ".join(other) or reason_from_run(folder) or "no margin printed"
    return values, reason.replace(f"{Path.cwd()}/", "")


def reason_from_run(folder):
    log = folder / "run.log"
    if not log.is_file():
        return "no simulation log"
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if "error" in line.lower()]
    return errors[-1] if errors else ""


def points(run):
    """Every point of the grid with its figures, or with the reason that it has none."""
    found = {}
    for deck in sorted((run / "spec" / "circ").glob("*/run.sp")):
        flo, ratio = parameters(deck)
        found[(round(flo), round(ratio, 6))] = deck.parent

    rows = []
    for flo in FLOS_HZ:
        for ratio in RATIOS:
            folder = found.get((round(flo), round(ratio, 6)))
            values, reason = figures(folder) if folder else ({}, NOT_RUN)
            rows.append({"flo_mhz": f"{flo / 1e6:g}", "ratio": f"{ratio:g}", "frf_mhz": f"{ratio * flo / 1e6:g}",
                         **{name: f"{values[name]:.4g}" if name in values and not reason else "" for name in FIGURES},
                         "status": "failed" if reason else "measured", "reason": reason})
    return rows


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def write(table, run, rows, cpu, wall):
    timing = f"{cpu:.0f} CPU-seconds, {wall:.0f} s wall" if cpu is not None else "not recorded by this writing"
    with open(table, "w", newline="") as out:
        out.write(f"# Generated by doc/band_sweep.py (make sweep) from the run in {run}: {shlex.join(command(run))}\n")
        out.write("# Transistors at tt, extracted core with fingers merged, clock path schematic. "
                  f"Run time {timing}.\n")
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="band_sweep.py")
    parser.add_argument("--run", type=Path, default=Path("build/sweep"))
    parser.add_argument("--table", type=Path, default=Path("doc/band_sweep.csv"))
    parser.add_argument("--table-only", action="store_true", help="tabulate an earlier run without simulating")
    args = parser.parse_args(argv)

    try:
        cpu = wall = None
        timing = args.run.parent / f"{args.run.name}.time"
        if not args.table_only:
            if args.run.exists():
                raise SweepError(f"{args.run} exists; remove it to run the sweep again")
            args.run.parent.mkdir(parents=True, exist_ok=True)
            cpu, wall = simulate(args.run)
            timing.write_text(f"{cpu:.1f} {wall:.1f}\n")
        elif timing.is_file():
            cpu, wall = (float(word) for word in timing.read_text().split())
        if not (args.run / "spec" / "circ").is_dir():
            raise SweepError(f"{args.run} holds no circ runs")
        rows = points(args.run)
    except SweepError as error:
        print(f"band_sweep: {error}", file=sys.stderr)
        return 1

    write(args.table, args.run, rows, cpu, wall)
    failed = [row for row in rows if row["status"] == "failed"]
    print(f"band_sweep: {len(rows)} points, {len(failed)} failed, written to {args.table}")
    for row in failed:
        print(f"  f_LO {row['flo_mhz']} MHz, ratio {row['ratio']}: {row['reason']}")

    # A point that never ran means the sweep itself broke, which is no result
    return 1 if any(row["reason"] == NOT_RUN for row in failed) else 0


if __name__ == "__main__":
    sys.exit(main())
