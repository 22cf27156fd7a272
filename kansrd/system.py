# ----------------------------------------------------------------------------
# system.py  burst-gating counter driving the macro through d_cosim
# ----------------------------------------------------------------------------
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from . import bench, measure, stimulus, trim

NS = bench.NS
CLOCK_PERIOD = 5 * NS
BIT_PERIOD = 40 * CLOCK_PERIOD     # period setting of the d_cosim wrapper
# The counter leaves reset at once and raises EN on the clock's first edge,
# 50 ps in, because its EN is low at the operating point. An EN dip of 2.5 ns
# swung VY by 0.7 V and fired the loop at RST release.
RELEASE_EDGE = 20e-12
FIRST_ONSET = bench.READY + CLOCK_PERIOD
SENT = (1, 0, 1)
# detection, synchroniser and listen time of the last bit, with margin
TAIL = 100 * NS
SEARCH_HOLD = 20e-6
BRIDGE_DELAY = 1e-12
COSIM_DELAY = 10e-12
IMAGE = Path("build") / "counter_cosim.vvp"
WAVES = ("out", "en", "rst", "rx_bit", "rx_valid")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def onsets():
    return [FIRST_ONSET + index * BIT_PERIOD for index, bit in enumerate(SENT) if bit]


def stop_time():
    return FIRST_ONSET + (len(SENT) - 1) * BIT_PERIOD + TAIL


def counter_lines(vdd, image):
    """Clock, counter reset, bridges and the counter, driving ENS and RSTS."""
    high = f"{vdd:.4g}"
    half = f"{vdd / 2:.4g}"
    return [
        f".model adc adc_bridge(in_low={half} in_high={half} "
        f"rise_delay={BRIDGE_DELAY:.3e} fall_delay={BRIDGE_DELAY:.3e})",
        f".model dac dac_bridge(out_low=0 out_high={high} out_undef={half} "
        f"t_rise={bench.EDGE:.3e} t_fall={bench.EDGE:.3e})",
        f'.model gate d_cosim(simulation="ivlng" sim_args=["{image}"] delay={COSIM_DELAY:.3e})',
        f"VCLK CLK 0 PULSE(0 {high} 0 {bench.EDGE:.3e} {bench.EDGE:.3e} "
        f"{CLOCK_PERIOD / 2 - bench.EDGE:.4e} {CLOCK_PERIOD:.4e})",
        f"VRSTN RSTN 0 {bench.pwl([(0.0, 0.0), (RELEASE_EDGE, vdd)])}",
        "AIN [CLK RSTN OUT] [clk_d rstn_d out_d] adc",
        "AGATE [clk_d rstn_d out_d] [en_d rst_d bit_d valid_d locked_d] gate",
        "AOUT [en_d rst_d bit_d valid_d locked_d] [ENS RSTS RX_BIT RX_VALID LOCKED] dac",
    ]


def system_deck(setup, code, state, image):
    """deck_text's macro and pins, with the counter in place of the EN and RST sources."""
    vdd = setup.vdd
    sources = stimulus.source_lines([(bench.BURST_PEAK, onset) for onset in onsets()], noise="verify")
    text = bench.deck_text(setup, "system", code, sources, bench.enable_on(vdd), [(0.0, 0.0)],
                           stop_time(), False, state)
    head = text.split(".control\n")[0].splitlines()
    kept = [line for line in head if not line.startswith(("VENS ", "VRSTS "))]
    if len(head) - len(kept) != 2:
        raise bench.BenchError("deck_text no longer has one EN and one RST source to replace")
    saved = " ".join(f"v({name})" for name in WAVES)
    control = [
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {bench.MAX_STEP:.3e} {stop_time():.6e} 0 {bench.MAX_STEP:.3e}",
        f"wrdata wave.txt {saved}",
        "rusage everything",
        ".endc",
        ".end",
    ]
    return "\n".join(kept + counter_lines(vdd, image) + control) + "\n"


# ----------------------------------------------------------------------------
# Decoding
# ----------------------------------------------------------------------------
def crossings(time, value, level):
    """Interpolated times of every crossing of level, each with True for a rise."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1]) + 1
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    times = time[index - 1] + share * (time[index] - time[index - 1])
    return [(float(t), bool(rising)) for t, rising in zip(times, above[index])]


def decode(time, rx_bit, rx_valid, vdd):
    """Bits that the counter presented, RX_BIT read in the middle of each RX_VALID pulse."""
    level = vdd / 2
    if rx_valid[0] > level:
        raise measure.MeasureError("RX_VALID is high at the start of the run")
    edges = crossings(time, rx_valid, level)
    if edges and edges[-1][1]:
        raise measure.MeasureError(f"RX_VALID still high at the end, rose at {edges[-1][0] / NS:.1f} ns")
    bits = []
    for (start, _), (end, _) in zip(edges[0::2], edges[1::2]):
        if not 0.5 * CLOCK_PERIOD < end - start < 1.5 * CLOCK_PERIOD:
            raise measure.MeasureError(f"RX_VALID pulse of {(end - start) / NS:.2f} ns at "
                                       f"{start / NS:.1f} ns, not one clock cycle")
        sample = float(np.interp((start + end) / 2, time, rx_bit))
        if sample < 0.1 * vdd:
            bits.append(0)
        elif sample > 0.9 * vdd:
            bits.append(1)
        else:
            raise measure.MeasureError(f"RX_BIT at {sample:.3f} V in the pulse at {start / NS:.1f} ns")
    return bits


def bit_errors(decoded, sent=SENT):
    """Bits that differ, plus every bit missing or extra."""
    wrong = sum(a != b for a, b in zip(decoded, sent))
    return wrong + abs(len(decoded) - len(sent))


def edge_line(name, time, value, level):
    edges = crossings(time, value, level)
    if not edges:
        return f"{name:<4} no edge"
    return f"{name:<4} " + ", ".join(f"{'rise' if rising else 'fall'} {t / NS:.1f}"
                                     for t, rising in edges) + " ns"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def system_run(setup, code, image):
    """One transient of the counter and the macro, from the search-mode state.

    The macro starts from its enabled state with RST low, held with no input,
    because a powered-down operating point leaves the hold capacitor at an
    arbitrary voltage that the offset loop takes hundreds of microseconds to
    correct.
    """
    vdd = setup.vdd
    state = bench.held_state(setup, f"search_{code}", code, bench.enable_on(vdd), [(0.0, 0.0)],
                             SEARCH_HOLD)

    setup.runs += 1
    folder = setup.folder / f"{setup.runs:02d}_system_{code}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bench.run_ngspice(folder, system_deck(setup, code, state, image))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    time, waves = read_waves(folder / "wave.txt")
    return time, waves, cpu


def read_waves(path):
    time, waves = measure.read_wrdata(path, columns=len(WAVES))
    if time[-1] < stop_time() - 1e-12:
        raise measure.MeasureError(f"{path} ends at {time[-1] / NS:.1f} ns, "
                                   f"before the run's {stop_time() / NS:.1f} ns")
    return time, dict(zip(WAVES, waves))


def bench_system(setup, image):
    if not image.is_file():
        raise bench.BenchError(f"missing {image}, which `make build` compiles")
    result = bench.find_code(setup)
    bench.figure("code", result.code)

    time, waves, cpu = system_run(setup, result.code, image)
    level = setup.vdd / 2
    if not any(rising for _, rising in crossings(time, waves["en"], level)):
        raise bench.BenchError("EN never rose, so the counter did not run")
    print("bursts at " + ", ".join(f"{onset / NS:.1f}" for onset in onsets()) + " ns")
    for name in ("en", "rst", "out"):
        print(edge_line(name.upper(), time, waves[name], level))

    decoded = decode(time, waves["rx_bit"], waves["rx_valid"], setup.vdd)
    print(f"decoded bits {' '.join(map(str, decoded)) or 'none'}, sent {' '.join(map(str, SENT))}")
    bench.figure("bit_errors", bit_errors(decoded))
    bench.figure("out_rises", measure.rising_edges(time, waves["out"], setup.vdd, 0.0, time[-1]))
    bench.figure("cpu_s", cpu)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kansrd.system")
    parser.parse_args(argv)
    try:
        bench_system(bench.Setup(), Path.cwd() / IMAGE)
    except (bench.BenchError, measure.MeasureError, trim.TrimError, ValueError) as error:
        print(f"system: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
