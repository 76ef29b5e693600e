# ---------------------------------------------------------------------------
# params.py: parameter sets measured on the transistors
# ---------------------------------------------------------------------------
"""A parameter set is JSON in SI units. Every key below must be present, and no other.

The gate times are the 50 % crossings of each switch gate within one period of gates.flo, from any
common reference. They must follow the phase map: bank A gate k is high in quarter k and bank B
gate k in quarter k - 1, each edge within an eighth of a period of its quarter boundary once the
common delay is removed.
"""

import copy
import json
import math

SWITCHES = [f"{bank}{k}" for bank in "ab" for k in range(1, 5)]
NODES = ["p1", "p2", "p3", "x1", "x2", "x3", "x4"]
ADVANCE = {"a": 0, "b": 1}      # quarters by which each bank runs ahead of the phase map's PHk
SLIP_MAX = 1 / 8                # edge to quarter boundary, in periods
ABSOLUTE_ZERO_C = -273.15

# Kinds of value: text, positive, finite or not_negative, a list of n of them, or a nested table
SCHEMA = {
    "corner": "text",
    "vdd": "positive",
    "temp_c": "finite",
    "r_port": "positive",
    "switch": {
        "ron": {name: "positive" for name in SWITCHES},
        "vth": "not_negative",
        "c_off": "positive",
    },
    "gates": {
        "flo": "positive",
        "rise": {name: "finite" for name in SWITCHES},
        "fall": {name: "finite" for name in SWITCHES},
        "edge": "positive",
    },
    "c_path": ["positive"] * 4,
    "c_node": {name: "positive" for name in NODES},
    "bank": {
        "c_bit": ["positive"] * 3,
        "ron_bit": ["positive"] * 3,
        "c_off_bit": ["positive"] * 3,
    },
}


class ParameterError(ValueError):
    """A parameter set that the model cannot use."""


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def _value(value, kind, name):
    if kind == "text":
        if not isinstance(value, str) or not value:
            raise ParameterError(f"{name} must be a non-empty string, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is {value}, not a finite number")
    if kind == "positive" and value <= 0:
        raise ParameterError(f"{name} is {value:g}, and must be greater than zero")
    if kind == "not_negative" and value < 0:
        raise ParameterError(f"{name} is {value:g}, and must not be negative")
    return value


def _walk(value, schema, name):
    if isinstance(schema, dict):
        if not isinstance(value, dict):
            raise ParameterError(f"{name or 'the parameter set'} must be a table of {', '.join(schema)}")
        for key in schema:
            if key not in value:
                raise ParameterError(f"parameter {_join(name, key)} is missing")
        for key in value:
            if key not in schema:
                raise ParameterError(f"parameter {_join(name, key)} is unknown")
        return {key: _walk(value[key], schema[key], _join(name, key)) for key in schema}
    if isinstance(schema, list):
        if not isinstance(value, list) or len(value) != len(schema):
            raise ParameterError(f"{name} must be a list of {len(schema)} numbers, not {value!r}")
        return [_value(item, kind, f"{name}[{index}]") for index, (item, kind) in enumerate(zip(value, schema))]
    return _value(value, schema, name)


def _join(name, key):
    return f"{name}.{key}" if name else key


# ---------------------------------------------------------------------------
# Gate timing
# ---------------------------------------------------------------------------

def boundaries(name, advance=None):
    """Quarter boundaries (in quarters) where a gate's pulse nominally starts and ends."""
    bank, k = name[0], int(name[1])
    start = k - 1 - (ADVANCE[bank] if advance is None or bank == "a" else advance)
    return start, start + 1


def _wrap(value, period):
    return (value + period / 2) % period - period / 2


def offsets(params):
    """Each edge's offset in seconds from its quarter boundary, with the common delay removed."""
    gates = params["gates"]
    period = 1 / gates["flo"]
    quarter = period / 4

    raw = {}
    for name in SWITCHES:
        start, stop = boundaries(name)
        raw[("rise", name)] = gates["rise"][name] - start * quarter
        raw[("fall", name)] = gates["fall"][name] - stop * quarter

    # Circular mean over every edge, so the reference may sit anywhere in the period
    angles = [2 * math.pi * value / period for value in raw.values()]
    delay = math.atan2(sum(map(math.sin, angles)), sum(map(math.cos, angles))) * period / (2 * math.pi)

    slips = {}
    for (edge, name), value in raw.items():
        slip = _wrap(value - delay, period)
        if abs(slip) > SLIP_MAX * period:
            raise ParameterError(f"gates.{edge}.{name} lies {slip * 1e12:+.0f} ps from its quarter boundary, "
                                 f"off the phase map (bank A gate k high in quarter k, bank B gate k in quarter k - 1)")
        slips[(edge, name)] = slip
    return slips


# ---------------------------------------------------------------------------
# Parameter sets
# ---------------------------------------------------------------------------

def check(params):
    """A validated copy of a parameter set, every number a float. Raises ParameterError."""
    checked = _walk(copy.deepcopy(params), SCHEMA, "")
    if checked["temp_c"] <= ABSOLUTE_ZERO_C:
        raise ParameterError(f"temp_c is {checked['temp_c']:g}, at or below absolute zero")
    if checked["switch"]["vth"] >= checked["vdd"]:
        raise ParameterError(f"switch.vth is {checked['switch']['vth']:g} V, and must lie below vdd ({checked['vdd']:g} V)")
    offsets(checked)
    return checked


def load(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not valid JSON: {error}") from None
    try:
        return check(params)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
