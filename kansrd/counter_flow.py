# ----------------------------------------------------------------------------
# counter_flow.py  OpenROAD flow and timing of the burst-gating counter
# ----------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "burst_gate"
PLATFORM = "ihp-sg13g2"

# corner, Liberty file of the platform
CORNERS = [
    ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
]

# Guards against a hung tool. The flow takes about three CPU-minutes.
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300


class FlowError(Exception):
    pass


def run(command, log, timeout, env=None):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=timeout, env=env)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"{command[0]}: {error}") from error
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def route_violations(logs):
    path = logs / "5_2_route.json"
    try:
        value = json.loads(path.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no routing violation count in {path}: {error}") from error
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"unreadable routing violation count {value!r} in {path}")
    return value


def worst_slack(log, check):
    values = re.findall(rf"^worst {check} (\S+)$", log, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{len(values)} lines of worst {check} slack, expected one")
    try:
        return float(values[0])
    except ValueError as error:
        raise FlowError(f"unreadable {check} slack '{values[0]}'") from error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "counter_flow").resolve()
    flow_home = os.environ.get("FLOW_HOME", "")
    try:
        if not (Path(flow_home) / "Makefile").is_file():
            raise FlowError(f"no OpenROAD flow at FLOW_HOME '{flow_home}'")
        for tool in ("make", "yosys", "openroad", "sta", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not installed")

        # a fresh run, so that no stage is taken from an earlier one
        for stage in ("objects", "logs", "reports", "results"):
            shutil.rmtree(folder / stage, ignore_errors=True)
        folder.mkdir(parents=True, exist_ok=True)

        run(["make", "-C", flow_home, "--no-print-directory",
             f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={folder}", "NUM_CORES=1", "finish"],
            folder / "flow.log", FLOW_TIMEOUT_S)

        place = Path(PLATFORM) / "burst_gate" / "base"
        figures = [("route_violations", route_violations(folder / "logs" / place))]

        for corner, liberty in CORNERS:
            env = dict(os.environ,
                       COUNTER_LIBERTY=str(Path(flow_home) / "platforms" / PLATFORM / "lib" / liberty),
                       COUNTER_RESULTS=str(folder / "results" / place),
                       COUNTER_SDC=str(DESIGN / "constraint.sdc"))
            log = run(["sta", "-no_init", "-no_splash", "-exit", str(DESIGN / "timing.tcl")],
                      folder / f"timing_{corner}.log", STA_TIMEOUT_S, env)
            slack = min(worst_slack(log, "setup"), worst_slack(log, "hold"))
            figures.append((f"slack_{corner}_ns", f"{slack:.4f}"))
    except FlowError as error:
        print(f"counter_flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
