# ----------------------------------------------------------------------------
# core_stability.py  CMFB margin of the extracted detector core
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from kansrd import bench, stability

# the macro's other blocks, simulated from their schematics around the core
NEIGHBOURS = ("bias", "input_pair", "amplifier", "slicer", "trim_dac")


def context_netlist(core, root):
    """The core's netlist followed by the schematics of its neighbours."""
    parts = [core.rstrip("\n")]
    for cell in NEIGHBOURS:
        parts.append((root / "circuits" / f"{cell}.sp").read_text().rstrip("\n"))
    return "\n".join(parts) + "\n"


def main():
    try:
        setup = bench.Setup()
        root = Path(os.environ.get("ROOT", Path.cwd()))
        context = setup.folder / "context.spice"
        context.write_text(context_netlist(setup.netlist.read_text(), root))
        setup.netlist = context
        print(f"cmfb_pm_deg = {stability.margin(setup, 'cmfb'):.4g}")
    except (bench.BenchError, stability.StabilityError, OSError, ValueError) as error:
        print(f"core_stability: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
