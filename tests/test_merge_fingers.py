# ----------------------------------------------------------------------------
# test_merge_fingers.py  finger groups of an extracted netlist
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* extracted
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=6u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=8u as=1p pd=4u w=6u l=0.5u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=6u l=0.13u pre_layout=0
C0 A VSS 1.5f
X3 A B VSS rppd l=16u w=0.5u b=0
.ends cell
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def test_parallel_fingers_merge_with_swapped_areas():
    lines, fingers, count = merge_fingers.merge(NETLIST.replace("pd=4u w=6u l=0.5u", "ps=4u w=6u l=0.5u")
                                                .splitlines())
    assert (fingers, count) == (3, 2)
    first = dict(word.split("=") for word in devices(lines)[0][6:])
    assert devices(lines)[0][1:6] == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert first["ng"] == "2" and float(first["w"]) == pytest.approx(12e-6)
    # the swapped finger's source area of 3p is the group's drain-side sum
    assert float(first["ad"]) == pytest.approx(2e-12) and float(first["as"]) == pytest.approx(5e-12)
    assert first["l"] == "0.5u" and first["pre_layout"] == "0"


def test_other_lines_pass_and_devices_come_before_ends():
    lines, _, _ = merge_fingers.merge(NETLIST.replace("pd=4u w=6u l=0.5u", "ps=4u w=6u l=0.5u")
                                      .splitlines())
    assert "C0 A VSS 1.5f" in lines and "X3 A B VSS rppd l=16u w=0.5u b=0" in lines
    assert lines[-1] == ".ends cell" and lines[-2].startswith("XM")


def test_missing_parameter_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.splitlines())


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("w=6u l=0.13u", "w=six l=0.13u").splitlines())
