# ----------------------------------------------------------------------------
# test_core_stability.py  netlist around the extracted core
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from benches import core_stability

ROOT = Path(__file__).resolve().parent.parent


def test_core_comes_first_and_every_neighbour_follows():
    core = ".subckt detector_core A B\nX0 A B VDD VDD sg13_lv_pmos w=2u l=0.5u\n.ends\n"
    text = core_stability.context_netlist(core, ROOT)
    assert text.startswith(core)
    for cell in core_stability.NEIGHBOURS:
        assert f".subckt {cell} " in text
    assert text.count(".subckt detector_core") == 1


def test_core_schematic_is_never_added():
    assert "detector_core" not in core_stability.NEIGHBOURS
    assert "kansrd" not in core_stability.NEIGHBOURS


def test_missing_neighbour_fails(tmp_path):
    with pytest.raises(OSError):
        core_stability.context_netlist("* core\n", tmp_path)
