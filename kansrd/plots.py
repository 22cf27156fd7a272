# ----------------------------------------------------------------------------
# plots.py  datasheet curves from the committed records
# ----------------------------------------------------------------------------
"""Draw the datasheet's curves from records in doc/records/.

Usage: python3 -m kansrd.plots [RECORDS OUT_FOLDER]
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (4.2, 3.0)
DPI = 100


class PlotError(Exception):
    pass


def table_after(lines, heading, columns):
    """Rows of numbers under the line that starts with heading, up to a blank line."""
    try:
        start = next(i for i, line in enumerate(lines) if line.split()[:len(heading)] == heading)
    except StopIteration as error:
        raise PlotError(f"no table headed {' '.join(heading)}") from error
    rows = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words:
            break
        if len(words) != columns:
            raise PlotError(f"garbled table line {line!r}")
        rows.append(words)
    if not rows:
        raise PlotError(f"empty table headed {' '.join(heading)}")
    return rows


def number(word):
    return None if word == "none" else float(word)


def detection_times(path):
    rows = table_after(Path(path).read_text().splitlines(), ["peak_mv"], 4)
    peaks = [float(row[0]) for row in rows]
    return peaks, {corner: [number(row[1 + index]) for row in rows] for index, corner in enumerate(CORNERS)}


def probabilities(path):
    lines = Path(path).read_text().splitlines()
    curves = {}
    for corner in CORNERS:
        try:
            start = next(i for i, line in enumerate(lines) if line.startswith(f"{corner}, code"))
        except StopIteration as error:
            raise PlotError(f"{path}: no table for {corner}") from error
        rows = table_after(lines[start:], ["peak_mv", "detected"], 5)
        curves[corner] = ([float(row[0]) for row in rows], [float(row[4]) for row in rows])
    return curves


def loop_figures(path):
    values = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:3] == ["loop", "figure", "code"]:
            values.append((int(words[3]), float(words[4])))
    if [code for code, _ in values] != list(range(16)):
        raise PlotError(f"{path}: loop figures are not codes 0 to 15")
    return [value for _, value in values]


def signoff_values(path):
    values = {}
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for record in csv.DictReader(lines):
        values[(record["row"], record["where"])] = float(record["value"])
    if not values:
        raise PlotError(f"{path}: no values")
    return values


def samples(path):
    rows = table_after(Path(path).read_text().splitlines(), ["sample", "code"], 6)
    return [[None if word == "-" else float(word) for word in row] for row in rows]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_detection_time(records, out):
    peaks, curves = detection_times(records / "sweeps_detect_time.txt")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, times in curves.items():
        points = [(peak, time) for peak, time in zip(peaks, times) if time is not None]
        axes.plot(*zip(*points), "o-", color=COLOURS[corner], label=corner)
    axes.axhline(30, color="grey", linestyle="--", linewidth=0.8)
    axes.set(xlabel="burst peak (mV)", ylabel="detection time (ns)", title="Detection time, model")
    axes.legend()
    save(figure, out / "plot_detection_time.png")


def plot_probability(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (peaks, probability) in probabilities(records / "sweeps_probability.txt").items():
        axes.plot(peaks, probability, "o-", color=COLOURS[corner], label=corner)
    axes.set(xlabel="burst peak (mV)", ylabel="detected within 30 ns",
             title="Detection probability, model, 8 mV rms")
    axes.legend()
    save(figure, out / "plot_probability.png")


def plot_loop_figure(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        axes.semilogy(range(16), loop_figures(records / f"blocks_{corner}.txt"), "o-",
                      color=COLOURS[corner], label=corner)
    axes.set(xlabel="trim code", ylabel="loop figure", title="Loop figure against code, schematic")
    axes.legend()
    save(figure, out / "plot_loop_figure.png")


def plot_trim(records, out):
    values = signoff_values(records / "signoff_values.csv")
    figure, (codes, thresholds) = plt.subplots(1, 2, figsize=(6.0, 3.0))
    positions = range(len(CORNERS))
    codes.bar(positions, [values[("trim_margin", corner)] for corner in CORNERS], color="tab:blue")
    codes.axhline(2, color="grey", linestyle="--", linewidth=0.8)
    codes.axhline(13, color="grey", linestyle="--", linewidth=0.8)
    codes.set(xticks=list(positions), xticklabels=CORNERS, ylabel="trimmed code", ylim=(0, 15))
    thresholds.bar(positions, [values[("threshold", corner)] for corner in CORNERS], color="tab:green")
    thresholds.axhline(20, color="grey", linestyle="--", linewidth=0.8)
    thresholds.axhline(40, color="grey", linestyle="--", linewidth=0.8)
    thresholds.set(xticks=list(positions), xticklabels=CORNERS, ylabel="threshold after trim (mV)")
    figure.suptitle("Trim and threshold, schematic")
    save(figure, out / "plot_trim.png")


def plot_samples(records, out):
    rows = samples(records / "mismatch_samples.txt")
    figure, axes = plt.subplots(figsize=SIZE)
    offsets = [row[5] for row in rows]
    quiet = [row[2] for row in rows]
    axes.scatter(offsets, quiet, color="tab:blue")
    for row in rows:
        axes.annotate(f"{row[0]:.0f} ({row[1]:.0f})", (row[5], row[2]), fontsize=7,
                      textcoords="offset points", xytext=(3, 3))
    axes.axhline(70, color="grey", linestyle="--", linewidth=0.8)
    axes.set(xlabel="idle offset at DP - DN (mV)", ylabel="quiet time (ns)",
             title="Mismatch samples (code), schematic, tt")
    save(figure, out / "plot_samples.png")


def main(argv):
    records = Path(argv[1]) if len(argv) > 1 else Path("doc/records")
    out = Path(argv[2]) if len(argv) > 2 else Path("doc")
    try:
        for plot in (plot_detection_time, plot_probability, plot_loop_figure, plot_trim, plot_samples):
            plot(records, out)
    except (OSError, KeyError, ValueError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
