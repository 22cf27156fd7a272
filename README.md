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
 INP,INN                                          +-- SQ2 <- [Cc, Rb to VB2] <- VY
    |                                             |   GR <- [Cc, Rb] <- VYC
 [AC couple]-[input pair]-VX-[SQ1]-(shared load, CMFB, R || C)-[5T amplifier]-VYP,VYN-+-[slicer]-OUT
                                                            ^                        |
                                       offset gm-C, hold C -+------------------------+
 [bias: const-gm, start-up, precharge, EN]   [trim] <- TRIM[3:0] (degeneration ladder, SQ2 slices)
```

The input pair amplifies the input to VX. SQ1 squares VX and SQ2 squares the
coupled copy of VY (U = GP − GN), both cascoded into one shared PMOS load.
Its rppd halves and explicit cap_cmim integrating capacitors set the loop's
time constant (3.8 to 5.7 ns over the corners). A five-transistor amplifier
on an rppd averager turns DP − DN into VY, and SQ2's coupling capacitors and
66 kohm resistors close the loop. SQ2's reference gates GR follow VY's common
mode through a matched capacitor and resistor. RST, or OUT once it is high,
clamps GP, GN and GR to their bias, which opens the loop without touching
DP − DN or VY. After a power-down the amplifier holds VY at its working
common mode and keeps the clamps closed until DP and DN have come up. The
slicer rises at VY ≈ +0.3 V and falls at VY ≈ +0.1 V.

The trim acts on ratios only. The two MSBs short segments of the amplifier's
degeneration ladder, and the two LSBs switch SQ2 slices between U and the
reference gate, so the loop figure steps by 9 to 14.5% over a range of 5.1 to
5.3.

| Cell | Contents |
|---|---|
| input_pair | cap_cmim coupling, rppd gate bias, NMOS pair with rppd loads |
| detector_core | SQ1, SQ2 with trim slices and ballast, cascodes, shared load with CMFB, RC integrator, coupling RC with GR, discharge window, clamp logic |
| amplifier | 5T stage on an rppd averager, split degeneration ladder, offset gm-C loop with hold capacitor, power-down state and wake-up hold |
| slicer | two-path comparator with a built-in threshold and hysteresis, inverter buffer |
| bias | constant-gm reference with start-up, EN power-down and gate precharge |
| trim_dac | pin buffers, MSB decode and ladder switches, SQ2 slice switches |

The pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) and ground |
| INP, INN | input | RF input from the LNA, AC-coupled inside the macro |
| EN | input | high: on. Low: powered down, OUT low, offset capacitor held |
| RST | input | high: SQ2's four gates clamped to their bias, which opens the loop |
| TRIM[3:0] | input | loop-gain code, 0 least and 15 most sensitive |
| OUT | output | OOK bit, CMOS levels, drives 20 fF |

The detector core is drawn by layout/detector_core.py and signed off on its
own (doc/detector_core_layout.rst). Its configuration,
signoff/detector_core.toml, passes DRC, LVS and the CMFB row on the extracted
core. The macro's sign-off benches still simulate the core's schematic, for
the reasons in doc/design_notes.rst (notes 1.18 and 1.26).

### 1.1 Behavioural model

model/kansrd.va models the loop for system simulation in ngspice. `make
model` compiles it with OpenVAF into build/kansrd.osdi, which a deck loads
with `pre_osdi` and places as `N1 INP INN EN RST OUT VDD VSS name` under a
`.model name kansrd` line. The trim code enters through B and k. The model's
input draws no current, since A is referred to the source's open-circuit
voltage. Its states are the internal nodes x (the coupled input), d
(DP − DN), vy, u, hold and q, probed as v(n1#vy).

DP − DN integrates g (A vin)² + k U² with the time constant tau, where vin
first passes the input's coupling high pass tau_in. VY follows B (DP − DN)
plus the offset correction through the amplifier's own pole tau_b and is
clipped smoothly at ±vy_rail, and SQ2's output at d_full. U is kappa VY
through the tau_c high pass and is held at zero while RST or OUT is high or
EN is low. The slicer's state follows a tanh of VY against a
threshold that OUT moves from vy_rise to vy_fall, with the lag tau_slicer.
The offset loop integrates VY with tau_offset, sixteen times slower while
OUT is high. No event function is used.

The parameters and their defaults (tt, code 8) are listed below.

| Parameter | Default | Meaning | Fitted from |
|---|---|---|---|
| a | 1.711 | VX over the source's open-circuit voltage at 4.1 GHz | AC run of the input pair |
| b | 8.274 | VY over DP − DN at 10 MHz | AC run of the amplifier in the loop |
| g | 25.85 /V | SQ1, secant from VX = 0 to A × 40 mV | DC sweep of VX |
| k | 2.120 /V | SQ2, secant from U = 0 to kappa × 0.3 V | DC sweep of U |
| kappa | 0.935 | U over VY at 100 MHz | AC run of the coupling |
| tau | 6.30 ns | DP − DN under a 40 mV burst | macro with RST held, single pole of the same peak |
| tau_b | 2.29 ns | amplifier pole | −3 dB point of VY over DP − DN |
| tau_slicer | 2.03 ns | slicer delay over ln 2 | VY ramp of 0.1 V/ns into a slicer on the blocks' bias |
| d_full | 265 mV | SQ2's full-scale output | DC sweep of U to 0.5 V |
| tau_in | 4.1 ns | input coupling high pass | design value |
| tau_c | 100 ns | coupling high pass | design value |
| tau_offset | 4 us | offset loop | design value |
| vy_rise, vy_fall | 0.3 V, 0.1 V | slicer levels | design value |
| vy_rail | 0.75 V | VY clip | design value |
| idd | 2.28 mA | supply current while EN is high | supply row at tt |

The small-signal pole of DP − DN (tau_small_signal_ns, 4.5 ns at tt) is
printed beside tau but not used, because the front end integrates a 40 mV
burst more slowly than that pole says. `make model-fit` records the fit at
each corner's trimmed code, and `make sweeps` runs the model alone from the
block and fit records.

The model is fitted to the detection of a burst, not to the noise edge. The
macro's trim search run on the model keeps codes 8 to 15 quiet at every
corner (doc/records/sweeps_noise_edge.txt), whereas the macro's own search
at tt finds codes 10 and 12 firing within 120 ns. The model's false-alarm
rate and its detection probability with noise are therefore optimistic.

## 2 Results

doc/datasheet.rst is the macro as a user reads it. Its section 4 carries
every row of the specification and of the project with its limit and its
figure at tt, ss_cold and ff_hot, generated from one run of
`signoff run signoff/kansrd.toml` (the run is named there), on the schematic
netlists with estimated wire loads between the blocks. The macro is not
yet signed off on its extracted core. On it the records of
`make extracted-macro` miss the trimmed code at ff_hot and the threshold at
tt on one trim record, and a rearm 200 ns after OUT's first rise misses the
second burst at ss_cold on two of five band records (datasheet section 4).
The model's figures come from `make sweeps`. Every row that is not met is
listed in signoff/pending with its best figure and its reason, and the design notes
(doc/design_notes.rst) give the cause of each.

In short, the macro detects a 40 mV burst after trim within 30 ns and stays
quiet on noise alone at every corner, its threshold after trim lies within
20 to 40 mV, it rearms within 200 ns, both feedback loops are stable and the
bias starts, it is ready within 50 ns of enable after the guaranteed
power-down, the model agrees with the macro's detection time within 15% at
every corner, and the counter decodes one, zero and one from the transistor
macro at tt. Open are the trimmed code at ff_hot and in the mismatch samples,
the quiet time of five of the ten mismatch samples at tt, the SQ2 symmetry of
one mismatch sample, and the macro's sign-off on the extracted core.

## 3 Use

Two commands do everything on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | installs the Python packages of requirements.txt, compiles the loop model, builds the Python package and the core's layout, and runs the sign-off on every configuration in signoff/ |
| `make test` | does the same set-up, then runs the pytest suite, the core's latch-up check and the sign-off, as CI does |

The project needs `signoff`, the sign-off command installed on the machine,
together with ngspice, OpenVAF, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only
a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has every failing item on the list in signoff/pending, which
CI prints. `.ci/run` prints the CPU time of the whole run beside its wall
time.

Longer records run outside CI and are written to doc/records/ whether they
pass or fail. Each runs at tt, ss_cold and ff_hot unless said.

| Target | Record |
|---|---|
| `make blocks` | block gains, time constant, U*, SQ2's full scale and the loop figure at every trim code, with the corner spread table |
| `make long-burst` | edges of OUT under a 1 us burst of 40 mV, a 40 mV burst 200 ns after its end, and the edges of a 1 us burst of 16 mV |
| `make device-noise` | .noise density at DP − DN with the loop open, and the quiet probe at the trimmed code with it injected |
| `make supply-step` | noise alone at the trimmed code with a 20 mV supply step |
| `make long-reset` | a 100 us reset before the quiet period and a burst, ten mismatch samples at tt |
| `make crossings` | the block benches and the detect deck at slow and cold, fast and hot at 1.08 V, and passives against transistors |
| `make cpu-probe` | time points and CPU seconds of one 180 ns noisy probe |
| `make model-fit` | the loop model's parameters at each corner's trimmed code |
| `make sweeps` | the model alone: detection time and probability against the burst's peak, false alarms in a 1 ms listen, a train of ten bursts |
| `make layout` | the detector core's GDS under build/layout/ (set DETECTOR_CORE_PNG to write its picture) |
| `make extracted` | Magic's netlist of the drawn core, with its finger groups merged into multi-finger devices, under build/extracted/ |
| `make extracted-macro` | the loop-gain, trim, trim records, threshold, rearm and enable benches of the macro on the extracted core; the trim records bench runs a burst, the threshold and the rearm at every code that its records return |
| `make plots` | the datasheet's curves in doc/, from the committed records |

The burst-gating counter has targets of its own. The first two run the
commands of its sign-off benches.

| Target | What it does |
|---|---|
| `make counter` | the counter's Icarus testbench and reset test |
| `make counter-flow` | the OpenROAD flow on one thread, then routing violations and slack at the slow and fast corners |
| `make counter-cosim` | the counter in ngspice through d_cosim, driving EN and RST with OUT from a PWL source |

The sign-off bench system (`python3 -m kansrd.system`, row system_bits at tt)
runs the counter that `make build` compiles in d_cosim against the macro's
schematic at the trimmed code. It sends the bits one, zero and one with the
verify noise record and prints the bit errors and the edges of EN, RST and OUT.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top cell kansrd |
| rtl/ | the burst-gating counter that drives EN and RST (SystemVerilog) |
| flow/ | OpenROAD flow settings, constraints and timing script of the counter |
| layout/ | the klayout.db script of the detector core, its latch-up check (`make latchup`: every portion of an active area within 20 um of its tie, LU.a and LU.b) and the finger merger of its extracted netlist |
| model/ | the Verilog-A model of the loop |
| benches/ | ngspice decks of the sign-off rows; benches/blocks/ has the block benches and the records' configuration, benches/counter/ the counter's testbenches and benches/system/ its d_cosim deck |
| kansrd/ | stimulus, measurement, trim search and command benches (Python) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest suite; tests/faults/ holds planted faults |
| doc/ | design review, design notes, layout, CPU budget and records |
