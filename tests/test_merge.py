# ---------------------------------------------------------------------------
# test_merge.py: finger merging of the extracted core
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge", ROOT / "layout/merge.py")
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)

HEAD = [".subckt core A B G S\n"]
TAIL = ["C1 A S 1e-15\n", ".ends core\n"]


def finger(name, drain, source, ad, as_, width="27"):
    return f"X{name} {drain} G {source} S sky130_fd_pr__nfet_01v8 ad={ad} pd=1 as={as_} ps=2 w={width} l=0.15\n"


def test_fingers_in_both_orientations_become_one_device():
    lines = HEAD + [finger(0, "A", "B", 4, 8), finger(1, "B", "A", 3, 5)] + TAIL
    merged, fingers, devices = merge.merge(lines)
    assert (fingers, devices) == (2, 1)
    device = next(line for line in merged if line.startswith("XM"))
    assert device.split()[1:5] == ["A", "G", "B", "S"]
    assert "w=54 " in device and "nf=2 " in device
    assert "ad=9 " in device and "as=11 " in device
    assert "pd=3 " in device and "ps=3" in device
    assert merged[-1].startswith(".ends") and "C1 A S 1e-15\n" in merged


def test_other_widths_stay_apart():
    lines = HEAD + [finger(0, "A", "B", 4, 8), finger(1, "A", "B", 4, 8, width="13")] + TAIL
    _, fingers, devices = merge.merge(lines)
    assert (fingers, devices) == (2, 2)


def test_missing_area_fails():
    lines = HEAD + ["X0 A G B S sky130_fd_pr__nfet_01v8 pd=1 as=2 ps=2 w=27 l=0.15\n"] + TAIL
    with pytest.raises(SystemExit):
        merge.merge(lines)


def test_missing_ends_fails():
    with pytest.raises(SystemExit):
        merge.merge(HEAD + [finger(0, "A", "B", 4, 8)])
