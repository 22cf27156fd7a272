# ----------------------------------------------------------------------------
# loopgain.py  block gains, time constant and loop figure per trim code
# ----------------------------------------------------------------------------
import argparse
import sys

from . import bench

NOISE_RMS = 8e-3
CODES = range(16)
VX_STEP = 0.05
U_STEP = 0.1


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


def core_body(vdd, lsb, msb):
    """Bias, core, trim, amplifier and slicer with VX and SQ2's gates forced."""
    bits = {3: msb >> 1 & 1, 2: msb & 1, 1: lsb >> 1 & 1, 0: lsb & 1}
    lines = [
        "XBIAS EN VBN VBP VDD 0 bias",
        "XIN SP SN VXR VXQ VXC VBN VDD 0 input_pair",
        "RSP SP 0 50",
        "RSN SN 0 50",
        "VXD VXD 0 0",
        "BXP VXP 0 V = v(VXC) + 0.5*v(VXD)",
        "BXN VXN 0 V = v(VXC) - 0.5*v(VXD)",
        "VU VU 0 0",
        "BGP GP 0 V = v(VB2) + 0.5*v(VU)",
        "BGN GN 0 V = v(VB2) - 0.5*v(VU)",
        "XCORE VXP VXN VXC VYP VYN DP DN GP GN VB2 S0P S0N S1P S1N RST EN VBN VBP VDD 0 detector_core",
        "XAMP DP DN VYP VYN OUT EN RST TRIM3 TRIM2 VBN VBP VDD 0 amplifier",
        "XTRIM TRIM1 TRIM0 GP GN VB2 S0P S0N S1P S1N VDD 0 trim_dac",
        "XSLICE VYP VYN EN OUT VBN VBP VDD 0 slicer",
        "COUT OUT 0 20f",
        f"VEN EN 0 {vdd}",
        "VRST RST 0 0",
        "IDP 0 DP DC 0 AC 0.5u",
        "IDN DN 0 DC 0 AC 0.5u",
    ]
    lines += [f"VT{bit} TRIM{bit} 0 {level * vdd}" for bit, level in bits.items()]
    return lines


def squarer_gains(setup, lsb):
    control = [
        "dc VXD -50m 50m 50m",
        "let vd = v(dp)-v(dn)",
        "let g = (vd[0]+vd[2]-2*vd[1])/2/2.5e-3",
        "echo lg_g {$&g}",
        "dc VU -100m 100m 100m",
        "let vd = v(dp)-v(dn)",
        "let k = (vd[0]+vd[2]-2*vd[1])/2/1e-2",
        "let odd = 100*abs(vd[2]-vd[0])/(vd[0]+vd[2]-2*vd[1])",
        "echo lg_k {$&k}",
        "echo lg_odd {$&odd}",
    ]
    return run(setup, f"squarer_{lsb}", core_body(setup.vdd, lsb, 0), control)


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
    return run(setup, f"amplifier_{msb}", core_body(setup.vdd, 0, msb), control)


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kansrd.loopgain")
    parser.parse_args(argv)
    try:
        setup = bench.Setup()
        common, squarer, amplifier, figures = loop_table(setup)
    except (bench.BenchError, LoopError, ValueError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    steps = [figures[i + 1] / figures[i] - 1 for i in range(15)]
    for code, value in enumerate(figures):
        print(f"loop figure code {code:2d}  {value:.4g}")
    print(f"a = {common['a']:.4g}")
    print(f"b = {amplifier[0]['b']:.4g}")
    print(f"g_per_v = {squarer[0]['g']:.4g}")
    print(f"k_per_v = {squarer[0]['k']:.4g}")
    print(f"kappa = {common['kappa']:.4g}")
    print(f"tau_ns = {amplifier[0]['tau'] * 1e9:.4g}")
    print(f"sq2_asymmetry_pct = {squarer[0]['odd']:.4g}")
    for code in (0, 7, 8, 15):
        print(f"loop_code{code} = {figures[code]:.4g}")
    print(f"worst_step_pct = {min(steps) * 100:.4g}")
    print(f"largest_step_pct = {max(steps) * 100:.4g}")
    print(f"range = {figures[15] / figures[0]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
