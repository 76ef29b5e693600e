# ---------------------------------------------------------------------------
# blocks.py: model parameters from the core's block testbenches
# ---------------------------------------------------------------------------
"""The switch and caps decks hold the core's gates static and append one row a run to their tables.

Each run drives one port with 1 V AC while the other ports are held at 0 V, and its row carries
tags (the port driven, the switch or tuning bit turned on) beside the port currents and the path
nodes X1 to X4. Where two runs differ only in one switch, every node but one X node and the held
ports keeps its voltage, so the change in a port's current over the change at that node is the
coupling between them. The gates deck is a transient of the clock path and core.
"""

import numpy as np

from .records import RecordError, crossings

SWITCHES = [f"{bank}{k}" for bank in "ab" for k in range(1, 5)]
PATHS = range(1, 5)
BITS = range(3)
GATE_NAMES = {name: f"gate_{name}" for name in SWITCHES}

MOVED_MIN_V = 0.1       # a node that a switch ties to a port moves at least this much
OFF_SHARE = 0.01        # conductance at 0 V gate against that at vdd
TOP_TOL = 1e-3          # last point of the threshold sweep against vdd, as a share
STEADY_S = 15e-9        # steady window of the gates deck
SPREAD_S = 5e-12        # a gate's edges within the window must agree to this


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def _columns(header, words, where):
    """One row by name. A name written twice in a row is the real and imaginary part of one vector."""
    if len(words) != len(header):
        raise RecordError(f"{where}: {len(words)} values where {len(header)} are named")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise RecordError(f"{where}: a value is not a number") from None
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{where}: a value is not finite")
    row, index = {}, 0
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            row[name] = complex(values[index], values[index + 1])
            index += 2
        else:
            row[name] = values[index]
            index += 1
    return row


def table(path, names, count=None):
    """Rows of a table that ngspice's wrdata appended to, run by run; each must hold every name."""
    try:
        text = open(path).read()
    except OSError:
        raise RecordError(f"{path}: no such table") from None
    if not text.endswith("\n"):
        raise RecordError(f"{path}: the last line has no newline, so the table was cut short")

    rows, header = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            float(words[0])
        except ValueError:
            header = words
            continue
        if header is None:
            raise RecordError(f"{path}:{number}: values before any names")
        row = _columns(header, words, f"{path}:{number}")
        if missing := [name for name in names if name.lower() not in row]:
            raise RecordError(f"{path}:{number}: no vector {', '.join(missing)}")
        rows.append(row)
    if not rows:
        raise RecordError(f"{path}: no rows")
    if count is not None and len(rows) != count:
        raise RecordError(f"{path}: {len(rows)} rows where the deck writes {count}")
    return rows


def _tag(row, name):
    value = row[name]
    if isinstance(value, complex) or value != round(value):
        raise RecordError(f"the tag {name} is {value}, not a whole number")
    return int(round(value))


def pick(rows, **tags):
    """The one row whose tags are these."""
    found = [row for row in rows if all(_tag(row, name) == value for name, value in tags.items())]
    if len(found) != 1:
        raise RecordError(f"{len(found)} rows with {', '.join(f'{name} {value}' for name, value in tags.items())}, where one is needed")
    return found[0]


def _into(row, port):
    """Current into the core at a port. ngspice counts a source's current into its positive node."""
    return -row[f"i(vp{port})"]


def _omega(row):
    return 2 * np.pi * row["frequency"]


def coupling(reference, changed, port, node, what):
    """Capacitance between a port and a node that alone moved between two runs: -Im(dI/dV) / omega."""
    moved = changed[node] - reference[node]
    if abs(moved) < MOVED_MIN_V:
        raise RecordError(f"{what}: {node} moved by {abs(moved):.3g} V between the runs, so its switch did not close")
    if changed["frequency"] != reference["frequency"]:
        raise RecordError(f"{what}: the two runs are at different frequencies")
    return float(-np.imag((_into(changed, port) - _into(reference, port)) / moved) / _omega(reference))


# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------

SWEEP_OP = ["path_on", "v(vddc)"] + [f"v(xcore.s{name})" for name in SWITCHES]
SWEEP_AC = ["frequency", "path_on", "v(p1)", "v(p2)", "i(vp2)"] + [f"v(xcore.x{k})" for k in PATHS]
OFFCAP = ["frequency", "drive", "on_a", "on_b", "i(vp1)", "i(vp2)", "i(vp3)"] + [f"v(xcore.x{k})" for k in PATHS]


def _sweep(op_rows, ac_rows, path):
    gates = [row for row in op_rows if _tag(row, "path_on") == path]
    runs = [row for row in ac_rows if _tag(row, "path_on") == path]
    if len(gates) < 3 or len(gates) != len(runs):
        raise RecordError(f"path {path}: {len(gates)} operating points and {len(runs)} AC runs in the threshold sweep")
    return gates, runs


def threshold(gate, conductance, vdd):
    """Gate voltage of the linear conductance from vth to vdd that passes the same charge over the sweep.

    The conductance is concave above threshold, so a line through its foot would understate it.
    Equal area keeps the integral of conductance over a linear gate edge.
    """
    gate, conductance = np.asarray(gate, float), np.asarray(conductance, float)
    if np.any(np.diff(gate) <= 0):
        raise RecordError("the gate voltage does not rise through the threshold sweep")
    if abs(gate[-1] - vdd) > TOP_TOL * vdd:
        raise RecordError(f"the threshold sweep ends at {gate[-1]:.4g} V, not at vdd ({vdd:g} V)")
    if gate[0] > 0.05 * vdd:
        raise RecordError(f"the threshold sweep starts at {gate[0]:.3g} V, above the switch's threshold region")
    on = conductance[-1]
    if on <= 0 or conductance[0] > OFF_SHARE * on:
        raise RecordError(f"the switch conducts {conductance[0]:.3g} S at {gate[0]:.3g} V and {on:.3g} S at vdd, so it does not turn off and on")
    area = float(np.sum(np.diff(gate) * (conductance[1:] + conductance[:-1]) / 2))
    return vdd - 2 * area / on


def switches(op_rows, ac_rows, offcap_rows, vdd):
    """On resistance and equal-area threshold of each switch, and off capacitance of each."""
    ron, vth = {}, {}
    for path in PATHS:
        gates, runs = _sweep(op_rows, ac_rows, path)
        current = np.array([row["i(vp2)"] for row in runs])
        node = np.array([row[f"v(xcore.x{path})"] for row in runs])
        drops = {f"a{path}": np.array([row["v(p1)"] for row in runs]) - node,
                 f"b{path}": node - np.array([row["v(p2)"] for row in runs])}
        for name, drop in drops.items():
            if np.any(drop == 0):
                raise RecordError(f"switch {name}: no voltage across it in the threshold sweep")
            conductance = np.real(current / drop)
            vth[name] = threshold([row[f"v(xcore.s{name})"] for row in gates], conductance, vdd)
            ron[name] = 1 / conductance[-1]

    # Off capacitance: port 2 driven and B k closed for switch A k, port 1 and A k for B k
    c_off = {}
    for bank, drive, sensed, closed in (("a", 2, 1, "on_b"), ("b", 1, 2, "on_a")):
        reference = pick(offcap_rows, drive=drive, on_a=0, on_b=0)
        for path in PATHS:
            changed = pick(offcap_rows, drive=drive, **{"on_a": 0, "on_b": 0, closed: path})
            c_off[f"{bank}{path}"] = coupling(reference, changed, sensed, f"v(xcore.x{path})", f"switch {bank}{path}")
    return {"ron": ron, "vth": vth, "c_off": c_off}


# ---------------------------------------------------------------------------
# Capacitances
# ---------------------------------------------------------------------------

CAPS = ["frequency", "on_a", "code", "i(vp1)", "i(vp2)", "i(vp3)"] + [f"v(xcore.x{k})" for k in PATHS] + [f"v(xcore.xtune_n{bit})" for bit in BITS]


def _bank_node(bit):
    return f"v(xcore.xtune_n{bit})"


def capacitances(caps_rows, offcap_rows, c_off):
    """Path, node and bank capacitances, and the on resistance of each tuning bit.

    A node's capacitance is its admittance to ground and the held ports, less its branches to the
    other nodes of the model (path capacitors, off switches, tuning bits).
    """
    reference = pick(caps_rows, on_a=0, code=0)
    omega = _omega(reference)

    # Path capacitors: A k closed ties X k to the held P1
    c_path = [coupling(reference, pick(caps_rows, on_a=path, code=0), 3, f"v(xcore.x{path})", f"path {path}") for path in PATHS]

    # Tuning bits: the MIM from the change at P3, the switch from the MIM's current
    c_bit, ron_bit, c_off_bit = [], [], []
    for bit in BITS:
        node = _bank_node(bit)
        changed = pick(caps_rows, on_a=0, code=1 << bit)
        c_bit.append(coupling(reference, changed, 3, node, f"tuning bit {bit}"))

        def beneath(row):
            """Admittance from the bit's bottom plate to ground, from the current through its MIM."""
            if abs(row[node]) == 0:
                raise RecordError(f"tuning bit {bit}: its bottom plate does not move")
            return 1j * omega * c_bit[-1] * (1 - row[node]) / row[node]

        on = beneath(changed).real
        if on <= 0:
            raise RecordError(f"tuning bit {bit}: its switch shows {on:.3g} S when on")
        ron_bit.append(1 / on)
        c_off_bit.append(float(beneath(reference).imag / omega))

    # Nodes
    c_node = {}
    for port, drive, bank in ((1, 1, "a"), (2, 2, "b")):
        row = pick(offcap_rows, drive=drive, on_a=0, on_b=0)
        switched = [c_off[f"{bank}{path}"] for path in PATHS]
        own = _into(row, port) + 1j * _omega(row) * sum(c * row[f"v(xcore.x{path})"] for c, path in zip(switched, PATHS))
        c_node[f"p{port}"] = float(own.imag / _omega(row) - sum(switched))
    own = _into(reference, 3) + 1j * omega * (sum(c * reference[f"v(xcore.x{path})"] for c, path in zip(c_path, PATHS))
                                              + sum(c * reference[_bank_node(bit)] for c, bit in zip(c_bit, BITS)))
    c_node["p3"] = float(own.imag / omega - sum(c_path) - sum(c_bit))
    for path, c in zip(PATHS, c_path):
        node = reference[f"v(xcore.x{path})"]
        through = 1j * omega * c * (1 - node) / node
        c_node[f"x{path}"] = float(through.imag / omega - c_off[f"a{path}"] - c_off[f"b{path}"])

    if bad := [name for name, value in c_node.items() if value <= 0]:
        raise RecordError(f"the node capacitance of {', '.join(bad)} comes out zero or negative")
    return {"c_path": c_path, "c_node": c_node, "bank": {"c_bit": c_bit, "ron_bit": ron_bit, "c_off_bit": c_off_bit}}


# ---------------------------------------------------------------------------
# Gate timing
# ---------------------------------------------------------------------------

def _circular_mean(times, period):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times) / period)))
    return float(np.mod(angle * period / (2 * np.pi), period))


def _wrapped(times, centre, period):
    return np.mod(np.asarray(times) - centre + period / 2, period) - period / 2


def timing(record, flo):
    """50 % rise and fall times of each gate within one period, from the start of the steady window.

    The window is the last whole periods of STEADY_S that end half a period before the record does.
    Each time is the circular mean over the window's periods, so it lies in [0, 1/flo).
    """
    if not flo > 0:
        raise RecordError(f"f_LO is {flo}, and must be positive")
    period = 1 / flo
    vdd = float(np.mean(record["v(vdd)"][-100:]))
    end = record.time[-1] - period / 2
    count = int(np.floor(STEADY_S * flo * (1 + 1e-9)))
    start = end - count * period
    if count < 2:
        raise RecordError(f"the steady window holds {count} periods")

    # Steady means a whole period of switching before the window
    enable = crossings(record.time, record["v(en)"], 0.5 * vdd, True)
    if not len(enable):
        raise RecordError(f"{record.path}: EN never rises")
    rises = np.concatenate([crossings(record.time, record[GATE_NAMES[name]], 0.5 * vdd, True) for name in SWITCHES])
    rises = rises[rises > enable[0]]
    if not len(rises) or rises.min() + period > start:
        raise RecordError(f"{record.path}: the gates do not switch for a whole period before the steady window")

    rise, fall, widths = {}, {}, []
    for name in SWITCHES:
        values = record[GATE_NAMES[name]]
        for edge, found in (("rise", rise), ("fall", fall)):
            times = crossings(record.time, values, 0.5 * vdd, edge == "rise")
            times = times[(times >= start) & (times < end)]
            if len(times) != count:
                raise RecordError(f"{record.path}: gate {name} has {len(times)} {edge}s through {0.5 * vdd:g} V in {count} periods")
            offsets = np.mod(times - start, period)
            centre = _circular_mean(offsets, period)
            if np.ptp(_wrapped(offsets, centre, period)) > SPREAD_S:
                raise RecordError(f"{record.path}: gate {name}'s {edge}s spread over {np.ptp(_wrapped(offsets, centre, period)) * 1e12:.1f} ps, so it is not steady")
            found[name] = centre

        # 10 to 90 % time of each edge that starts in the window
        for rising in (True, False):
            first_level, second_level = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
            begins = crossings(record.time, values, first_level, rising)
            ends = crossings(record.time, values, second_level, rising)
            for begin in begins[(begins >= start) & (begins < end)]:
                after = ends[ends > begin]
                if not len(after) or after[0] - begin > period / 4:
                    raise RecordError(f"{record.path}: gate {name} does not complete an edge begun at {begin * 1e9:.3f} ns")
                widths.append(after[0] - begin)
    if len(widths) != 16 * count:
        raise RecordError(f"{record.path}: {len(widths)} whole edges in {count} periods")
    return {"flo": flo, "rise": rise, "fall": fall, "edge": float(np.mean(widths)), "edge_max": float(np.max(widths))}


def handover_gap(timing_figures):
    """Widest time at 50 % from a gate's fall to the rise of the next gate in its bank."""
    period = 1 / timing_figures["flo"]
    gaps = []
    for bank in "ab":
        for k in PATHS:
            following = f"{bank}{k % 4 + 1}"
            gap = timing_figures["rise"][following] - timing_figures["fall"][f"{bank}{k}"]
            gaps.append(float(np.mod(gap + period / 2, period) - period / 2))
    return max(gaps)
