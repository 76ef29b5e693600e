# ---------------------------------------------------------------------------
# test_symbol.py: the top cell's xschem symbol against its SPICE
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def subckt_ports():
    text = (ROOT / "spice/tumrin.spice").read_text()
    line = re.search(r"(?im)^\.subckt\s+tumrin\s+(.*)$", text)
    assert line, "spice/tumrin.spice has no .subckt tumrin"
    return line[1].split()


def symbol_pins():
    text = (ROOT / "xschem/tumrin.sym").read_text()
    return re.findall(r"(?m)^B 5 .*\{name=(\w+) dir=\w+\}", text)


def test_symbol_pins_follow_the_subcircuit():
    assert symbol_pins() == subckt_ports()


def test_symbol_is_not_descended():
    # the IP comes as its own netlist, so xschem must not write an empty one
    assert re.search(r"(?m)^K \{type=primitive$", (ROOT / "xschem/tumrin.sym").read_text())


def test_placed_symbol_netlists_in_pin_order(tmp_path):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    rcfile = PDK_ROOT / "sky130A/libs.tech/xschem/xschemrc"
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
         "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
         "-o", str(tmp_path), "-N", "place.spice", str(ROOT / "tests/cases/tumrin_place.sch")],
        env={**os.environ, "HOME": str(home)}, capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "place.spice"
    assert netlist.is_file(), "xschem wrote no netlist"
    lines = [line.split() for line in netlist.read_text().splitlines() if line.lower().startswith("xip ")]
    assert len(lines) == 1
    assert lines[0][1:] == [f"n_{port}" for port in subckt_ports()] + ["tumrin"]
    assert not re.search(r"(?im)^\.subckt\s+tumrin\s", netlist.read_text())
