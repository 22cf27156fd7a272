# kansrd

kansrd is a super-regenerative energy-detector macro on IHP SG13G2 for the
3–5 GHz impulse-radio receiver of a low-rate sensor node. It takes the LNA's
differential output and returns a rail-to-rail OOK bit when a burst arrives,
with no resonator and no quench waveform. A dual squarer, an amplifier and an
RC integrator sit in positive feedback: the loop gain rises with the signal,
so noise decays while a burst regenerates. A 4-bit trim sets the loop gain,
and a Python procedure finds its code.

The principle follows the quench-free detector of *A burst-mode
super-regenerative UWB transceiver for 3-5 GHz low-rate sensor networks*
(Sections II.C and IV.B).

## 1 Design

```
 INP,INN                                     +---- SQ2 <- [C, R to replica] <- VY
    |                                        |      [discharge window source/sink]
 [AC couple]-[input pair]-VX-[SQ1]-(shared load, CMFB, 9k||C)-[amplifier]-VYP,VYN-+-[slicer]-OUT
                                                                  ^               |
                                             offset gm-C, hold C -+---------------+
 [bias: const-gm, start-up, precharge, EN]   [trim] <- TRIM[3:0]  (amplifier mirror segments, SQ2 slices)
```

The input pair amplifies the input to VX. SQ1 squares VX and SQ2 squares the
coupled copy of VY (U = GP − GN). Both squarers sum their currents in one
shared PMOS load, whose rppd halves and node capacitance form the integrator
(tau 4.1 ns at ff_hot, 6.5 ns at tt and 11 ns at ss_cold in the loop-gain bench of the CI run, schematic). The amplifier turns the load's voltage into the
differential VY, and SQ2's AC coupling (18 ns) closes the positive loop. The
slicer compares VYP with VYN against a built-in threshold of about +0.3 V.

| Cell | Contents |
|---|---|
| input_pair | cap_cmim coupling, rppd gate bias, NMOS pair with rppd loads |
| detector_core | SQ1, SQ2 with trim slices, shared load with CMFB, coupling RC, discharge window, reset switches |
| amplifier | cross-coupled mirror stage on an rppd averager, gain-trim segments, offset gm-C loop with hold capacitor, reset switch |
| slicer | two-path comparator with a built-in threshold, inverter buffer |
| bias | constant-gm reference with start-up, EN power-down and gate precharge |
| trim_dac | pin buffers and the SQ2 slice switches |

The pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) and ground |
| INP, INN | input | RF input from the LNA, AC-coupled inside the macro |
| EN | input | high: on. Low: powered down, OUT low, offset capacitor held |
| RST | input | high: VY, the squarer outputs and SQ2's coupling nodes equalized |
| TRIM[3:0] | input | loop-gain code, 0 least and 15 most sensitive |
| OUT | output | OOK bit, CMOS levels, drives 20 fF |

## 2 Results

Every figure below comes from the sign-off run of `bash .ci/run` at commit
86fe777 (a later run at 680ce89 gave the same figures), on the schematic
netlists with estimated wire loads and no extracted layout, at the three
corners of the specification (tt; ss at 1.08 V and -20 C with the high
passives; ff at 1.32 V and 85 C with the low passives). Ranges are best and
worst over the corners. Rows marked open are on the list in signoff/pending.

| Row | Limit | Schematic figure | Status |
|---|---|---|---|
| detect_typical, 40 mV burst at code 8, tt | 0 to 30 ns | 6.28 ns | met |
| detect, 40 mV burst after trim | 0 to 30 ns | 6.5 to 10.0 ns | met on the schematic, core not yet drawn |
| quiet, noise alone after trim | at least 70 ns | 23.5 ns at ss_cold, 180 ns at tt and ff_hot | open |
| quiet_mismatch, ten samples at tt | at least 70 ns | 10.8 ns, five samples under 70 ns | open |
| threshold after trim | 20 to 40 mV | 18.2 mV at ss_cold, 29.9 mV at ff_hot | open |
| threshold_low (stretch) | at most 25 mV | 29.9 mV at ff_hot | missed |
| threshold_untrimmed, code 8 (reported) | none | 13.5 to 45.2 mV | reported |
| input_noise | at most 300 uV | 92 to 122 uV | met |
| ready, burst 50 ns after enable | 0 to 30 ns | 5.2 to 9.6 ns | met |
| cold_start (reported) | none | not measured at ss_cold, where the loop cycles | reported |
| rearm, second burst 200 ns later | 0 to 30 ns | 5.7 to 13.9 ns | met |
| supply_current, tt | at most 5 mA | 1.93 mA | met |
| powerdown_current, ff_hot (stretch) | at most 2 uA | 2.56 uA | missed |
| cmfb_stability | at least 45 deg | 47.7 to 65.3 deg | met |
| offset_loop_stability | at least 45 deg | 71.6 to 82.1 deg | met |
| bias_startup | 10 to 40 uA | 13.3 to 28.3 uA | met |
| model_agreement | at most 15% | no model yet | open |

The project adds three rows of its own, from the loop-gain bench.

| Row | Limit | Schematic figure | Status |
|---|---|---|---|
| trim_monotonic, smallest step of the loop figure | at least 3% | 3.5% | met |
| trim_range, code 15 over code 0 | at least 3.5 | 3.27 at ff_hot | open |
| sq2_symmetry, SQ2 for +U against -U | at most 10% | below 0.001% | met |

The untrimmed loop figure spreads about 18 to 1 over the corners, far beyond
the trim range, so the trim ends at code 0 at ss_cold and at the range end at
ff_hot. Closing the corners and mismatch is the next step of the design. The
whole CI run at 680ce89 took 1594 s of wall time on this project's 8-core
machine.

## 3 Use

Two commands do everything on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | installs the Python packages of requirements.txt, builds the Python package and runs the sign-off on every configuration in signoff/ |
| `make test` | does the same set-up, then runs the pytest suite and the sign-off, as CI does |

The project needs `signoff`, the sign-off command installed on the machine,
together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has every failing item on the list in signoff/pending, which
CI prints.

Longer records run outside CI and are written to doc/records/ whether they
pass or fail:

| Target | Record |
|---|---|
| `make blocks` | block gains A, B, G, k, tau and the loop figure at every trim code |
| `make cpu-probe` | time points and CPU seconds of one 180 ns noisy probe |
| `make long-burst` | a 1 us burst, then a 40 mV burst 200 ns after its end |

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top cell kansrd |
| benches/ | ngspice decks of the sign-off rows; benches/blocks/ has the block benches |
| kansrd/ | stimulus, measurement, trim search and command benches (Python) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suite; tests/faults/ holds planted faults |
| doc/ | design review, design notes and records |
