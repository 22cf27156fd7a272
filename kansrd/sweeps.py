# ----------------------------------------------------------------------------
# sweeps.py  loop model sweeps at the trimmed codes
# ----------------------------------------------------------------------------
import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import bench, measure, model, spread, stimulus, trim

NS = bench.NS
VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}
RECORDS = Path("doc/records")
RUNS = Path("build/sweeps")
SAMPLE_STEP = 10e-12
DETECT_PEAKS_MV = (15, 20, 25, 30, 35, 40, 50, 60, 70, 80)
DETECT_STOP = bench.ONSET + 100 * NS
PROBABILITY_PEAKS_MV = (10, 15, 20, 25, 30, 35, 40)
PROBABILITY_RECORDS = 200
TRIAL_STOP = bench.ONSET + bench.WINDOW + 0.2 * NS
LISTEN_CORNER = "tt"
LISTEN_TOTAL = 1e-3
LISTEN_PERIOD = 200 * NS
LISTEN_RUN = 100
TRAIN_ONES = 10
TRAIN_GAP = 200 * NS
GAIN_LINE = re.compile(r"^b at gain code (\d+) +(\S+)$")
SLICE_LINE = re.compile(r"^k at slice code (\d+) +(\S+)$")
ERRORS = (bench.BenchError, measure.MeasureError, ValueError, OSError)


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters from the records
# ----------------------------------------------------------------------------
def code_gains(path):
    """B at each gain code and k at each slice code of a blocks record."""
    gains = {"b": {}, "k": {}}
    for line in Path(path).read_text(errors="replace").splitlines():
        for name, pattern in (("b", GAIN_LINE), ("k", SLICE_LINE)):
            match = pattern.match(line.strip())
            if match:
                try:
                    gains[name][int(match.group(1))] = float(match.group(2))
                except ValueError as error:
                    raise SweepError(f"{path}: unreadable line {line!r}") from error
    return gains


def corner_params(corner, records=RECORDS):
    """Parameters at the trimmed code, and B and k at every code.

    A, B, kappa and SQ2's full scale come from the blocks record, the rest
    from the fit record. g and k are the fit's secants over the burst and the
    regeneration swing, which the model bench checks against the macro. The
    blocks record's small-signal k runs up to a third higher at ss_cold, so
    it only scales k from one slice code to another.
    """
    code = model.TRIMMED_CODES[corner]
    blocks_path = records / f"blocks_{corner}.txt"
    fit_path = records / f"model_fit_{corner}.txt"
    try:
        blocks = spread.read_figures(blocks_path)
        gains = code_gains(blocks_path)
        fitted = spread.read_figures(fit_path)
    except (OSError, spread.SpreadError) as error:
        raise SweepError(str(error)) from error
    try:
        if int(fitted["code"]) != code:
            raise SweepError(f"{fit_path} was fitted at code {fitted['code']:g}, not {code}")
        params = {
            "a": blocks["a"],
            "b": gains["b"][code >> 2],
            "g": fitted["g"],
            "k": fitted["k"],
            "kappa": blocks["kappa"],
            "d_full": blocks["sq2_full_mv"] * 1e-3,
            "tau": fitted["tau_ns"] * NS,
            "tau_b": fitted["tau_b_ns"] * NS,
            "tau_slicer": fitted["tau_slicer_ns"] * NS,
        }
        codes = {other: dict(params, b=gains["b"][other >> 2],
                             k=fitted["k"] * gains["k"][other & 3] / gains["k"][code & 3]) for other in range(16)}
    except KeyError as error:
        raise SweepError(f"no figure {error} for {corner} in {blocks_path} or {fit_path}") from error
    return code, params, codes


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def write_samples(path, values, step=SAMPLE_STEP):
    """A file source's lines in integer picoseconds and tenths of a microvolt.

    Integers, because formatting them keeps two million lines to a second.
    """
    levels = np.rint(np.asarray(values) * 1e7).astype(np.int64)
    times = np.arange(len(levels), dtype=np.int64) * int(round(step * 1e12))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(("%d %d\n" * len(levels)) % tuple(np.column_stack([times, levels]).ravel().tolist()))


def noise_source_lines(bursts=()):
    """stimulus.source_lines with the noise played from noise.txt in the run folder."""
    lines = [line for line in stimulus.source_lines(bursts) if not line.startswith("VNOISE")]
    return lines + [
        "ANOISE %v([SZ]) noisefile",
        '.model noisefile filesource (file="noise.txt" amploffset=[0] amplscale=[1e-7] timeoffset=0'
        " timescale=1e-12 timerelative=false amplstep=false)",
    ]


def run(folder, text, min_rows=1):
    # a folder serves many trials, so no older wave may be read
    (folder / "wave.txt").unlink(missing_ok=True)
    model.run_model(folder, text)
    time, (out,) = measure.read_wrdata(folder / "wave.txt", min_rows=min_rows)
    return time, out


def outcome(edge, onset=bench.ONSET, window=bench.WINDOW):
    """detected, early (a rise before the burst) or missed, from OUT's first rise."""
    if edge is None:
        return "missed"
    if edge < onset:
        return "early"
    return "detected" if edge <= onset + window else "missed"


def rise_times(time, value, level, after):
    """Interpolated times of every rise through level after `after`."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    rises = time[index - 1] + share * (time[index] - time[index - 1])
    return [float(rise) for rise in rises if rise >= after]


def trial(folder, params, vdd, peak, index):
    write_samples(folder / "noise.txt", stimulus.noise_samples("sweep", index, SAMPLE_STEP, TRIAL_STOP))
    text = model.model_deck(f"trial {index}", params, vdd, noise_source_lines([(peak, bench.ONSET)]),
                            bench.reset_pulse(vdd), TRIAL_STOP)
    time, out = run(folder, text)
    return outcome(measure.first_crossing(time, out, vdd / 2, rising=True, after=bench.RELEASE))


def quiet_probe(folder, params, vdd, length=bench.PROBE_LENGTH):
    """The macro's trim probe on the model: no move of OUT over the trim record."""
    write_samples(folder / "noise.txt", stimulus.noise_samples("trim", None, SAMPLE_STEP, bench.RELEASE + length))
    text = model.model_deck("probe", params, vdd, noise_source_lines(), bench.reset_pulse(vdd), bench.RELEASE + length)
    time, out = run(folder, text)
    return measure.quiet_ns(time, out, vdd, bench.RELEASE, length) >= length / NS - 1e-6


def listen_reset(vdd, windows):
    changes = []
    for window in range(windows):
        start = window * LISTEN_PERIOD
        changes += [(start + bench.RESET_RISE, vdd), (start + bench.RESET_FALL, 0.0)]
    return bench.step_points(0.0, changes)


def listen_run(folder, params, vdd, first, windows):
    """Rises of OUT in each listen window of one run, each window with its own record."""
    records = [stimulus.noise_samples("listen", first + window, SAMPLE_STEP, LISTEN_PERIOD)[:-1]
               for window in range(windows)]
    write_samples(folder / "noise.txt", np.concatenate(records + [records[-1][:2]]))
    text = model.model_deck(f"listen {first}", params, vdd, noise_source_lines(), listen_reset(vdd, windows),
                            windows * LISTEN_PERIOD, stop_on_rise=False)
    time, out = run(folder, text, min_rows=2)
    # the whole listen writes about 3 GB of noise and waves
    for name in ("noise.txt", "wave.txt"):
        (folder / name).unlink()
    return [measure.rising_edges(time, out, vdd, window * LISTEN_PERIOD + bench.RELEASE,
                                 (window + 1) * LISTEN_PERIOD) for window in range(windows)]


def train_run(folder, params, vdd):
    """Delay of each burst of the train, or None, and the rises that belong to no burst."""
    onsets = [bench.ONSET + one * TRAIN_GAP for one in range(TRAIN_ONES)]
    stop = onsets[-1] + 35 * NS
    write_samples(folder / "noise.txt", stimulus.noise_samples("verify", None, SAMPLE_STEP, stop))
    text = model.model_deck("train", params, vdd, noise_source_lines([(bench.BURST_PEAK, t) for t in onsets]),
                            bench.reset_pulse(vdd), stop, stop_on_rise=False)
    time, out = run(folder, text, min_rows=2)
    rises = rise_times(time, out, vdd / 2, bench.RELEASE)
    delays = []
    for one, onset in enumerate(onsets):
        end = onsets[one + 1] if one + 1 < len(onsets) else stop
        inside = [rise for rise in rises if onset <= rise < end]
        delays.append((inside[0] - onset) / NS if inside else None)
    return delays, len(rises) - sum(delay is not None for delay in delays)


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
def sweep_detect_time(corners, failures):
    lines = ["Detection time (ns) of one burst, no noise, from its onset to OUT's first rise.", "",
             "peak_mv " + "".join(f"{corner:>10}" for corner in corners)]
    for peak in DETECT_PEAKS_MV:
        cells = []
        for corner, (code, params, _) in corners.items():
            try:
                delay = model.model_detect(RUNS / "detect_time" / corner / f"{peak}mv", params, VDD[corner],
                                           peak * 1e-3, DETECT_STOP)
                cells.append("none" if delay is None else f"{delay:.2f}")
            except ERRORS as error:
                cells.append("failed")
                failures.append(f"{corner}, {peak} mV: {error}")
        lines.append(f"{peak:7d} " + "".join(f"{cell:>10}" for cell in cells))
    lines += ["", f"none: no rise within {(DETECT_STOP - bench.ONSET) / NS:.0f} ns of the onset."]
    return lines


def sweep_noise_edge(corners, failures):
    lines = ["The macro's trim search run on the model: a binary search for the highest code that the",
             f"'trim' noise record (8 mV rms) leaves quiet for {bench.PROBE_LENGTH / NS:.0f} ns after release, then"
             " one code back.",
             "B at each code from the blocks record, k scaled from the fit by the blocks record's slice ratios.",
             "", "corner     model_code  macro_code  probes"]
    for corner, (code, _, codes) in corners.items():
        folder = RUNS / "noise_edge" / corner
        try:
            result = trim.search(lambda other: quiet_probe(folder / f"{other:02d}", codes[other], VDD[corner]))
        except (trim.TrimError,) + ERRORS as error:
            failures.append(f"{corner}: {error}")
            lines.append(f"{corner:<10} failed")
            continue
        probes = " ".join(f"{other}{'q' if quiet else 'f'}" for other, quiet in result.probes)
        lines.append(f"{corner:<10} {result.code:10d}  {code:10d}  {probes}")
    lines += ["", "Probes: code, then q (quiet) or f (fired). The macro's codes are those of its own trim search."]
    return lines


def sweep_probability(corners, failures):
    lines = [f"Detection probability over {PROBABILITY_RECORDS} noise records a point (seed family 'sweep',",
             f"records 0 to {PROBABILITY_RECORDS - 1}, 8 mV rms): OUT's first rise after release lies",
             f"within {bench.WINDOW / NS:.0f} ns of the onset. Early counts rises before the onset.", ""]
    for corner, (code, params, _) in corners.items():
        lines += [f"{corner}, code {code}", "", "peak_mv  detected  early  missed  probability"]
        for peak in PROBABILITY_PEAKS_MV:
            counts = {"detected": 0, "early": 0, "missed": 0}
            folder = RUNS / "probability" / corner / f"{peak}mv"
            try:
                for index in range(PROBABILITY_RECORDS):
                    counts[trial(folder, params, VDD[corner], peak * 1e-3, index)] += 1
            except ERRORS as error:
                failures.append(f"{corner}, {peak} mV, record {index}: {error}")
                lines.append(f"{peak:7d}  failed at record {index}")
                continue
            lines.append(f"{peak:7d}  {counts['detected']:8d}  {counts['early']:5d}  {counts['missed']:6d}"
                         f"  {counts['detected'] / PROBABILITY_RECORDS:11.3f}")
        lines.append("")
    return lines


def sweep_false_alarms(corners, failures):
    if LISTEN_CORNER not in corners:
        failures.append(f"no parameters at {LISTEN_CORNER}")
        return [f"No run: no parameters at {LISTEN_CORNER}."]
    code, params, _ = corners[LISTEN_CORNER]
    listen = LISTEN_PERIOD - bench.RELEASE
    windows = int(math.ceil(LISTEN_TOTAL / listen))
    rises = []
    for first in range(0, windows, LISTEN_RUN):
        count = min(LISTEN_RUN, windows - first)
        try:
            rises += listen_run(RUNS / "false_alarms" / f"{first:05d}", params, VDD[LISTEN_CORNER], first, count)
        except ERRORS as error:
            failures.append(f"windows {first} to {first + count - 1}: {error}")
            rises += [None] * count
    done = [value for value in rises if value is not None]
    fired = [window for window, value in enumerate(rises) if value]
    lines = [
        f"Noise alone at {LISTEN_CORNER}, code {code}. The receiver is reset every {LISTEN_PERIOD / NS:.0f} ns",
        f"(RST high from {bench.RESET_RISE / NS:.0f} to {bench.RESET_FALL / NS:.0f} ns of each window) and listens"
        f" for the remaining {listen / NS:.2f} ns.",
        "Each window has its own noise record (seed family 'listen', record = window number, 8 mV rms).",
        f"Runs of {LISTEN_RUN} windows follow one another, each starting from its operating point, where",
        "the offset loop is settled.",
        "The model's noise edge lies above the macro's (sweeps_noise_edge.txt), so this rate is optimistic.",
        "",
        "figure                          value",
        f"windows                  {len(rises):12d}",
        f"windows_run              {len(done):12d}",
        f"listen_us                {len(done) * listen * 1e6:12.1f}",
        f"windows_with_a_rise      {len(fired):12d}",
        f"rises                    {sum(done):12d}",
        f"false_alarms_per_ms      {sum(done) / (len(done) * listen * 1e3) if done else float('nan'):12.3g}",
    ]
    if fired:
        lines += ["", "Windows with a rise: " + " ".join(str(window) for window in fired[:40])
                  + (" ..." if len(fired) > 40 else "")]
    return lines


def sweep_train(corners, failures):
    lines = [f"Ten 40 mV bursts {TRAIN_GAP / NS:.0f} ns apart after one reset, noise record 'verify'"
             " (8 mV rms).", "Delay (ns) of the first rise of OUT after each onset and before the next.", "",
             "burst " + "".join(f"{corner:>10}" for corner in corners)]
    results = {}
    for corner, (code, params, _) in corners.items():
        try:
            results[corner] = train_run(RUNS / "train" / corner, params, VDD[corner])
        except ERRORS as error:
            failures.append(f"{corner}: {error}")
    for one in range(TRAIN_ONES):
        cells = []
        for corner in corners:
            if corner not in results:
                cells.append("failed")
            else:
                delay = results[corner][0][one]
                cells.append("missed" if delay is None else f"{delay:.2f}")
        lines.append(f"{one + 1:5d} " + "".join(f"{cell:>10}" for cell in cells))
    lines.append("other " + "".join(f"{results[corner][1] if corner in results else 'failed':>10}"
                                    for corner in corners))
    lines += ["", "other: rises that follow no burst or repeat within one gap."]
    return lines


SWEEPS = {
    "detect_time": sweep_detect_time,
    "noise_edge": sweep_noise_edge,
    "train": sweep_train,
    "probability": sweep_probability,
    "false_alarms": sweep_false_alarms,
}


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def parameter_lines(corners):
    names = ("a", "b", "g", "k", "kappa", "tau", "tau_b", "tau_slicer", "d_full")
    lines = ["Model parameters (times in ns).", "", "parameter   " + "".join(f"{c:>10}" for c in corners)]
    lines.append("code        " + "".join(f"{code:>10d}" for code, _, _ in corners.values()))
    for name in names:
        scale = 1 / NS if name.startswith("tau") else 1
        lines.append(f"{name:<12}" + "".join(f"{params[name] * scale:>10.4g}" for _, params, _ in corners.values()))
    return lines


def record_text(name, corners, body, failures, cpu, missing):
    inputs = ", ".join(f"doc/records/blocks_{corner}.txt and model_fit_{corner}.txt" for corner in VDD)
    lines = [
        f"# Generated by `make sweeps` ({name}) from {inputs}; do not edit.",
        "# Every figure below comes from the Verilog-A loop model (model/kansrd.va) in ngspice, not from the macro.",
        "# A, B, kappa and d_full from the blocks records at the trimmed code, g, k and the time constants"
        " from the model fit records.",
        f"# CPU time of the sweep's ngspice runs: {cpu:.1f} s.",
        "",
    ] + parameter_lines(corners) + [""] + body + ["", "Failures:"]
    lines += [f"  {line}" for line in missing + failures] or ["  none"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kansrd.sweeps")
    parser.add_argument("sweeps", nargs="*", help=f"any of {', '.join(SWEEPS)}; default all, cheapest first")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.sweeps) - set(SWEEPS))
    if unknown:
        parser.error(f"unknown sweeps {', '.join(unknown)}")
    if not model.OSDI.is_file():
        print(f"sweeps: missing {model.OSDI}, run make model", file=sys.stderr)
        return 1
    corners, missing = {}, []
    for corner in VDD:
        try:
            corners[corner] = corner_params(corner)
        except SweepError as error:
            missing.append(f"{corner}: {error}")
    status = 1 if missing else 0
    for name in args.sweeps or list(SWEEPS):
        failures = []
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        body = SWEEPS[name](corners, failures)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        path = RECORDS / f"sweeps_{name}.txt"
        path.write_text(record_text(name, corners, body, failures, cpu, missing))
        print(f"sweeps: {path}, {cpu:.1f} CPU seconds, {len(failures)} failures")
        status = 1 if failures else status
    return status


if __name__ == "__main__":
    sys.exit(main())
