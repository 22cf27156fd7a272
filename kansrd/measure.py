# ----------------------------------------------------------------------------
# measure.py  edges and figures from ngspice waveform files
# ----------------------------------------------------------------------------
import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, columns=1, min_rows=2):
    """Time and values from an ngspice wrdata file of `columns` vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < min_rows or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns and {min_rows} rows or more, "
                           f"got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return time, [data[:, 2 * i + 1] for i in range(columns)]


def first_crossing(time, value, level, rising=True, after=0.0):
    """Interpolated time of the first crossing of level after `after`, or None."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    for i in range(1, len(time)):
        if time[i] < after:
            continue
        if rising and above[i] and not above[i - 1]:
            pass
        elif not rising and above[i - 1] and not above[i]:
            pass
        else:
            continue
        span = value[i] - value[i - 1]
        share = (level - value[i - 1]) / span if span else 0.0
        return max(float(time[i - 1] + share * (time[i] - time[i - 1])), after)
    return None


def first_transition(time, value, level, after=0.0):
    """Earliest crossing of level in either direction after `after`, or None."""
    edges = [first_crossing(time, value, level, rising, after) for rising in (True, False)]
    edges = [edge for edge in edges if edge is not None]
    return min(edges) if edges else None


def detect_ns(time, out, vdd, onset, release):
    """Burst onset to the first rise of OUT after reset release, in ns.

    A rise before the onset (a false regeneration) reads negative.
    Returns None when OUT never rises.
    """
    edge = first_crossing(time, out, vdd / 2, rising=True, after=release)
    if edge is None:
        return None
    return (edge - onset) * 1e9


def quiet_ns(time, out, vdd, release, length):
    """Reset release to the first transition of OUT, or the run's length."""
    if time[-1] < release + length - 1e-12:
        edge = first_transition(time, out, vdd / 2, after=release)
        if edge is None and out[-1] > vdd / 2:
            # OUT was already high where the run stopped, at the operating
            # point or before release, so the probe fired at once
            return max(0.0, (time[-1] - release) * 1e9)
        if edge is None:
            raise MeasureError(f"run ended at {time[-1] * 1e9:.3f} ns with no transition, "
                               f"before its length of {length * 1e9:.3f} ns")
        return (edge - release) * 1e9
    edge = first_transition(time, out, vdd / 2, after=release)
    if edge is None or edge > release + length:
        return length * 1e9
    return (edge - release) * 1e9


def rearm_ns(time, out, vdd, onset, release):
    """Second burst's onset to the first rise of OUT after OUT's first fall."""
    first_rise = first_crossing(time, out, vdd / 2, rising=True, after=release)
    if first_rise is None:
        return None
    fall = first_crossing(time, out, vdd / 2, rising=False, after=first_rise)
    if fall is None:
        return None
    edge = first_crossing(time, out, vdd / 2, rising=True, after=fall)
    if edge is None:
        return None
    return (edge - onset) * 1e9


def worse_delay(delays, low, high):
    """The later delay, or the one farthest outside the window [low, high].

    A false early rise reads below the window, so it counts as the worse of
    two delays however early or late the other one is.
    """
    delays = list(delays)
    if not delays:
        raise MeasureError("no delay to compare")
    for delay in delays:
        if delay is None or not math.isfinite(delay):
            raise MeasureError(f"delay {delay} is not a finite value")
    outside = [delay for delay in delays if not low <= delay <= high]
    if outside:
        return min(outside, key=lambda delay: min(delay - low, high - delay))
    return max(delays)


def rising_edges(time, out, vdd, start, stop):
    """Number of rises of OUT through half the supply between start and stop."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(out, dtype=float) > vdd / 2
    inside = (time[1:] >= start) & (time[1:] <= stop)
    return int(np.sum(above[1:] & ~above[:-1] & inside))


def detect_after_fall_ns(time, out, vdd, onset):
    """Onset to the first rise of OUT after its last fall before the onset, in ns.

    A rise before the onset reads negative, and so does an OUT that never fell
    after the earlier burst. None means that OUT never rises after that fall.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    falls = []
    edge = first_crossing(time, out, vdd / 2, rising=False)
    while edge is not None and edge < onset:
        falls.append(edge)
        edge = first_crossing(time, out, vdd / 2, rising=False, after=edge + 1e-15)
    after = falls[-1] if falls else 0.0
    rise = first_crossing(time, out, vdd / 2, rising=True, after=after)
    if rise is None:
        return None
    return (rise - onset) * 1e9


def format_figure(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    return f"{name} = {value:.4g}"


def read_raw_state(path):
    """Node voltages at the last point of an ASCII ngspice rawfile.

    Branch currents and the time vector are left out, so that what comes back
    can be written as initial conditions of a following run.
    """
    try:
        lines = open(path, errors="replace").read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ASCII rawfile") from error
    variables = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        variables.append((words[1], words[2]))
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        numbers.append(words[-1])
    points = len(numbers) // count
    if points < 1 or len(numbers) != points * count:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} variables")
    last = numbers[(points - 1) * count:]
    state = {}
    for (name, kind), text in zip(variables, last):
        try:
            value = float(text)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable value {text!r} of {name}") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}: non-finite value of {name}")
        if kind != "voltage" or "#" in name:
            continue
        if name.startswith(("v(", "V(")) and name.endswith(")"):
            name = name[2:-1]
        state[name] = value
    if not state:
        raise MeasureError(f"{path}: no node voltages")
    return state
