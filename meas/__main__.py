# ---------------------------------------------------------------------------
# __main__.py: prints a testbench's figures after its run
# ---------------------------------------------------------------------------
"""python3 -m meas BENCH [--dir DIR | --record FILE] [--flo HZ] [--ratio R]

Reads the record of BENCH in DIR (default $SIGNOFF_DIR), or FILE, and prints "name = value" lines. flo and ratio
default to $SIGNOFF_FLO and $SIGNOFF_RATIO, which the sign-off rows set. Any failure exits 1.
"""

import argparse
import os
import sys

from . import clockstop, compression, gates, tones, txstep
from .records import STOP, RecordError, read

TONE = ["v(en)", "v(sw)", "v(vdd)", "i(vdd)", "v(e1)", "v(e3)", "v(p1)", "v(p2)", "v(p3)", STOP]
RECORDS = {"tx": "tone", "core": "tone", "ant": "tone", "circ": "tone"}
VECTORS = {
    "tx": [*TONE, "off"],
    "core": TONE,
    "ant": TONE,
    "circ": TONE,
    "p1db": ["v(en)", "v(step)", "v(e1)", "v(p3)", STOP],
    "drv": ["v(en)", "v(vdd)", *gates.GATES, STOP],
    "idle": ["v(en)", "v(vdd)", "v(ckon)", "ck", "ens", *gates.GATES, STOP],
    "txstep": txstep.VECTORS,
    "ckstop": ["v(en)", "v(ckon)", "ck", "v(e1)", "v(p2)", "v(p3)", *gates.GATES, STOP],
}


def figures(bench, path, flo, ratio):
    record = read(path, VECTORS[bench])
    if bench in ("tx", "core", "ant", "circ"):
        return getattr(tones, bench)(record, flo, ratio)
    if bench == "p1db":
        return compression.p1db_dbm(record, flo, ratio)
    if bench == "drv":
        return gates.drv(record, flo)
    if bench == "txstep":
        return txstep.txstep(record, flo, ratio)
    if bench == "ckstop":
        return clockstop.ckstop(record, flo, ratio)
    return gates.idle(record)


def number(text, name):
    if text is None:
        raise RecordError(f"{name} is not given")
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"{name} is '{text}', not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas")
    parser.add_argument("bench", choices=sorted(VECTORS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--record")
    parser.add_argument("--flo", default=os.environ.get("SIGNOFF_FLO"))
    parser.add_argument("--ratio", default=os.environ.get("SIGNOFF_RATIO"))
    args = parser.parse_args(argv)
    try:
        if not args.record and not args.dir:
            raise RecordError("no folder given and SIGNOFF_DIR is not set")
        path = args.record or os.path.join(args.dir, f"{RECORDS.get(args.bench, args.bench)}.dat")
        flo = number(args.flo, "flo") if args.bench != "idle" else 0.0
        ratio = number(args.ratio, "ratio") if args.bench not in ("idle", "drv") else 0.0
        values = figures(args.bench, path, flo, ratio)
    except RecordError as error:
        print(f"meas {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
