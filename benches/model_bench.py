#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py: model bench, block parameters against the transistors
# ---------------------------------------------------------------------------
"""python3 benches/model_bench.py, the command of the bench model, which signoff runs at each corner."""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from model import ParameterError  # noqa: E402
from meas import blocks  # noqa: E402
from meas.records import RecordError, read  # noqa: E402

FLO = 2e8
RATIOS = {"": 1.0, "_08": 0.8}      # figure suffix, f_RF / f_LO
BAND_ENDS = {"low": (1.25e8, 0.7), "high": (3e8, 0.85)}   # f_LO, ratio of rows circ_low and circ_high
CODES = range(8)
R_PORT = 50.0
TX_RECORD = "tone.dat"

# Lines of an ngspice log that void its run
FAILED = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
                    r"is not a valid .* line|unknown subckt|could not find|is not available or has zero length", re.IGNORECASE)


class BenchError(Exception):
    """A deck that could not be written or run."""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def environment():
    names = ["DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP"]
    if missing := [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this script as the command of the bench model")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def inlined(path, parents=()):
    """The lines of a deck file with its .include files read in, each from its own folder."""
    path = path.resolve()
    if path in parents:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"{path}: no such file" + f" (included by {parents[-1]})" * bool(parents))
    lines = []
    for line in path.read_text().splitlines():
        if re.match(r"\s*\.lib\b", line, re.IGNORECASE):
            raise BenchError(f"{path}: '{line.strip()}': the corner's models come from $SIGNOFF_HEADER alone")
        found = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.IGNORECASE)
        lines += inlined(path.parent / found[1], (*parents, path)) if found else [line]
    return lines


def subcircuits(lines):
    return {match[1].lower() for line in lines if (match := re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE))}


def flat_probes(lines, netlist):
    """Inner nets probed through an instance of a flat extraction, x1.n written as x1_n.

    signoff does the same for plain decks. A net of the whole IP's extraction keeps its schematic
    path with underscores, so v(xdut.xcore.sa1) is v(xdut.xcore_sa1) there.
    """
    names = set(re.findall(r"[\w.]+", netlist.lower()))

    def flat(match):
        instance, inner = match[1], match[2]
        joined = inner.replace(".", "_")
        return f"{instance}.{joined}" if joined.lower() in names else match[0]

    return [re.sub(r"\b(xdut)\.((?:\w+\.)+\w+)", flat, line) for line in lines]


def without(lines, names):
    """The lines less the definitions of the named subcircuits, each marked by a comment."""
    kept, skipping = [], None
    for line in lines:
        opened = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if skipping is None and opened and opened[1].lower() in names:
            skipping = opened[1]
            kept.append(f"* {skipping} comes from the sign-off netlist")
        elif skipping is None:
            kept.append(line)
        elif re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            skipping = None
    if skipping is not None:
        raise BenchError(f".subckt {skipping} has no .ends")
    return kept


def write_deck(folder, source, env, params):
    """The deck at source, its title first, then the corner, the cells, its body and the parameters.

    ngspice keeps the first definition of a subcircuit, so the deck's own copy of a cell of the
    netlist (the schematic of a drawn block) is dropped, as the sign-off tool drops it from a
    plain deck. ngspice keeps the last value of a parameter, so the parameters follow the body
    (before its .end) and override its defaults.
    """
    title, *body = inlined(source)
    netlist = Path(env["netlist"])
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no such netlist")
    text = netlist.read_text()
    body = flat_probes(without(body, subcircuits(text.splitlines())), text)
    end = [line for line in body if line.strip().lower() == ".end"]
    body = [line for line in body if line.strip().lower() != ".end"]
    lines = [title, f".include {env['header']}", f".include {netlist}"] + body
    lines += [f".param {name}={value:g}" for name, value in params.items()]
    path = folder / source.name
    path.write_text("\n".join(lines + end) + "\n")
    return path


def simulate(deck, outputs, static=False):
    """Run one deck in its folder, and check its log and the files that it must write.

    A static deck's figures rest on its operating points, so there ngspice's transient fallback
    for an operating point that did not converge is an error.
    """
    folder = deck.parent
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if failed := [line.strip() for line in text.splitlines() if FAILED.search(line)]:
        raise BenchError(f"{deck.name}: ngspice: {failed[0]} (see {log})")
    if done.returncode:
        raise BenchError(f"{deck.name}: ngspice exited with {done.returncode} (see {log})")
    if static and "transient op" in text.lower():
        raise BenchError(f"{deck.name}: an operating point converged only by the transient fallback (see {log})")
    if missing := [name for name in outputs if not (folder / name).is_file()]:
        raise BenchError(f"{deck.name} wrote no {', '.join(missing)} (see {log})")
    return text


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def parameters(folder, env):
    vdd = float(env["vdd"])
    sweep_op = blocks.table(folder / "sweep_op.txt", ["path_on"])
    sweep_ac = blocks.table(folder / "sweep_ac.txt", blocks.SWEEP_AC)
    offcap = blocks.table(folder / "offcap.txt", blocks.OFFCAP, count=10)
    switch = blocks.switches(sweep_op, sweep_ac, offcap, vdd)
    caps = blocks.capacitances(blocks.table(folder / "caps.txt", blocks.CAPS, count=8), offcap, switch["c_off"])
    gates = blocks.timing(read(folder / "gates.dat", ["v(en)", "v(vdd)", *blocks.GATE_NAMES.values(), "v(tstop)"]), FLO)

    # One threshold and one off capacitance serve every switch in the model
    return {
        "corner": env["corner"], "vdd": vdd, "temp_c": float(env["temp"]), "r_port": R_PORT,
        "switch": {"ron": {name: float(switch["ron"][name]) for name in blocks.SWITCHES},
                   "vth": float(np.mean(list(switch["vth"].values()))),
                   "c_off": float(np.mean(list(switch["c_off"].values())))},
        "gates": {"flo": FLO, "rise": gates["rise"], "fall": gates["fall"], "edge": gates["edge"]},
        "c_path": caps["c_path"],
        "c_node": caps["c_node"],
        "bank": caps["bank"],
    }, gates


def transistor_figures(folder):
    done = subprocess.run([sys.executable, "-m", "meas", "tx", "--dir", str(folder), "--flo", f"{FLO:g}", "--ratio", "1"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"meas tx: {done.stderr.strip() or 'failed'}")
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"meas tx printed '{line}', which is no figure") from None
    if "loss13_db" not in figures:
        raise BenchError("meas tx printed no loss13_db")
    return figures


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run():
    env = environment()
    folder = Path(env["dir"])
    benches = ROOT / "benches"

    # Block decks, then the whole circuit
    for name, outputs in (("switch.sp", ["sweep_op.txt", "sweep_ac.txt", "offcap.txt"]), ("caps.sp", ["caps.txt"])):
        simulate(write_deck(folder, benches / "model" / name, env, {}), outputs, static=True)
    simulate(write_deck(folder, benches / "model" / "gates.sp", env, {"flo": FLO}), ["gates.dat"])
    params, gates = parameters(folder, env)
    (folder / "params.json").write_text(json.dumps(params, indent=2) + "\n")
    params = model.params.check(params)

    simulate(write_deck(folder, benches / "tx.sp", env, {"flo": FLO, "ratio": 1.0}), [TX_RECORD])
    measured = transistor_figures(folder)

    # Model at the tx deck's tone, and at the operating tone
    figures = {}
    for suffix, ratio in RATIOS.items():
        for name, value in model.figures(params, FLO, ratio, code=0).items():
            figures[f"model_{name.removesuffix('_db')}{suffix}_db"] = value
    figures["tx_loss13_db"] = measured["loss13_db"]
    figures["tx_iso12_db"] = measured["iso12_db"]
    figures["loss_err_db"] = abs(figures["model_loss13_db"] - measured["loss13_db"])
    figures["iso20_band_pct"] = model.band.iso20_band_pct(params, flo=FLO, code=0)
    figures["nf32_est_db"] = model.noise.nf32_db(params, FLO, RATIOS["_08"], code=0)

    # Best code at each band-end row's operating point
    for end, (flo, ratio) in BAND_ENDS.items():
        margins = [model.figures(params, flo, ratio, code=code)["margin_db"] for code in CODES]
        figures[f"code_{end}"] = float(np.argmax(margins))
        figures[f"model_margin_{end}_db"] = max(margins)

    # Block figures behind the model
    figures["ron_max_ohm"] = max(params["switch"]["ron"].values())
    figures["vth_v"] = params["switch"]["vth"]
    figures["gate_gap_ps"] = blocks.handover_gap(gates) * 1e12
    figures["gate_edge_ps"] = gates["edge"] * 1e12
    figures["c_path_pf"] = float(np.mean(params["c_path"])) * 1e12

    # CPU time of the decks and of this script, the model included
    for name, who in (("spice", resource.RUSAGE_CHILDREN), ("python", resource.RUSAGE_SELF)):
        usage = resource.getrusage(who)
        figures[f"cpu_{name}_s"] = usage.ru_utime + usage.ru_stime
    return figures


def main():
    try:
        figures = run()
    except (BenchError, RecordError, ParameterError, ArithmeticError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
