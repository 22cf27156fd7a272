# ----------------------------------------------------------------------------
# test_stability.py  double injection on a loop with a known margin
# ----------------------------------------------------------------------------
import math
import subprocess

import pytest

from kansrd import stability

NETLIST = """* two-pole loop
.subckt loop2 VSS
E1 E1 VSS VSS A_cut 100
R1 E1 M 1k
C1 M VSS 159.155p
E2 E2 VSS M VSS 1
R2 E2 A 1k
C2 A VSS 15.9155p
XG VSS A VSS VSS sg13_lv_nmos w=1u l=1u
.ends
"""


def analytic():
    """Return ratio 100 x 10/11 with poles at 1 MHz and 11 MHz."""
    gain = 100 * 10 / 11
    pole1, pole2 = 1e6, 1 / (2 * math.pi * (1e3 * 10e3 / 11e3) * 15.9155e-12)
    low, high = 1e6, 1e9
    for _ in range(200):
        f = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, f / pole1) / math.hypot(1, f / pole2)
        low, high = (f, high) if magnitude > 1 else (low, f)
    phase = math.degrees(math.atan(f / pole1) + math.atan(f / pole2))
    return 180 - phase


def run_known_loop(tmp_path, swap=False):
    text, cut = stability.cut_gates(NETLIST, "loop2", "A")
    assert cut == 1
    # the gate device stands for the cut side; a resistor gives it the 10k load
    text = text.replace("XG VSS A_cut VSS VSS sg13_lv_nmos w=1u l=1u", "RL A_cut VSS 10k")
    lines = ["known loop", text, "X1 0 loop2"]
    node = "x1.a"
    lines += stability.probe_lines(node)
    if swap:
        lines = [line.replace("VLOOP x1.a_cut x1.a", "VLOOP x1.a x1.a_cut") for line in lines]
    lines += [".control"] + stability.analysis_lines(node) + [".endc", ".end"]
    (tmp_path / "k.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "k.sp"], cwd=tmp_path, capture_output=True, text=True)
    return stability.read_value(result.stdout, "loop_margin_deg"), \
        stability.read_value(result.stdout, "loop_dc_db")


def test_known_margin(tmp_path):
    margin, dc_db = run_known_loop(tmp_path)
    assert dc_db == pytest.approx(20 * math.log10(1000 / 11), abs=0.05)
    assert margin == pytest.approx(analytic(), abs=1.0)


def test_reversed_probe_is_caught(tmp_path):
    margin, dc_db = run_known_loop(tmp_path, swap=True)
    assert abs(margin - analytic()) > 5 or abs(dc_db - 39.17) > 1


def test_cut_keeps_the_driving_diode():
    text = """.subckt c A B VSS VDD
XD N N VDD VDD sg13_lv_pmos w=1u l=1u
XL1 A N VDD VDD sg13_lv_pmos w=1u l=1u
XL2 B N VDD VDD sg13_lv_pmos w=1u
+ l=1u
.ends
"""
    out, cut = stability.cut_gates(text, "c", "N")
    assert cut == 2
    assert "XD N N VDD VDD" in out
    assert "XL2 B N_cut VDD VDD sg13_lv_pmos w=1u l=1u" in out


def test_missing_net_fails():
    with pytest.raises(stability.StabilityError):
        stability.cut_gates(NETLIST, "loop2", "nonet")


def test_missing_key_fails():
    with pytest.raises(stability.StabilityError):
        stability.read_value("nothing here", "loop_margin_deg")
