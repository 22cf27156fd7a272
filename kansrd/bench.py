# ----------------------------------------------------------------------------
# bench.py  command benches of the whole macro under signoff
# ----------------------------------------------------------------------------
import argparse
import os
import resource
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, stimulus, trim

NS = 1e-9
RESET_RISE = 1 * NS
RESET_FALL = 11 * NS
EDGE = 100e-12
RELEASE = RESET_FALL + EDGE / 2
PROBE_LENGTH = 120 * NS
QUIET_LENGTH = 180 * NS
ONSET = 15 * NS
DETECT_STOP = 50 * NS
WINDOW = 30 * NS
BURST_PEAK = 40e-3
SEARCH_LOW = 15e-3
SEARCH_HIGH = 45e-3
SEARCH_RUNS = 6
UNTRIMMED_CODE = 8
POWER_DOWN = 1e-3
HOLD_STEP = 1e-6
LONG_RESET = 100e-6
SUPPLY_STEP = 20e-3
ENABLE_START = 5 * NS
READY = 50 * NS
RESET_AFTER_ENABLE = 25 * NS
REARM_GAP = 200 * NS
REARM_RESET = 25 * NS
REARM_DELAY = 20 * NS
LONG_BURST = 1000 * NS
WEAK_PEAK = 16e-3
TRIM_RECORDS = (None, 0, 1, 2, 3, 4)
PIN_OHMS = 200
# Trapezoidal steps of 30 ps gave the detection time within 1.8% and the
# threshold within 1.6% of Gear steps of 10 ps at tt, the limit being 2%.
MAX_STEP = 30e-12
# A second burst after a noisy interval regenerates from a few millivolts, and
# its detection time still moved by 1 to 2 ns between Gear steps of 10 and
# 2.5 ps at ss_cold, so the records bench reruns its worst rearm at half the
# step.
REARM_STEP = 10e-12
BAND_RECORDS = Path("tests") / "cases" / "band_records.toml"
NOISE_LOW = 1e6
NOISE_BAND = 30e6
NOISE_HIGH = 1e9


class BenchError(Exception):
    pass


class NoFigure(Exception):
    """The run finished but the circuit gave no value for a figure."""


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
class Setup:
    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise BenchError(f"missing environment variable {error}") from error
        except ValueError as error:
            raise BenchError(f"unreadable SIGNOFF_VDD: {error}") from error
        self.top = Path(environ.get("KANSRD_TOP", Path.cwd() / "circuits" / "kansrd.sp"))
        for path in (self.header, self.netlist, self.top):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self.lock = threading.Lock()
        self.last_log = ""
        self.nodeset = None
        self.last_offset = None
        # signoff sets a seed only in a mismatch sample
        self.sample = bool(environ.get("SIGNOFF_SEED", ""))
        # ngspice runs of the records bench's rearm cases at once, one thread each
        try:
            self.jobs = int(environ.get("KANSRD_JOBS", "1"))
        except ValueError as error:
            raise BenchError(f"unreadable KANSRD_JOBS: {error}") from error
        if self.jobs < 1:
            raise BenchError(f"KANSRD_JOBS must be at least 1, not {self.jobs}")


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def step_points(level0, changes, edge=EDGE):
    """Piecewise-linear levels with 100 ps edges at the given (time, level)."""
    points = [(0.0, level0)]
    level = level0
    for time, new in changes:
        points += [(time, level), (time + edge, new)]
        level = new
    return points


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def deck_text(setup, name, code, sources, enable, reset, stop, stop_on_rise, state=None,
              supply="VDD", step=MAX_STEP, method="trap"):
    """The macro between its pin sources, one transient and OUT written out.

    With a state (node voltages from an earlier run) the transient's initial
    operating point holds every listed node there, so the run continues from
    that state. The explicit op before it, which prints the offset, does not.
    Without a state, the bench's first operating point seeds both operating
    points as a nodeset.
    """
    vdd = setup.vdd
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [
        f"kansrd {name}",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {setup.top}",
        f".option klu method={method}",
        "VDD VDD 0 {vdd}",
        f"XDUT INP INN EN RST TRIM3 TRIM2 TRIM1 TRIM0 OUT {supply} 0 kansrd",
        "COUT OUT 0 20f",
        f"VENS ENS 0 {pwl(enable)}",
        f"RENS ENS EN {PIN_OHMS}",
        f"VRSTS RSTS 0 {pwl(reset)}",
        f"RRSTS RSTS RST {PIN_OHMS}",
    ]
    for index, bit in zip((3, 2, 1, 0), bits):
        lines += [f"VT{index} TS{index} 0 {bit * vdd:.4g}", f"RT{index} TS{index} TRIM{index} {PIN_OHMS}"]
    lines += sources
    if state:
        lines += [f".ic v({node})={value:.9g}" for node, value in sorted(state.items())]
    elif setup.nodeset:
        # A nodeset only starts the Newton iterations, which then converge in
        # about ten steps instead of some 800 of gmin stepping.
        lines += [f".nodeset v({node})={value:.9g}" for node, value in sorted(setup.nodeset.items())]
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let offset_v = v(xdut.vyp)-v(xdut.vyn)",
        "echo offset_op_v {$&offset_v}",
    ]
    if first_operating_point(setup, state):
        lines += ["set filetype=ascii", "write op.raw all"]
    lines += ["save v(out)"]
    if stop_on_rise:
        lines.append(f"stop when v(out) > {vdd / 2:.4g}")
    lines += [
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        "wrdata wave.txt v(out)",
        "rusage everything",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def first_operating_point(setup, state):
    """True for the bench's first run from an operating point, whose nodes seed the rest."""
    return setup.nodeset is None and state is None


def hold_deck_text(setup, name, code, enable, reset, stop):
    """A long stretch with no input at large steps, state written at the end.

    The operating point is taken on, with RST low, so the hold capacitor starts
    at its cancelling value.
    """
    text = deck_text(setup, name, code, stimulus.source_lines(), enable, reset, stop, False)
    head, control = text.split(".control\n")
    control = "\n".join([
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        "save all",
        f"tran {HOLD_STEP:.3e} {stop:.6e} {stop - 10 * HOLD_STEP:.6e} {HOLD_STEP:.3e}",
        "write state.raw all",
        "rusage everything",
        ".endc",
        ".end",
    ])
    return head + ".control\n" + control + "\n"


def echoed(text, name):
    """The number that a deck echoed as `name value`, or None."""
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == name:
            return float(words[1].strip("{}"))
    return None


def run_ngspice(folder, deck):
    """Write deck to folder/run.sp, run it on one thread and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} in {folder}")
    # a singular-matrix warning during the operating point is recovered by
    # gmin stepping, so only errors and a stalled time step count
    for marker in ("Error", "error:", "Timestep too small"):
        if marker in text:
            raise BenchError(f"ngspice reported '{marker}' in {folder / 'run.log'}")
    return text


def static_lines(vdd, code=UNTRIMMED_CODE):
    """The macro with EN high, RST low and the trim pins held at a code."""
    lines = [
        "XDUT INP INN EN RST TRIM3 TRIM2 TRIM1 TRIM0 OUT VDD 0 kansrd",
        "COUT OUT 0 20f",
        f"VEN EN 0 {vdd}",
        "VRST RST 0 0",
    ]
    lines += [f"VT{bit} TRIM{bit} 0 {(code >> bit & 1) * vdd:.4g}" for bit in (3, 2, 1, 0)]
    return lines


def simulate(setup, name, code, sources, enable, reset, stop, stop_on_rise, state=None,
             supply="VDD", step=MAX_STEP, method="trap"):
    with setup.lock:
        setup.runs += 1
        folder = setup.folder / f"{setup.runs:02d}_{name}"
    text = run_ngspice(folder, deck_text(setup, name, code, sources, enable, reset, stop, stop_on_rise,
                                         state, supply, step, method))
    offset = echoed(text, "offset_op_v")
    if offset is None:
        raise BenchError(f"no operating point offset in {folder / 'run.log'}")
    if first_operating_point(setup, state):
        setup.nodeset = macro_nodes(folder / "op.raw")
    # a run that stops on OUT's rise can end at its first point
    time, (out,) = measure.read_wrdata(folder / "wave.txt", min_rows=1 if stop_on_rise else 2)
    setup.last_log = text
    setup.last_offset = offset
    return time, out, offset


def held_state(setup, name, code, enable, reset, stop):
    """Node voltages of the macro after a long stretch with no input."""
    setup.runs += 1
    folder = setup.folder / f"{setup.runs:02d}_{name}"
    run_ngspice(folder, hold_deck_text(setup, name, code, enable, reset, stop))
    return macro_nodes(folder / "state.raw")


def macro_nodes(path):
    """Node voltages of the macro alone, since the bench's sources drive the rest."""
    state = {node: value for node, value in measure.read_raw_state(path).items()
             if node.lower().startswith("xdut.")}
    if not state:
        raise BenchError(f"no node of the macro in {path}")
    return state


def power_down(setup, code):
    """State after the guaranteed power-down: EN falls and RST rises at ENABLE_START."""
    vdd = setup.vdd
    return held_state(setup, f"hold_{code}", code, step_points(vdd, [(ENABLE_START, 0.0)]),
                      step_points(0.0, [(ENABLE_START, vdd)]), ENABLE_START + POWER_DOWN)


# ----------------------------------------------------------------------------
# Runs of the macro
# ----------------------------------------------------------------------------
def reset_pulse(vdd, fall=RESET_FALL):
    return step_points(0.0, [(RESET_RISE, vdd), (fall, 0.0)])


def enable_on(vdd):
    return [(0.0, vdd)]


def probe(setup, code, seed, length, extra=(), index=None):
    """Quiet time after reset release with a noise record, stopping at OUT's first move."""
    sources = stimulus.source_lines(noise=seed, index=index) + list(extra)
    label = seed if index is None else f"{seed}{index}"
    time, out, _ = simulate(setup, f"probe_{label}_{code}", code, sources, enable_on(setup.vdd),
                            reset_pulse(setup.vdd), RELEASE + length, True)
    return measure.quiet_ns(time, out, setup.vdd, RELEASE, length)


def detect(setup, code, peak, stop=DETECT_STOP, noise=None):
    sources = stimulus.source_lines([(peak, ONSET)], noise=noise)
    time, out, offset = simulate(setup, f"detect_{code}_{peak * 1e3:.2f}mv", code, sources,
                                 enable_on(setup.vdd), reset_pulse(setup.vdd), stop, True)
    return measure.detect_ns(time, out, setup.vdd, ONSET, RELEASE), offset


def find_code(setup, index=None):
    # quiet means no transition over the whole probe; allow for rounding
    result = trim.search(lambda code: probe(setup, code, "trim", PROBE_LENGTH, index=index)
                         >= PROBE_LENGTH / NS - 1e-6)
    for line in result.notes():
        print(line)
    return result


def threshold(setup, code):
    """Smallest peak detected within 30 ns, by bisection over 15-45 mV in steps down to 0.47 mV."""
    low, high = SEARCH_LOW, SEARCH_HIGH
    high_seen = missed = False
    for _ in range(SEARCH_RUNS):
        middle = (low + high) / 2
        delay, _ = detect(setup, code, middle, stop=ONSET + WINDOW + 0.2 * NS)
        if delay is not None and 0 <= delay <= WINDOW / NS:
            high, high_seen = middle, True
        else:
            low, missed = middle, True
    if not high_seen:
        delay, _ = detect(setup, code, SEARCH_HIGH, stop=ONSET + WINDOW + 0.2 * NS)
        if delay is None or not 0 <= delay <= WINDOW / NS:
            raise NoFigure(f"no detection within 30 ns up to {SEARCH_HIGH * 1e3:.0f} mV at code {code}")
    if not missed:
        print(f"threshold: every run detected, so the threshold lies at {high * 1e3:.2f} mV or below")
    return high * 1e3


def enable_run(setup, code):
    """Enable after the guaranteed power-down, then noise and a burst 50 ns later.

    The power-down runs on its own with large steps and no input, and this run
    continues from its last state with EN still low for ENABLE_START.
    """
    vdd = setup.vdd
    state = power_down(setup, code)
    rise = ENABLE_START
    enable = step_points(0.0, [(rise, vdd)])
    reset = step_points(vdd, [(rise + RESET_AFTER_ENABLE, 0.0)])
    onset = rise + READY
    sources = stimulus.source_lines([(BURST_PEAK, onset)], noise="verify")
    time, out, _ = simulate(setup, f"enable_{code}", code, sources, enable, reset,
                            onset + 35 * NS, True, state)
    return measure.detect_ns(time, out, vdd, onset, rise + RESET_AFTER_ENABLE + EDGE / 2)


def long_reset_run(setup, code):
    """Quiet time and detection after a 100 us reset, noise from the release on.

    The burst comes 100 ns after release, so quiet_ns reads 100 ns or more
    when noise alone leaves OUT low.
    """
    vdd = setup.vdd
    state = held_state(setup, f"reset_{code}", code, enable_on(vdd),
                       step_points(0.0, [(ENABLE_START, vdd)]), ENABLE_START + LONG_RESET)
    release = ENABLE_START + EDGE / 2
    onset = release + 100 * NS
    sources = stimulus.source_lines([(BURST_PEAK, onset)], noise="verify")
    time, out, _ = simulate(setup, f"after_reset_{code}", code, sources, enable_on(vdd),
                            step_points(vdd, [(ENABLE_START, 0.0)]), onset + 35 * NS, True, state)
    quiet = measure.quiet_ns(time, out, vdd, release, onset + 35 * NS - release)
    return quiet, measure.detect_ns(time, out, vdd, onset, release)


def rearm_reset():
    """Fall and release of the rearm runs' one 25 ns reset, and the first onset 20 ns later."""
    fall = RESET_RISE + REARM_RESET
    release = fall + EDGE / 2
    return fall, release, release + REARM_DELAY


def rearm_run(setup, code, noise):
    """Two bursts 200 ns apart after one reset of 25 ns, as the macro is used.

    The first burst comes 20 ns after release and no later reset follows.
    """
    vdd = setup.vdd
    fall, release, onset = rearm_reset()
    second = onset + REARM_GAP
    sources = stimulus.source_lines([(BURST_PEAK, onset), (BURST_PEAK, second)], noise=noise)
    time, out, _ = simulate(setup, f"rearm_{noise or 'quiet'}_{code}", code, sources, enable_on(vdd),
                            reset_pulse(vdd, fall), second + 35 * NS, False)
    return measure.rearm_ns(time, out, vdd, second, release)


def rearm_after_rise(setup, code, record, step=REARM_STEP):
    """A second burst 200 ns after OUT's first rise, in Gear steps.

    record is None, a named seed or ("band", seed). A first run stops at OUT's
    rise, which places the second burst of the whole run.
    """
    vdd = setup.vdd
    fall, release, onset = rearm_reset()
    noise, band = (None, record[1]) if isinstance(record, tuple) else (record, None)
    name = f"{rearm_label(record)}_{code}_{step * 1e12:g}ps"

    sources = stimulus.source_lines([(BURST_PEAK, onset)], noise=noise, band=band)
    time, out, _ = simulate(setup, f"rise_{name}", code, sources, enable_on(vdd), reset_pulse(vdd, fall),
                            onset + 35 * NS, True, step=step, method="gear")
    rise = measure.first_crossing(time, out, vdd / 2, rising=True, after=release)
    if rise is None:
        return None

    second = rise + REARM_GAP
    sources = stimulus.source_lines([(BURST_PEAK, onset), (BURST_PEAK, second)], noise=noise, band=band)
    time, out, _ = simulate(setup, f"rearm_{name}", code, sources, enable_on(vdd), reset_pulse(vdd, fall),
                            second + 35 * NS, False, step=step, method="gear")
    return measure.rearm_ns(time, out, vdd, second, release)


def rearm_label(record):
    if record is None:
        return "quiet"
    return f"band{record[1]}" if isinstance(record, tuple) else record


def rearm_records():
    """No noise, the verify record and the band records of the test cases."""
    try:
        seeds = tomllib.loads(BAND_RECORDS.read_text())["seeds"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BenchError(f"unreadable band records {BAND_RECORDS}: {error}") from error
    if not isinstance(seeds, list) or not seeds or not all(
            isinstance(seed, int) and seed >= 0 for seed in seeds):
        raise BenchError(f"band records {BAND_RECORDS} list no seeds or a bad one: {seeds!r}")
    return [None, "verify"] + [("band", seed) for seed in seeds]


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def figure(name, value):
    print(measure.format_figure(name, value))


def bench_trim(setup):
    result = find_code(setup)
    figure("code", result.code)
    figure("quiet_ns", probe(setup, result.code, "verify", QUIET_LENGTH))
    figure("offset_mv", setup.last_offset * 1e3)
    # the mismatch rows judge the quiet time and the code alone
    if setup.sample:
        return
    delay, _ = detect(setup, result.code, BURST_PEAK)
    if delay is None:
        raise NoFigure(f"no detection of a {BURST_PEAK * 1e3:.0f} mV burst at code {result.code}")
    figure("detect_ns", delay)


def bench_threshold(setup):
    result = find_code(setup)
    figure("code", result.code)
    figure("threshold_mv", threshold(setup, result.code))


def bench_spread(setup):
    figure("threshold_mv", threshold(setup, UNTRIMMED_CODE))


def bench_enable(setup):
    result = find_code(setup)
    figure("code", result.code)
    delay = enable_run(setup, result.code)
    if delay is None:
        raise NoFigure("OUT never rose in the enable run")
    figure("detect_ns", delay)


def bench_cost(setup):
    """One 180 ns noisy probe at code 8, with its time points and CPU time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    quiet = probe(setup, UNTRIMMED_CODE, "verify", QUIET_LENGTH)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    points = None
    for line in setup.last_log.splitlines():
        if line.startswith("Transient timepoints"):
            points = float(line.split("=")[1])
    if points is None:
        raise BenchError("no transient time points in the probe log")
    figure("quiet_ns", quiet)
    figure("time_points", points)
    figure("cpu_s", cpu)


def record_label(index):
    return "named" if index is None else f"record{index}"


def bench_records(setup):
    """Trim on the named trim record and on the first records of its family.

    At each code that a record returns, a noiseless 40 mV burst, the
    threshold and the rearm on each rearm record are run. The worst of each is
    the bench's figure.
    """
    codes = set()
    for index in TRIM_RECORDS:
        result = find_code(setup, index)
        figure(f"code_{record_label(index)}", result.code)
        codes.add(result.code)

    delays, thresholds, misses = [], [], []
    for code in sorted(codes):
        delay, _ = detect(setup, code, BURST_PEAK)
        if delay is None:
            misses.append(f"no detection of a {BURST_PEAK * 1e3:.0f} mV burst at code {code}")
        else:
            figure(f"detect_code{code}_ns", delay)
            delays.append(delay)
        try:
            level = threshold(setup, code)
        except NoFigure as reason:
            misses.append(str(reason))
        else:
            figure(f"threshold_code{code}_mv", level)
            thresholds.append(level)

    figure("code_low", min(codes))
    figure("code_high", max(codes))
    if thresholds:
        figure("threshold_low_mv", min(thresholds))
    rearm_misses = records_rearm(setup, sorted(codes))
    if misses:
        raise NoFigure("; ".join(misses + rearm_misses))
    figure("detect_ns", measure.worse_delay(delays, 0.0, WINDOW / NS))
    figure("threshold_high_mv", max(thresholds))
    if rearm_misses:
        raise NoFigure("; ".join(rearm_misses))


def records_rearm(setup, codes):
    """Rearm at each code on each rearm record; the worst case again at half the step.

    Prints rearm_ns only when every case detected the second burst and
    halving the step moved the worst case by less than its margin to the
    window. Returns the misses.
    """
    records = rearm_records()
    plan = [(code, record) for code in codes for record in records]
    with ThreadPoolExecutor(max_workers=setup.jobs) as pool:
        delays = list(pool.map(lambda case: rearm_after_rise(setup, *case), plan))

    cases, misses = [], []
    for (code, record), delay in zip(plan, delays):
        label = rearm_label(record)
        if delay is None:
            misses.append(f"OUT did not rise, fall and rise again within 35 ns of each burst at code {code} on {label}")
        else:
            figure(f"rearm_code{code}_{label}_ns", delay)
            cases.append((delay, code, record))
    if misses:
        return misses

    worst = measure.worse_delay([case[0] for case in cases], 0.0, WINDOW / NS)
    _, code, record = next(case for case in cases if case[0] == worst)
    half = rearm_after_rise(setup, code, record, REARM_STEP / 2)
    if half is None:
        return [f"OUT did not rise, fall and rise again at half the step at code {code} on {rearm_label(record)}"]
    change = abs(half - worst)
    margin = min(abs(worst), abs(WINDOW / NS - worst))
    figure("rearm_half_step_ns", half)
    figure("rearm_step_change_ns", change)
    if change >= margin:
        return [f"halving the step moved the worst rearm (code {code}, {rearm_label(record)}) by "
                f"{change:.2f} ns, against its margin of {margin:.2f} ns"]
    figure("rearm_ns", worst)
    return []


def bench_longburst(setup):
    """A 1 us burst and a 40 mV burst 200 ns after its end; a 1 us burst of 16 mV."""
    result = find_code(setup)
    figure("code", result.code)
    vdd = setup.vdd
    second = ONSET + LONG_BURST + REARM_GAP
    sources = stimulus.source_lines([(BURST_PEAK, ONSET, LONG_BURST), (BURST_PEAK, second)])
    time, out, _ = simulate(setup, f"longburst_{result.code}", result.code, sources, enable_on(vdd),
                            reset_pulse(vdd), second + 35 * NS, False)
    figure("edges_long", measure.rising_edges(time, out, vdd, RELEASE, second))
    delay = measure.detect_after_fall_ns(time, out, vdd, second)
    if delay is None:
        raise NoFigure("OUT did not fall after the long burst and rise again")
    figure("detect_ns", delay)

    sources = stimulus.source_lines([(WEAK_PEAK, ONSET, LONG_BURST)])
    stop = ONSET + LONG_BURST + 100 * NS
    time, out, _ = simulate(setup, f"weakburst_{result.code}", result.code, sources, enable_on(vdd),
                            reset_pulse(vdd), stop, False)
    figure("edges_16mv", measure.rising_edges(time, out, vdd, RELEASE, stop))


def bench_rearm(setup):
    result = find_code(setup)
    figure("code", result.code)
    delays = []
    for noise, label in ((None, "quiet"), ("verify", "noisy")):
        delay = rearm_run(setup, result.code, noise)
        if delay is None:
            raise NoFigure(f"OUT did not rise, fall and rise again in the {label} rearm run")
        figure(f"detect_{label}_ns", delay)
        delays.append(delay)
    figure("detect_ns", measure.worse_delay(delays, 0.0, WINDOW / NS))


def device_noise(setup):
    """Loop-open noise density at DP - DN and the differential impedance there.

    RST high clamps SQ2's gates, which opens the loop. KLU is left out because
    it breaks .noise.
    """
    vdd = setup.vdd
    lines = ["kansrd device noise", f".include {setup.header}", f".include {setup.netlist}",
             f".include {setup.top}", "VDD VDD 0 {vdd}"]
    lines += [line if not line.startswith("VRST") else f"VRST RST 0 {vdd}" for line in static_lines(vdd)]
    lines += [
        "RSP INP 0 50",
        "RSN INN 0 50",
        "VNREF NREF 0 DC 0 AC 1",
        "RNREF NREF 0 1k",
        "IDP 0 xdut.dp DC 0 AC 0.5u",
        "IDN xdut.dn 0 DC 0 AC 0.5u",
        ".control",
        "set num_threads=1",
        f"noise v(xdut.dp,xdut.dn) VNREF dec 20 {NOISE_LOW:.3e} {NOISE_HIGH:.3e}",
        "setplot noise1",
        "wrdata density.txt onoise_spectrum",
        "ac lin 1 1meg 1meg",
        "let z = abs(v(xdut.dp)-v(xdut.dn))/1u",
        "echo impedance_ohm {$&z}",
        ".endc",
        ".end",
    ]
    setup.runs += 1
    folder = setup.folder / f"{setup.runs:02d}_device_noise"
    text = run_ngspice(folder, "\n".join(lines) + "\n")
    frequency, (density,) = measure.read_wrdata(folder / "density.txt")
    band = (frequency >= NOISE_LOW) & (frequency <= NOISE_BAND)
    if not band.any():
        raise BenchError(f"no noise points below {NOISE_BAND:.3g} Hz in {folder}")
    impedance = echoed(text, "impedance_ohm")
    if impedance is None or impedance <= 0:
        raise BenchError(f"no impedance at DP - DN in {folder / 'run.log'}")
    return float(np.median(density[band])), impedance


def bench_devnoise(setup):
    """Quiet probe at the trimmed code with the loop's own noise injected at DP - DN.

    The .noise density is taken as a white current into the node's own
    impedance, which is what the loads', squarers' and resistors' noise is.
    """
    voltage, impedance = device_noise(setup)
    current = voltage / impedance
    figure("vn_dpdn_nv", voltage * 1e9)
    figure("impedance_kohm", impedance / 1e3)
    figure("in_pa", current * 1e12)
    result = find_code(setup)
    figure("code", result.code)
    extra = stimulus.device_noise_lines("xdut.dn", "xdut.dp", current)
    code = result.code
    quiet = probe(setup, code, "verify", QUIET_LENGTH, extra)
    figure("quiet_ns", quiet)
    while quiet < QUIET_LENGTH / NS - 1e-6 and code > 0:
        code -= 1
        quiet = probe(setup, code, "verify", QUIET_LENGTH, extra)
    figure("quiet_code", code)
    figure("backoff", result.searched - code if result.quiet_found else 0)


def bench_longreset(setup):
    result = find_code(setup)
    figure("code", result.code)
    quiet, delay = long_reset_run(setup, result.code)
    figure("quiet_ns", quiet)
    if delay is None:
        raise NoFigure("OUT never rose after the long reset")
    figure("detect_ns", delay)


def bench_supplystep(setup):
    """Noise alone at the trimmed code, with the supply stepped up and back down."""
    result = find_code(setup)
    figure("code", result.code)
    vdd = setup.vdd
    up = RELEASE + 40 * NS
    step = step_points(0.0, [(up, SUPPLY_STEP), (up + 60 * NS, 0.0)])
    sources = stimulus.source_lines(noise="verify") + [f"VSTEP VDDX VDD {pwl(step)}"]
    time, out, _ = simulate(setup, f"supply_{result.code}", result.code, sources, enable_on(vdd),
                            reset_pulse(vdd), RELEASE + QUIET_LENGTH, True, supply="VDDX")
    figure("quiet_ns", measure.quiet_ns(time, out, vdd, RELEASE, QUIET_LENGTH))


BENCHES = {
    "trim": bench_trim,
    "threshold": bench_threshold,
    "spread": bench_spread,
    "enable": bench_enable,
    "rearm": bench_rearm,
    "cost": bench_cost,
    "records": bench_records,
    "longburst": bench_longburst,
    "devnoise": bench_devnoise,
    "longreset": bench_longreset,
    "supplystep": bench_supplystep,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kansrd.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        setup = Setup()
        BENCHES[args.bench](setup)
    except NoFigure as reason:
        print(f"{args.bench}: no figure, {reason}")
        return 0
    except (BenchError, measure.MeasureError, trim.TrimError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
