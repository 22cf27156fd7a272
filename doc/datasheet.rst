.. ----------------------------------------------------------------------------
.. datasheet.rst  kansrd super-regenerative energy detector
.. ----------------------------------------------------------------------------

==============================================
kansrd super-regenerative energy detector
==============================================

1. Description
==============

kansrd is an energy-detector macro on IHP SG13G2 for the 3 to 5 GHz
impulse-radio receiver of a low-rate sensor node. It takes the LNA's
differential output and returns a rail-to-rail OOK bit within 30 ns of a
40 mV burst, while noise alone leaves it low. It needs no resonator and no
quench waveform, following the quench-free detector of *A burst-mode
super-regenerative UWB transceiver for 3-5 GHz low-rate sensor networks*
(Sections II.C and IV.B).

A dual squarer, an amplifier and an RC integrator sit in positive feedback.
The input pair amplifies the input to VX, and SQ1 turns VX into a current
proportional to its energy. SQ2 squares U, a high-passed copy of the
amplifier's output VY, into the same shared load, whose rppd halves and
cap_cmim capacitors integrate both currents at DP − DN. The loop obeys

.. code-block:: text

   tau dD/dt = g (A vin)^2 + k U^2 - D,    VY = B D,    U = kappa VY (high-passed)

so noise decays while a burst lifts U past the unstable point
U* = 1/(kappa B k) and VY regenerates towards the rail. The slicer turns VY
into OUT, and RST, or OUT once high, clamps SQ2's gates, which opens the loop
without touching DP − DN or VY. A 4-bit trim sets the loop gain through
resistor and device ratios, and a Python procedure finds its code.

.. code-block:: text

    INP,INN                                          +-- SQ2 <- [Cc, Rb to VB2] <- VY
       |                                             |   GR <- [Cc, Rb] <- VYC
    [AC couple]-[input pair]-VX-[SQ1]-(shared load, CMFB, R || C)-[5T amplifier]-VYP,VYN-+-[slicer]-OUT
                                                               ^                        |
                                          offset gm-C, hold C -+------------------------+
    [bias: const-gm, start-up, precharge, EN]   [trim] <- TRIM[3:0] (degeneration ladder, SQ2 slices)

The macro is delivered with the burst-gating counter that generates EN and
RST around each bit (section 7), a Verilog-A model of the loop (section 8)
and the drawn detector core (section 9).

2. Pins
=======

The macro has one supply and the pins below.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V and ground
   * - INP, INN
     - input
     - RF input from the LNA, AC-coupled inside the macro
   * - EN
     - input
     - high: on. Low: powered down, OUT low, offset capacitor held
   * - RST
     - input
     - high: SQ2's four gates clamped to their bias, which opens the loop
   * - TRIM[3:0]
     - input
     - loop-gain code, 0 least and 15 most sensitive
   * - OUT
     - output
     - OOK bit, CMOS levels, one rising edge for each burst

3. Operating conditions
=======================

Every figure in this datasheet is taken within the conditions below. The
three corners of the sign-off are tt (1.2 V, 27 C, typical passives), ss_cold
(1.08 V, -20 C, high-resistance and high-capacitance passives) and ff_hot
(1.32 V, 85 C, low passives).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Range
     - Bench condition
   * - Supply VDD
     - 1.08 to 1.32 V
     - per corner
   * - Temperature
     - -20 to 85 C
     - per corner
   * - Source
     - 100 ohm differential
     - 50 ohm on each side, 0 V common mode
   * - Burst
     - 3 to 5 GHz carrier, 5 ns
     - 4.1 GHz from a zero crossing, 300 ps raised-cosine edges
   * - Input noise
     - 3 to 5 GHz
     - 400 seeded tones, 8 mV rms differential
   * - Digital inputs
     - 0 and VDD
     - 100 ps edges through 200 ohm
   * - OUT load
     - at most 20 fF
     - 20 fF

4. Electrical characteristics
=============================

The table below is generated from one sign-off run by
``python3 -m kansrd.datasheet`` and carries every row of the specification and
of the project, with its limit and its figure at each corner. Unless the
netlist column says otherwise, the figures come from the schematic netlists
with estimated wire loads between the blocks. A row marked open is listed in
signoff/pending with its reason.

.. include:: records/characteristics.rst

A row whose bench gave no value at one corner has no figures in that run's
table. The cold start is such a row, a reported one. At ff_hot the offset
loop's settling from a hold capacitor at VDD gave no falling crossing of
10 mV to measure. Its figures at the other corners come from the same run's
deck logs and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row, source
     - tt
     - ss_cold
     - ff_hot
   * - cold_start (reported), deck logs of the sign-off run
     - 221 us
     - 351 us
     - not measured

Transistors are silent in ngspice's transient, so the quiet and threshold
figures rest on the 8 mV input noise record alone. The loop's own device
noise is an estimate from .noise with the loop open (166 to 210 nV/√Hz at
DP − DN, ``make device-noise``, schematic), and with it injected the one-code
back-off of the trim holds at ss_cold only.

The rearm row runs the macro as it is used: one reset of 25 ns, the first
burst 20 ns after release and no later reset. It runs once with no noise and
once with the verify record, and its figure is the later detection.

Every figure above comes from the detector core's schematic. The macro is not
yet signed off on its extracted core, and the drawn core is signed off on its
own (section 9). The records of ``make extracted-macro`` run the trim,
threshold, rearm and enable benches with the extracted core in place. They
meet the detection, quiet, threshold, rearm and ready rows at every corner,
and the trim reaches code 14 at ff_hot, as on the schematic. Their trim
records bench trims on the trim record and on records 0 to 4 of its family.
At ss_cold those return codes 4 to 6, where a 40 mV burst is detected in
19.4 to 19.6 ns and the threshold is 34.2 to 34.7 mV. At tt record 0 returns
code 14, where the threshold is 18.3 mV, below the 20 mV limit, as listed in
signoff/pending (design note 1.32). At every code returned the bench also
runs the rearm with the second burst 200 ns after OUT's first rise, with no
noise, the verify record and five band records. At ss_cold (``signoff sim``
of the records bench alone, extracted core) it misses the second burst at
code 4 on two band records and at code 6 on one, as listed
in signoff/pending (design note 1.33). The committed records predate that
rearm, and it was not run at tt and ff_hot on this circuit.

5. Trim
=======

The trim acts on ratios only. TRIM[3:2] short segments of the amplifier's
degeneration ladder and set B, and TRIM[1:0] switch SQ2 slices between U and
the reference gate and set k, so the loop figure 4σ²A²gκ²kB² steps by 8.8 to
14.5% a code over a range of more than 5 at every corner. The curves below
come from ``make blocks`` (schematic, before the wake-up of design notes 1.25
and 1.30; the first changes B by about 1%).

.. image:: plot_loop_figure.png
   :width: 420px

The procedure is Python (kansrd/trim.py) and calls a probe function, which
the benches implement with a simulation of the macro. The probe starts the
trim noise record (8 mV rms) with its reset, 1 ns before RST rises, holds RST
high for exactly 10 ns and reports whether OUT stayed low for 120 ns after
release. The record never runs before the probe's reset. Noise that is
already running, or a longer reset, drives the search to the range end, where
the threshold after trim at tt falls below its 20 mV limit. The procedure
tests the code bits from the MSB down, keeps each bit for which OUT stayed
low, then backs off one code and returns it. If no bit was kept, code 0 is
probed as well, and when code 0 fires the procedure reports that no code is
quiet. When code 15 is quiet it reports that the range end was reached. The
quiet rows are judged on a different noise record, which the trim never
sees.

The trimmed code and the threshold after trim at each corner are drawn below,
from the sign-off run named in section 4 (schematic). Dashed lines mark the
code margin of 2 to 13 and the threshold limits.

.. image:: plot_trim.png
   :width: 500px

Mismatch moves the trimmed code. The quiet time of each of the ten mismatch
samples at tt is drawn below against its idle offset at DP − DN, with the
sample number and its trimmed code beside each point.

.. image:: plot_samples.png
   :width: 420px

6. Timing of EN, RST and OUT
============================

EN powers the macro up and down. While EN is low every tail and the
reference are off, OUT is held low and the offset loop's hold capacitor keeps
its charge, so that no cancellation is needed after power-up. RST must be
high whenever EN rises and stay high for 25 ns after it, which lets the bias
settle and the coupling nodes return to their bias before the loop closes.
The macro also holds the loop open itself after EN rises. It ties VY and VXC
to their common modes for at least about 15 ns, or longer until the squarer
load is up, and keeps SQ2's gates clamped for about 20 ns after that, so the
loop closes about 41 ns after EN at tt (scratch run after a 50 ns power-down,
schematic), whatever the lengths of the power-down and of RST.
Any later reset lasts at least 25 ns (four integration time constants), except
the trim probe's reset of exactly 10 ns (section 5). OUT rises once for each
burst, stays high while the burst lasts and falls once VY decays below the
slicer's falling level. While OUT is high, SQ2's gates are clamped as under
RST, so the loop cannot chatter. The clamps stay shut for about 37 ns after
OUT falls (47 ns at ss_cold), while VY settles towards its idle. The loop
closes again before a burst 200 ns after the first onset, at ss_cold with
the verify record about 10 ns before it (scratch run, code 7, schematic).

The timing requirements and the guaranteed figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Row
   * - RST high after EN rises
     - at least 25 ns
     - requirement
   * - RST high in any other reset
     - at least 25 ns, exactly 10 ns in the trim probe
     - requirement
   * - Powered-down time held with the offset kept
     - at least 1 ms
     - ready
   * - Enable to ready
     - 50 ns
     - ready
   * - Loop closed by the macro after EN rises, tt
     - about 41 ns
     - design
   * - Clamps shut after OUT falls, tt (ss_cold)
     - about 37 ns (47 ns)
     - design
   * - Burst onset to OUT high, 40 mV
     - at most 30 ns
     - detect
   * - Noise alone after reset release, OUT low for
     - at least 70 ns
     - quiet
   * - Second burst after the first onset, detected
     - 200 ns
     - rearm
   * - Slicer rising level, VY
     - about +0.3 V
     - design
   * - Slicer falling level, VY
     - about +0.1 V
     - design

7. Burst-gating counter
=======================

The counter (rtl/burst_gate.sv, synthesisable SystemVerilog) generates EN and
RST for the macro from a 200 MHz reference clock and OUT. After reset it
searches with the macro on. The first detection locks it to the bit period,
and from then on it opens one window a period, EN rising lead cycles before
the expected detection and falling listen cycles after it, with RST high for
reset_length cycles after EN rises. Each detection re-synchronises the
period. After miss_limit windows in a row without a detection it falls back
to search. OUT passes a two-stage synchroniser, and the received bit is held
on rx_bit from the end of one window to the end of the next, with a one-cycle
rx_valid strobe. The 5 ns clock puts the 25 ns reset and the 50 ns ready
time on whole cycles.

The counter's ports and settings are listed below. The settings are pins, in
clock cycles.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 60

   * - Port
     - Width
     - Default
     - Function
   * - clk
     - 1
     - 200 MHz
     - reference clock
   * - rst_n
     - 1
     -
     - asynchronous reset, active low; EN low and RST high while asserted
   * - period
     - 8
     - 40
     - bit period (200 ns)
   * - lead
     - 8
     - 22
     - EN rise ahead of the expected detection (110 ns)
   * - listen
     - 8
     - 8
     - EN held after the expected detection (40 ns)
   * - reset_length
     - 8
     - 6
     - RST high after EN rises (30 ns)
   * - miss_limit
     - 4
     - 4
     - empty windows before the search restarts
   * - macro_out
     - 1
     -
     - the macro's OUT
   * - macro_en, macro_rst
     - 1
     -
     - EN and RST of the macro
   * - rx_bit, rx_valid
     - 1
     -
     - received bit, and its strobe at the end of each window
   * - locked
     - 1
     -
     - high between the first detection and the fall-back to search

With the defaults, a window leaves the macro powered down for 50 ns of each
200 ns period, and a burst finds EN high for at least 65 ns. The counter
passes its self-checking testbench and reset test in Icarus, and the kit's
stock OpenROAD flow routes it with no violation and positive slack at the
slow and fast Liberty corners with a 5% derate (rows counter_* in section 4).
The system bench runs it in ngspice through d_cosim against the macro's
schematic at tt, with the bits one, zero and one and the verify noise record
(rows system_bits and system_edges).

8. Model
========

model/kansrd.va, compiled by OpenVAF with ``make model``, solves the loop
equation with no events. Its states are the input's AC coupling, the
integrator D with time constant tau, VY behind the amplifier's own pole
tau_b with a smooth clip at the rails, U behind the coupling high pass tau_c,
the offset loop's hold and the slicer, whose threshold moves from vy_rise to
vy_fall while OUT is high. RST, OUT and EN low clamp U continuously. The
model releases U as OUT falls, whereas the macro keeps SQ2's gates clamped
for about 37 ns longer (section 6).

The model bench fits A, B, g, k, kappa and the time constants from block
simulations of the same corner, with g and k as secants over the burst's
level and the regeneration swing, and compares the model's detection time of
a 40 mV burst with the macro's at the trimmed code (row model_agreement in
section 4). ``make sweeps`` runs the model alone, and every figure of its
records comes from the model, with parameters from the block and fit records
made before the wake-up of design notes 1.25 and 1.30.

.. image:: plot_detection_time.png
   :width: 420px

.. image:: plot_probability.png
   :width: 420px

The model holds every code quiet on the trim noise record up to code 15 at
every corner (doc/records/sweeps_noise_edge.txt), while the macro fires at
code 10 to 12 at tt. Its detection probability and its false alarms (none in
a 1 ms listen at tt) are therefore optimistic, and only its detection times
are compared with the macro.

9. Layout
=========

The detector core (both squarers, the shared load with its CMFB, the
integrating and coupling capacitors with their resistors, the discharge
network and the clamps) is drawn by a klayout.db script with the kit's
PCells, in common centroid. SQ1 and SQ2 are interdigitated with dummies at
each row end, and the capacitors and resistors of each matched pair are split
in halves. The cell measures 289.5 um by 292.7 um (84,740 um²). It passes the
kit's DRC, LVS against the schematic and the CMFB phase-margin row on its own
extracted netlist, and every portion of its active areas lies within 20 um of
a tie (``make latchup``; the kit's deck checks whole areas only). The other
blocks are not drawn.

.. image:: detector_core_layout.png
   :width: 300px
