# ----------------------------------------------------------------------------
# loopgain.py  block gains, time constant and loop figure per trim code
# ----------------------------------------------------------------------------
import argparse
import sys

from . import bench

NOISE_RMS = 8e-3
CODES = range(16)
U_NEAR = 0.05
U_FULL = 0.5
UNTRIMMED_MSB = bench.UNTRIMMED_CODE >> 2


class LoopError(Exception):
    pass


def run(setup, name, body, control):
    lines = [f"kansrd loop gain {name}", f".include {setup.header}", f".include {setup.netlist}",
             "VDD VDD 0 {vdd}"] + body + [".control", "set num_threads=1"] + control + [".endc", ".end"]
    text = bench.run_ngspice(setup.folder / f"loopgain_{name}", "\n".join(lines) + "\n")
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].startswith("lg_"):
            values[words[0][3:]] = float(words[1].strip("{}"))
    return values


def core_body(vdd, lsb, msb, forced_gates=True):
    """The macro's blocks with VX and SQ2's four gates forced and OUT held low.

    The core and the amplifier see OUT low, as they do before a detection, so
    a large forced U cannot clamp the gates that the sources drive. Without
    forced gates, SQ2's gates sit on their own bias resistors, so the coupling
    capacitors load VY as they do in the macro.
    """
    bits = {3: msb >> 1 & 1, 2: msb & 1, 1: lsb >> 1 & 1, 0: lsb & 1}
    lines = [
        "XBIAS EN VBN VBP VDD 0 bias",
        "XIN SP SN VXR VXQ VXC WK VBN VDD 0 input_pair",
        "RSP SP 0 50",
        "RSN SN 0 50",
        "VXD VXD 0 0",
        "BXP VXP 0 V = v(VXC) + 0.5*v(VXD)",
        "BXN VXN 0 V = v(VXC) - 0.5*v(VXD)",
        "VU VU 0 0",
        "XCORE VXP VXN VXC VYP VYN VYC OUTL RSTC EN DP DN GP GN GR VB2 S0P S0N S1P S1N VBN VBP VDD 0"
        " detector_core",
        "XAMP DP DN VYP VYN VYC OUTL EN RST RSTC WK D1P D1N D2P D2N D3P D3N VBN VBP VDD 0 amplifier",
        "XTRIM TRIM3 TRIM2 TRIM1 TRIM0 GP GN GR S0P S0N S1P S1N D1P D1N D2P D2N D3P D3N VDD 0 trim_dac",
        "XSLICE VYP VYN EN OUT VBN VBP VDD 0 slicer",
        "COUT OUT 0 20f",
        "VOUTL OUTL 0 0",
        f"VEN EN 0 {vdd}",
        "VRST RST 0 0",
        "IDP 0 DP DC 0 AC 0.5u",
        "IDN DN 0 DC 0 AC 0.5u",
    ]
    lines += [f"VT{bit} TRIM{bit} 0 {level * vdd}" for bit, level in bits.items()]
    if forced_gates:
        lines += [
            "BGP GP 0 V = v(VB2) + 0.5*v(VU)",
            "BGN GN 0 V = v(VB2) - 0.5*v(VU)",
            "BGR GR 0 V = v(VB2)",
        ]
    return lines


def squarer_gains(setup, lsb):
    control = [
        "dc VXD -50m 50m 50m",
        "let vd = v(dp)-v(dn)",
        "let g = (vd[0]+vd[2]-2*vd[1])/2/2.5e-3",
        "echo lg_g {$&g}",
        f"dc VU -{U_NEAR} {U_NEAR} {U_NEAR}",
        "let vd = v(dp)-v(dn)",
        f"let k = (vd[0]+vd[2]-2*vd[1])/2/{U_NEAR**2}",
        "let odd = 100*abs(vd[2]-vd[0])/(vd[0]+vd[2]-2*vd[1])",
        f"let slope = abs(vd[2]-vd[0])/{2 * U_NEAR}",
        "echo lg_k {$&k}",
        "echo lg_odd {$&odd}",
        "echo lg_slope {$&slope}",
    ]
    if lsb == 0:
        control += [
            f"dc VU 0 {U_FULL} 10m",
            "let vd = v(dp)-v(dn)",
            "let full = maximum(vd)-vd[0]",
            "echo lg_full {$&full}",
        ]
    return run(setup, f"squarer_{lsb}", core_body(setup.vdd, lsb, UNTRIMMED_MSB), control)


def amplifier_gain(setup, msb):
    control = [
        "ac dec 20 1meg 10g",
        "let vd = abs(v(dp)-v(dn))",
        "let vy = abs(v(vyp)-v(vyn))",
        "meas ac vd_low find vd at=1meg",
        "meas ac vy_mid find vy at=10meg",
        "meas ac vd_mid find vd at=10meg",
        "let b = vy_mid/vd_mid",
        "let corner = vd_low/sqrt(2)",
        "meas ac pole when vd=$&corner fall=1",
        "let tau = 1/(2*pi*pole)",
        "echo lg_b {$&b}",
        "echo lg_tau {$&tau}",
    ]
    return run(setup, f"amplifier_{msb}", core_body(setup.vdd, 0, msb, forced_gates=False), control)


def coupling_and_input(setup):
    vdd = setup.vdd
    body = [f".include {setup.top}"] + bench.static_lines(vdd) + [
        "VS SS 0 DC 0 AC 1",
        "ESP SP 0 SS 0 0.5",
        "ESN SN 0 SS 0 -0.5",
        "RSP SP INP 50",
        "RSN SN INN 50",
    ]
    control = [
        "op",
        "let offset = 1000*(v(xdut.dp)-v(xdut.dn))",
        "echo lg_offset {$&offset}",
        "ac lin 1 4.1g 4.1g",
        "let a = abs(v(xdut.vxp)-v(xdut.vxn))",
        "echo lg_a {$&a}",
    ]
    values = run(setup, "input", body, control)
    body_k = [line for line in body if not line.startswith(("VS ", "ESP", "ESN"))] + [
        "RSP0 INP 0 50",
        "RSN0 INN 0 50",
        "IDP 0 xdut.dp DC 0 AC 0.5u",
        "IDN xdut.dn 0 DC 0 AC 0.5u",
    ]
    control_k = [
        "ac lin 1 100meg 100meg",
        "let kappa = abs(v(xdut.gp)-v(xdut.gn))/abs(v(xdut.vyp)-v(xdut.vyn))",
        "echo lg_kappa {$&kappa}",
    ]
    values.update(run(setup, "coupling", body_k, control_k))
    return values


def loop_table(setup):
    common = coupling_and_input(setup)
    squarer = {lsb: squarer_gains(setup, lsb) for lsb in range(4)}
    amplifier = {msb: amplifier_gain(setup, msb) for msb in range(4)}
    for name, values in [("coupling", common)] + list(squarer.items()) + list(amplifier.items()):
        if not values:
            raise LoopError(f"no figures from run {name}")
    try:
        a, kappa = common["a"], common["kappa"]
        g = squarer[0]["g"]
        figures = []
        for code in CODES:
            k = squarer[code & 3]["k"]
            b = amplifier[code >> 2]["b"]
            figures.append(4 * NOISE_RMS**2 * a**2 * g * kappa**2 * k * b**2)
    except KeyError as error:
        raise LoopError(f"missing figure {error}") from error
    return common, squarer, amplifier, figures


def code8_figures(common, squarer, b_untrimmed):
    """Gains, U*, SQ2's symmetry and the offset at code 8."""
    kappa = common["kappa"]
    return {
        "a": common["a"],
        "b_code8": b_untrimmed,
        "g_per_v": squarer["g"],
        "k_per_v": squarer["k"],
        "kappa": kappa,
        "u_star_mv": 1e3 / (kappa * b_untrimmed * squarer["k"]),
        "sq2_full_mv": squarer["full"] * 1e3,
        "sq2_asymmetry_pct": squarer["odd"],
        "sq2_linear_gain": kappa * b_untrimmed * squarer["slope"],
        "dp_dn_offset_mv": common["offset"],
    }


def summary(common, squarer, amplifier, figures):
    """Figures of the loop, from the block runs of one corner."""
    steps = [figures[i + 1] / figures[i] - 1 for i in range(15)]
    return {
        **code8_figures(common, squarer[0], amplifier[UNTRIMMED_MSB]["b"]),
        "b": amplifier[0]["b"],
        "tau_ns": amplifier[0]["tau"] * 1e9,
        "vy_full_v": squarer[0]["full"] * amplifier[0]["b"],
        "loop_code0": figures[0],
        "loop_code7": figures[7],
        "loop_code8": figures[8],
        "loop_code15": figures[15],
        "worst_step_pct": min(steps) * 100,
        "largest_step_pct": max(steps) * 100,
        "range": figures[15] / figures[0],
    }


def sample_figures(setup):
    """SQ2's symmetry and the offsets of one mismatch sample, at code 8 only.

    The mismatch rows judge these alone, so a sample skips the other trim
    codes' squarer and amplifier runs.
    """
    return code8_figures(coupling_and_input(setup), squarer_gains(setup, 0),
                         amplifier_gain(setup, UNTRIMMED_MSB)["b"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kansrd.loopgain")
    parser.parse_args(argv)
    try:
        setup = bench.Setup()
        if setup.sample:
            for name, value in sample_figures(setup).items():
                print(f"{name} = {value:.4g}")
            return 0
        common, squarer, amplifier, figures = loop_table(setup)
        values = summary(common, squarer, amplifier, figures)
    except (bench.BenchError, LoopError, ValueError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"loopgain: missing figure {error}", file=sys.stderr)
        return 1
    for code, value in enumerate(figures):
        print(f"loop figure code {code:2d}  {value:.4g}")
    for msb in range(4):
        print(f"b at gain code {msb}  {amplifier[msb]['b']:.4g}")
    for lsb in range(4):
        print(f"k at slice code {lsb}  {squarer[lsb]['k']:.4g}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
