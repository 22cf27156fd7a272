# ----------------------------------------------------------------------------
# conftest.py  command-bench environment with stand-in files
# ----------------------------------------------------------------------------
import pytest

from kansrd import bench


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    """A maker of bench.Setup on stand-in files, at a given supply."""
    def make(vdd="1.2"):
        for name in ("header.spice", "cells.spice", "kansrd.sp"):
            (tmp_path / name).write_text("* stand-in\n")
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
        monkeypatch.setenv("KANSRD_TOP", str(tmp_path / "kansrd.sp"))
        return bench.Setup()
    return make


@pytest.fixture
def setup(signoff_env):
    return signoff_env()
