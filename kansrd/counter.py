# ----------------------------------------------------------------------------
# counter.py  Icarus testbenches of the burst-gating counter
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "burst_gate.sv"
BENCHES = ROOT / "benches" / "counter"

# run, figure, testbench sources
RUNS = [
    ("counter", "failures",       ["macro_model.sv", "tb_counter.sv"]),
    ("reset",   "reset_unknowns", ["tb_reset.sv"]),
]

# A guard against a hung simulator. Both benches end on their own in
# simulated time well under a second of CPU.
TIMEOUT_S = 300


class CounterError(Exception):
    pass


def parse(log, name):
    """The count of the one 'name = N' line in a bench's log."""
    lines = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log, re.MULTILINE)
    if len(lines) != 1:
        raise CounterError(f"{len(lines)} lines of '{name} = N' in the log, expected one")
    value = lines[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise CounterError(f"unreadable {name}: '{value}'")
    return int(value)


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CounterError(f"{command[0]}: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CounterError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "counter")
    folder.mkdir(parents=True, exist_ok=True)
    figures = []
    try:
        for bench, name, sources in RUNS:
            image = folder / f"{bench}.vvp"
            run(["iverilog", "-g2012", "-o", str(image), str(RTL)]
                + [str(BENCHES / source) for source in sources], folder / f"{bench}_compile.log")
            log = run(["vvp", "-n", str(image)], folder / f"{bench}.log")
            figures.append((name, parse(log, name)))
    except CounterError as error:
        print(f"counter: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
