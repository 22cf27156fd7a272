# ----------------------------------------------------------------------------
# model.py  loop model fit and its check against the macro
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import bench, loopgain, measure, stimulus, trim

NS = bench.NS
OSDI = Path(__file__).resolve().parents[1] / "build" / "kansrd.osdi"
VY_RISE = 0.3
# VY crosses the slicer at about 0.1 V/ns when the loop fires on a 40 mV burst
SLICER_RAMP = 0.1 / NS
OPEN_LOOP_STOP = bench.ONSET + stimulus.BURST_S + 20 * NS
FIT_STEP = 5e-12
TAU_LOW = 0.5 * NS
TAU_HIGH = 50 * NS
# codes the macro trims to in the sign-off run at 7e13c86 (schematic), for
# fits outside the trim search
TRIMMED_CODES = {"tt": 8, "ss_cold": 6, "ff_hot": 14}


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Fit from block runs
# ----------------------------------------------------------------------------
def echoed_value(values, name, run):
    value = values.get(name)
    if value is None or not math.isfinite(value):
        raise FitError(f"no {name} from the {run} run")
    return value


def secant_gains(setup, code, a, kappa):
    """g over the burst's level at VX, k from U = 0 to the regeneration swing."""
    level = a * bench.BURST_PEAK
    swing = kappa * VY_RISE
    control = [
        f"dc VXD 0 {level:.6g} {level:.6g}",
        "let vd = v(dp)-v(dn)",
        f"let g = (vd[1]-vd[0])/{level**2:.6g}",
        "echo lg_g {$&g}",
        f"dc VU 0 {swing:.6g} {swing:.6g}",
        "let vd = v(dp)-v(dn)",
        f"let k = (vd[1]-vd[0])/{swing**2:.6g}",
        "echo lg_k {$&k}",
        f"dc VU 0 {loopgain.U_FULL} 10m",
        "let vd = v(dp)-v(dn)",
        "let full = maximum(vd)-vd[0]",
        "echo lg_full {$&full}",
    ]
    body = loopgain.core_body(setup.vdd, code & 3, code >> 2)
    values = loopgain.run(setup, f"secant_{code}", body, control)
    return {name: echoed_value(values, name, "secant") for name in ("g", "k", "full")}


def amplifier_pole(setup, msb):
    """Time constant of VY over DP - DN above the loop's band."""
    control = [
        "ac dec 20 1meg 10g",
        "let ratio = abs(v(vyp)-v(vyn))/abs(v(dp)-v(dn))",
        "meas ac ratio_mid find ratio at=10meg",
        "let corner = ratio_mid/sqrt(2)",
        "meas ac pole when ratio=$&corner fall=1",
        "let tau_b = 1/(2*pi*pole)",
        "echo lg_tau_b {$&tau_b}",
    ]
    body = loopgain.core_body(setup.vdd, 0, msb, forced_gates=False)
    return echoed_value(loopgain.run(setup, f"pole_{msb}", body, control), "tau_b", "amplifier pole")


def slicer_delay(setup):
    """VY crossing the rising level to OUT at half supply, on the amplifier's common mode.

    A second slicer on the bias and VYC of the blocks takes the ramp, so its
    inputs sit where the macro's do.
    """
    vdd = setup.vdd
    start = 2 * NS
    low, high = -0.1, 0.6
    ramp = bench.pwl([(0.0, low), (start, low), (start + (high - low) / SLICER_RAMP, high)])
    body = loopgain.core_body(vdd, 0, 0) + [
        f"VRAMP VR 0 {ramp}",
        "BRP RP 0 V = v(VYC) + 0.5*v(VR)",
        "BRN RN 0 V = v(VYC) - 0.5*v(VR)",
        "XPROBE RP RN EN PROBE VBN VBP VDD 0 slicer",
        "CPROBE PROBE 0 20f",
    ]
    control = [
        f"tran 5p {start + (high - low) / SLICER_RAMP:.6e} 0 5p",
        f"meas tran cross when v(vr)={VY_RISE} rise=1",
        f"meas tran fired when v(probe)={vdd / 2:.6g} rise=1",
        "let delay = fired-cross",
        "echo lg_delay {$&delay}",
    ]
    delay = echoed_value(loopgain.run(setup, "slicer", body, control), "delay", "slicer")
    if delay <= 0:
        raise FitError(f"slicer delay of {delay:.3g} s")
    return delay


def open_loop_rise(setup, code):
    """DP - DN of the macro under the 40 mV burst with RST held, so SQ2 is clamped.

    RST rises after the operating point, as in every deck. Held from the
    start, the operating point at ss_cold did not converge.
    """
    vdd = setup.vdd
    sources = stimulus.source_lines([(bench.BURST_PEAK, bench.ONSET)])
    reset = bench.step_points(0.0, [(bench.RESET_RISE, vdd)])
    text = bench.deck_text(setup, f"open_loop_{code}", code, sources, bench.enable_on(vdd), reset,
                           OPEN_LOOP_STOP, False)
    for old, new in (("save v(out)", "save v(xdut.dp) v(xdut.dn)"),
                     ("wrdata wave.txt v(out)", "wrdata wave.txt v(xdut.dp)-v(xdut.dn)")):
        if old not in text:
            raise FitError(f"no line '{old}' in the macro's deck")
        text = text.replace(old, new)
    setup.runs += 1
    folder = setup.folder / f"{setup.runs:02d}_open_loop_{code}"
    bench.run_ngspice(folder, text)
    time, (difference,) = measure.read_wrdata(folder / "wave.txt")
    before = difference[time <= bench.ONSET]
    if not before.size:
        raise FitError("open-loop run has no point before the burst")
    return float(np.max(difference) - before[-1])


def single_pole_peak(tau, drive, step=FIT_STEP):
    """Peak of a single pole of time constant tau driven by the sampled drive."""
    decay = math.exp(-step / tau)
    level = peak = 0.0
    for value in drive:
        level = level * decay + value * (1 - decay)
        peak = max(peak, level)
    return peak


def burst_drive(a, g, step=FIT_STEP):
    """g (A v)^2 over the burst, carrier averaged, then 5 ns of nothing."""
    time = np.arange(0.0, stimulus.BURST_S + 5 * NS, step)
    window = stimulus.window_value(time, 0.0)
    return g * (a * bench.BURST_PEAK * window) ** 2 / 2


def fit_tau(peak, drive):
    """Time constant whose single pole reaches the simulated open-loop peak, by bisection."""
    if not 0 < peak < single_pole_peak(TAU_LOW, drive):
        raise FitError(f"open-loop peak of {peak * 1e3:.3g} mV lies outside the fit's range")
    low, high = TAU_LOW, TAU_HIGH
    for _ in range(40):
        middle = math.sqrt(low * high)
        if single_pole_peak(middle, drive) > peak:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit(setup, code):
    """Model parameters at a trim code, and the small-signal tau for comparison."""
    common = loopgain.coupling_and_input(setup)
    amplifier = loopgain.amplifier_gain(setup, code >> 2)
    a = echoed_value(common, "a", "input")
    kappa = echoed_value(common, "kappa", "coupling")
    secant = secant_gains(setup, code, a, kappa)
    params = {
        "a": a,
        "b": echoed_value(amplifier, "b", "amplifier"),
        "g": secant["g"],
        "k": secant["k"],
        "kappa": kappa,
        "d_full": secant["full"],
        "tau_b": amplifier_pole(setup, code >> 2),
        "tau_slicer": slicer_delay(setup) / math.log(2),
    }
    # The loop-open rise under the burst itself gives tau: the front end
    # integrates a large burst more slowly than the small-signal pole says.
    params["tau"] = fit_tau(open_loop_rise(setup, code), burst_drive(a, params["g"]))
    return params, echoed_value(amplifier, "tau", "amplifier")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def model_lines(params, name="kansrd_fit"):
    values = " ".join(f"{key}={value:.6g}" for key, value in sorted(params.items()))
    return [f".model {name} kansrd {values}", f"NDUT INP INN EN RST OUT VDD 0 {name}", "COUT OUT 0 20f"]


def model_deck(title, params, vdd, sources, reset, stop, stop_on_rise=True):
    """The model between the macro's pin sources, EN high, one transient, OUT written out."""
    lines = [
        f"kansrd model {title}",
        f"VDD VDD 0 {vdd:.6g}",
        f"VENS ENS 0 {bench.pwl(bench.enable_on(vdd))}",
        f"RENS ENS EN {bench.PIN_OHMS}",
        f"VRSTS RSTS 0 {bench.pwl(reset)}",
        f"RRSTS RSTS RST {bench.PIN_OHMS}",
    ] + model_lines(params) + list(sources)
    # pre_osdi also serves runs outside signoff, whose own init loads the same
    # file. Gear, because trapezoidal steps ring on the clamp's 10 ps mode.
    lines += [
        ".option method=gear",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "save v(out)",
    ]
    if stop_on_rise:
        lines.append(f"stop when v(out) > {vdd / 2:.4g}")
    lines += [
        f"tran {bench.MAX_STEP:.3e} {stop:.6e} 0 {bench.MAX_STEP:.3e}",
        "wrdata wave.txt v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_model(folder, text):
    """bench.run_ngspice, failing also on a parameter that the model does not know."""
    log = bench.run_ngspice(folder, text)
    if "Model issue" in log:
        raise bench.BenchError(f"ngspice ignored a model parameter in {folder / 'run.log'}")
    return log


def model_detect(folder, params, vdd, peak=bench.BURST_PEAK, stop=bench.DETECT_STOP):
    """The model's detection of one burst, as bench.detect measures the macro's."""
    sources = stimulus.source_lines([(peak, bench.ONSET)])
    text = model_deck(f"detect {peak * 1e3:.2f} mV", params, vdd, sources, bench.reset_pulse(vdd), stop)
    run_model(folder, text)
    time, (out,) = measure.read_wrdata(folder / "wave.txt", min_rows=1)
    return measure.detect_ns(time, out, vdd, bench.ONSET, bench.RELEASE)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def print_fit(params, tau_small):
    for name in ("a", "b", "g", "k", "kappa"):
        bench.figure(name, params[name])
    bench.figure("tau_ns", params["tau"] / NS)
    bench.figure("tau_small_signal_ns", tau_small / NS)
    bench.figure("tau_b_ns", params["tau_b"] / NS)
    bench.figure("tau_slicer_ns", params["tau_slicer"] / NS)
    bench.figure("sq2_full_mv", params["d_full"] * 1e3)


def bench_model(setup):
    if not OSDI.is_file():
        raise bench.BenchError(f"missing {OSDI}, run make model")
    result = bench.find_code(setup)
    bench.figure("code", result.code)
    macro, _ = bench.detect(setup, result.code, bench.BURST_PEAK)
    if macro is None or macro <= 0:
        raise bench.NoFigure(f"the macro gave no detection of the burst at code {result.code}")

    params, tau_small = fit(setup, result.code)
    print_fit(params, tau_small)

    setup.runs += 1
    model = model_detect(setup.folder / f"{setup.runs:02d}_model_detect", params, setup.vdd)
    if model is None:
        raise bench.NoFigure("the model gave no detection of the burst")
    bench.figure("macro_detect_ns", macro)
    bench.figure("model_detect_ns", model)
    bench.figure("error_pct", 100 * abs(model - macro) / macro)


def bench_fit(setup, corner):
    """The fit alone at the corner's trimmed code, for the records."""
    if corner not in TRIMMED_CODES:
        raise FitError(f"no trimmed code known at corner {corner!r}")
    bench.figure("code", TRIMMED_CODES[corner])
    print_fit(*fit(setup, TRIMMED_CODES[corner]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kansrd.model")
    parser.add_argument("--fit", action="store_true", help="fit at the trimmed code of SIGNOFF_CORNER only")
    args = parser.parse_args(argv)
    try:
        setup = bench.Setup()
        if args.fit:
            bench_fit(setup, os.environ.get("SIGNOFF_CORNER", ""))
        else:
            bench_model(setup)
    except (bench.BenchError, bench.NoFigure, FitError, loopgain.LoopError, measure.MeasureError,
            trim.TrimError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
