# ----------------------------------------------------------------------------
# stability.py  loop gain by double injection at a cut gate net
# ----------------------------------------------------------------------------
import argparse
import re
import sys

from . import bench

MOS = re.compile(r"sg13_lv_[np]mos", re.IGNORECASE)

# Operating-point start, as fractions of VDD. With the amplifier's wake-up in
# place, gmin stepping at ss_cold found a second operating point, with HOLD at
# 0.95 V and VY at -0.39 V, where the loop gain is below one, so the hold node
# starts near its cancelling value. After the wake-up of design note 1.30,
# gmin and source stepping there ended with HOLD at 0.58 V and VY at -0.17 V
# unless the wake logic also started in its enabled state.
START_LEVELS = {
    "xdut.xamp.hold": 0.5,
    "xdut.wk":        0,
    "xdut.xamp.wkb":  1,
    "xdut.rstc":      0,
    "xdut.xamp.kh":   1,
    "xdut.xamp.khb":  0,
    "xdut.xamp.rdb":  0,
    "xdut.xamp.ed":   1,
    "xdut.xamp.edb":  0,
    "xdut.xamp.pd":   1,
    "xdut.xamp.prb":  0,
}

# loop, cell, gate net driven by the loop's high-impedance output
LOOPS = {
    "cmfb": ("detector_core", "VCMG", "xcore"),
    "offset": ("amplifier", "hold", "xamp"),
}


class StabilityError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def cut_gates(text, cell, net):
    """Move the gates on `net` in subcircuit `cell` to `net`_cut.

    Devices whose drain is the net itself (the diode that drives it) stay,
    so the driver side keeps its load and the cut side is gates only.
    """
    out = []
    inside = False
    cut = 0
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == cell.lower()
        elif words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "XxMm" and MOS.search(line) and len(words) > 5:
            drain, gate = words[1], words[2]
            if gate.lower() == net.lower() and drain.lower() != net.lower():
                words[2] = f"{net}_cut"
                line = " ".join(words)
                cut += 1
        out.append(line)
    if cut == 0:
        raise StabilityError(f"no gate on net {net} in subcircuit {cell}")
    return "\n".join(out) + "\n", cut


def probe_lines(node):
    """Series source from the driven net to the cut gates, and a current injection."""
    return [
        f"VLOOP {node}_cut {node} DC 0 AC 1",
        f"ILOOP 0 {node} DC 0 AC 0",
    ]


def analysis_lines(name):
    return [
        "ac dec 40 1k 10g",
        "alter VLOOP acmag = 0",
        "alter ILOOP acmag = 1",
        "ac dec 40 1k 10g",
        f"let tv = -ac1.v({name})/ac1.v({name}_cut)",
        "let ti = -(1+ac2.i(vloop))/ac2.i(vloop)",
        "let loop = (tv*ti-1)/(tv+ti+2)",
        "let loop_db = db(loop)",
        "let loop_deg = 180/pi*cph(loop)",
        "let dc_db = loop_db[0]",
        "echo loop_dc_db {$&dc_db}",
        "meas ac unity when loop_db=0 fall=1",
        "let unity_hz = unity",
        "meas ac unity_deg find loop_deg at=$&unity_hz",
        "let margin = 180 + unity_deg",
        "echo loop_margin_deg {$&margin}",
        "echo loop_unity_hz {$&unity_hz}",
    ]


def read_value(text, key):
    for line in text.splitlines():
        if line.startswith(key):
            return float(line.split()[1].strip("{}"))
    raise StabilityError(f"no {key} in the simulator log")


def margin(setup, loop):
    cell, net, instance = LOOPS[loop]
    netlist, _ = cut_gates(setup.netlist.read_text(), cell, net)
    folder = setup.folder / f"stability_{loop}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    node = f"xdut.{instance}.{net}".lower()
    vdd = setup.vdd
    lines = [
        f"kansrd {loop} loop gain",
        f".include {setup.header}",
        ".include cells.spice",
        f".include {setup.top}",
        "VDD VDD 0 {vdd}",
    ] + bench.static_lines(vdd) + [
        "RSP INP 0 50",
        "RSN INN 0 50",
    ] + probe_lines(node) + [
        ".nodeset " + " ".join(f"v({net})={level * vdd:.4g}" for net, level in START_LEVELS.items()),
        ".control", "set num_threads=1"] + analysis_lines(node) + [".endc", ".end"]
    text = bench.run_ngspice(folder, "\n".join(lines) + "\n")
    if read_value(text, "loop_dc_db") <= 0:
        raise StabilityError(f"{loop} loop gain is below 1 at low frequency")
    return read_value(text, "loop_margin_deg")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kansrd.stability")
    parser.parse_args(argv)
    try:
        setup = bench.Setup()
        for loop in LOOPS:
            print(f"{loop}_pm_deg = {margin(setup, loop):.4g}")
    except (bench.BenchError, StabilityError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
