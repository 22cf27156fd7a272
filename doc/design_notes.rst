.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met while building kansrd
.. ----------------------------------------------------------------------------

==============================
kansrd design failure notes
==============================

1. Notes
========

Each note gives a failure met in simulation, its cause and the fix. Figures
come from schematic runs at tt unless a corner is named.

1.1 Discharge source and sink offset SQ2
----------------------------------------
A plain current source and sink on each coupling node, biased from VBP and
VBN, left GP and GN 115 mV below the replica bias at tt. Their difference
flows in the 90 kohm bias resistors. The network now steers a 5 uA sink in
above VHI and a 5 uA source in below VLO through small differential pairs, so
no standing current reaches the bias resistors. GP now sits within 1 mV of
VB2.

1.2 Integrator slowed by the amplifier's Miller capacitance
-----------------------------------------------------------
With 16 kohm halves and a 125 fF capacitor across the load, tau came out at
11 ns instead of 4 ns. The amplifier's 100 um input pair adds about 0.45 pF a
side once its gate-drain capacitance is multiplied by the stage gain. The
explicit capacitor was removed and the halves cut to 9 kohm. The loop-gain
bench of the CI run at commit 8c78ceb (schematic) then gives tau of 4.1 ns at
ff_hot and 6.5 ns at tt, but 11 ns at ss_cold, where the amplifier's gain and
so its Miller share are highest. The ss_cold value is above the 3.5 to 5 ns of
the plan and is left to the corner work.

1.3 Shared-load common mode off target
--------------------------------------
The fixed PMOS part of the shared load, biased from VBP, and the squarer tails,
biased from VBN, do not track, so the CMFB half saturated and DM sat 100 mV
above 0.68 VDD. The fixed part was cut to 40 uA a side and the CMFB part
given a mirror ratio of 6. The residual error at tt is about 45 mV, and the
CMFB phase margin is 47.7 to 65.3 degrees over the three corners in the CI
run at commit 8c78ceb (schematic).

1.4 Amplifier gain short with plain PMOS loads
----------------------------------------------
The input pair's output conductance was comparable to one over the averager
half, which capped the gain near 6. The loads are now a cross-coupled mirror
on taps of the rppd averager, whose negative conductance is set by the mirror
ratio over the tap resistance. The trim bits switch extra mirror segments
rather than averager segments, because a complementary switch at the
averager's level is in subthreshold at ss_cold.

1.5 Input pair gain below its budget
------------------------------------
Keeping VX at 0.72 V or more at ss_cold limits the load drop, and with the
pair's output conductance and the SQ1 load the gain at 4.1 GHz is 1.9 to 2.5
against a budget of 3. Width, length and current sweeps did not move it. The
loss is taken up in SQ1's size and the loop gain, since signal and noise pass
the same path.

1.6 Bias current spread
-----------------------
The constant-gm reference scales as one over mobility times R squared, so the
unit current is 30% low at ss_cold and 46% high at ff_hot. A larger K and
longer mirrors cut the spread only a little. The remaining spread adds to the
loop-gain spread that the trim must cover.

1.7 Slicer with no pair that sees both inputs at ss_cold
--------------------------------------------------------
At 1.08 V no single NMOS or PMOS pair works over the whole VY common-mode
range. The slicer makes two comparisons, a degenerated cross path against a
divider reference and an NMOS pair with unequal tails, and OUT is high only
when both agree. Each path errs towards high where it loses headroom, so the
other one decides there.

1.8 Precharge and power-down leakage in the bias block
------------------------------------------------------
An NMOS gate held at VDD as a precharge reservoir leaked about 4.5 nA/um2 at
ff_hot. PMOS capacitors held in accumulation leak about 0.013 nA/um2 and are
used instead. A PMOS header keeps the core's NMOS devices from seeing the
whole supply when EN is low.

1.9 Loop-gain spread beyond the trim range
------------------------------------------
In the loop-gain bench of the CI run at commit 8c78ceb (schematic), the loop
figure at code 0 is 6.9 at ss_cold, 2.1 at tt and 0.38 at ff_hot, a spread of
18 to 1 against a trim range of 3.3 to 4.2. The amplifier's mirror gain (24.7
at ss_cold, 12.2 at ff_hot) and the squarers' conversion gains both fall with
temperature. This is open and listed in signoff/pending.

1.10 Cold start ends in a fast cycle at ss_cold
-----------------------------------------------
From a hold capacitor at 0 V, VY starts stuck high and the offset loop walks
it down at one sixteenth of its rate. At ss_cold, 1.3 ms into the run, VY
crosses the slicer threshold, the loop regenerates to 0.74 V, the hold node
steps by 0.13 V within a few microseconds, and OUT then toggles faster than
the simulator's time step can follow ("Timestep too small"). Smaller maximum
steps, a looser reltol, trapezoidal integration and dropping KLU all stop at
the same point, so the cycle is taken to be the circuit's own. It is open and
listed in signoff/pending.

1.11 No detection after re-enable
---------------------------------
In the enable bench the macro is powered down for 200 ns and enabled with RST
held for 25 ns. After release, DP - DN settled near -13 mV and VY near
-0.26 V at tt, and the 40 mV burst 50 ns after enable did not lift OUT within
35 ns at any corner. While RST is high, SQ2's coupling nodes are tied to VB2,
so the replica must recharge both coupling capacitors after the power-down,
and with 10 uA it was still 37 mV low at reset release. The common mode of GP
and GN then sat below the reference pair's gates, which unbalanced SQ2. The
replica now runs at 40 uA, VB2 is back within 1 mV at release, and the same
run detects the burst about 12 ns after its onset at tt.

1.12 OUT cycles under a long burst
----------------------------------
``make long-burst`` at tt (code 4 after trim) reads detect_ns = -1109 ns.
During the 1 us burst OUT rises, falls and rises again. Its cause has not
been examined yet. The record's figure takes the first rise after OUT's
first fall, which here lies inside the long burst. Both the cycling and the
record's reference edge are open and listed in signoff/pending.

1.13 Slicer hysteresis kicked back by its own switch
----------------------------------------------------
Hysteresis was added by shunting the slicer's reference segment and the
Y-path degeneration with a resistor each, switched by OUT, so that OUT falls
near VY = +0.1 V. In the slicer block bench at ff_hot, a slow ramp through the
threshold turned OUT high, low for 0.3 ns and high again. The rising gate of
the shunt switch coupled through its overlap capacitance into RA, whose
divider impedance is tens of kohm, and pulled the threshold back for a moment.
A 55 fF cap_cmim on RA and on RB absorbs the kick. The slicer block bench then
gives a rise at 271 to 334 mV and a fall at 84 to 122 mV at the three corners
(schematic), with a single edge each way.

1.14 Amplifier gain lost to SQ2's coupling load
-----------------------------------------------
In the macro each of VYP and VYN drives SQ2's 1.5 pF coupling capacitor into
66 kohm and about 150 fF of gate, which loads the amplifier with a few tens of
kohm from 10 to 50 MHz. The loop-gain bench (schematic) read B of 3.57 to 6.87
over the MSB codes at tt, against 4.36 to 8.01 in the block bench, and the trim
ended at code 15 at every corner. A longer averager half alone gains little,
because the input devices' gm·ro is only about 17 at the 0.3 V across them and
caps B at any load. Gm was raised instead: 188 uA a side, a shorter Rf
(0.6 squares) and a shorter ladder, with 44 kohm averager halves and wider
PMOS loads for the extra current. The input devices went to 17 um by 0.4 um
so that the larger Miller share still leaves DP and DN under 150 fF. The
stronger pair needs more correction current for 25 mV at code 3, so the
offset devices were shortened to 0.5 um, and the hold capacitor grew to
3.9 pF to keep the offset loop's time constant above 2 us at ff_hot.

The in-loop B of the loop-gain bench (schematic, 16 codes run at each corner)
is given below.

=========  =====  =====  =====  =====  ==============
Corner     MSB 0  MSB 1  MSB 2  MSB 3  step
=========  =====  =====  =====  =====  ==============
tt         5.52   6.69   8.14   9.80   x1.21 to 1.22
ss_cold    5.77   6.99   8.51   10.25  x1.21 to 1.22
ff_hot     5.03   6.07   7.35   8.82   x1.20 to 1.21
=========  =====  =====  =====  =====  ==============

The corner spread of B at one code is 1.15 to 1.16, against 1.06 to 1.07
before, because the shorter degeneration lets more of gm's spread through
and gm·ro differs between corners. Code 3 stays about 7% short of a 1.5-fold
gain, from the gm·ro cap. The ladder was then re-spaced (note 1.17).

1.15 Loop gain short after the first integration
------------------------------------------------
With the redesigned core and amplifier in place, the trim search at tt kept
every code quiet and the 40 mV burst at code 8 was not detected. Two causes
were found. The loop-gain bench forced SQ2's gates with ideal sources, so
the 1.5 pF coupling capacitors loaded VY straight to AC ground and B read 2.3
instead of about 4. The bench now leaves the gates on their own bias
resistors for the amplifier runs. In the macro itself the 16.6 kohm coupling
resistors loaded the amplifier's 29 kohm output in the loop's band. They were
raised to 66 kohm (tau_c 100 ns), which lifted B at code 8 from 3.8 to 5.4
(loop-gain bench, tt, schematic). The amplifier's gain was then raised as
note 1.14 says, and SQ2's k lowered to keep U* (note 1.16).

1.16 Squarer gains spread over the corners
------------------------------------------
The first cut of the new core gave g of 21.0, 19.1 and 15.2 per volt and k of
3.68, 3.11 and 2.18 per volt at ss_cold, tt and ff_hot (loop-gain bench,
schematic), so U* ran from 54 to 99 mV and the loop figure at code 0 spread
2.7 to 1. The effective load half spread 1.46 against 1.20 for the rppd
alone, because the PMOS cascodes were 94 mV into triode at ff_hot. Longer
cascodes made it worse, since the stack has only about 30 mV to spare there.
The cascodes were widened instead and DM lowered to 0.63 VDD. SQ2 moved to
weak inversion with a larger ballast share and an 80 uA tail, because there
the reference current rises about as fast as UT squared. SQ1 was widened to
56 um on 320 uA. The same bench then gives g of 29.0, 26.7 and 23.0 (spread
1.26), k of 2.30, 2.21 and 1.97 (spread 1.17), and a loop figure at code 0
spread of 1.71. The wider SQ1 gates cut the input pair's gain A by 8 to 13%.
The tail and cascode devices now sit within 5 to 30 mV of the triode edge
at the extreme corners, which is left as it is.

1.17 Trim steps uneven at the MSB transitions
---------------------------------------------
With SQ2's slices stepping k by about 11.5%, 13% and 9%, the four codes of
one gain setting span a factor of 1.37. The ladder first stepped B by 1.21,
which left the step from code 3 to code 4 at 6.7% and a range of 4.3 to 4.5.
The ladder segments were re-spaced from the measured sensitivity of 1/B to
each segment (1.38, 1.98 and 6.7 squares), so B steps by about 1.25. The
loop-gain bench (schematic) then gives a range of 5.06 to 5.30, the smallest
step 8.8 to 9.1% and the largest 13.2 to 14.5% over the three corners. The
largest step is 0.5% over the plan's 14% at tt, and a shorter ladder would
take the range at ss_cold below 5.

1.18 The extracted core fires with no input
-------------------------------------------
With the drawn and extracted core in the macro, OUT rose 17 ns after reset
release with no input and no noise at code 15, and the spread bench read a
threshold of 10 to 12 mV at codes 8 and 15 because each small burst merely
hastened that regeneration. The schematic core settles from the same release.
During the reset the extracted core's DP rose 30 mV above DN, and GP and GN
stood up to 9 mV off VB2 while clamped. The loop-gain bench's DC gains agree
within 3% between the two, so the difference lies in coupling capacitance.
Removing groups of coupling capacitors from the extracted netlist showed the
cause: the clamp drive CLB ran two spine columns from the bias line VBN for
about 120 um, and the 9.6 fF between them moved VBN by 9 mV at each RST edge,
so every VBN-biased tail kicked the loop. The logic nets now have their own
lanes and spines well away from the analog ones, VBN to CLB is 0.17 fF on the
present drawing, and the macro with its extracted core stays quiet with no
input at codes 8 and 15 (Detector core layout, section 3). The extracted
netlist of the retuned core held 647 MOS instances against 73 in the
schematic, because every finger group of the common-centroid rows is its own
device, which at least doubles the macro's simulation time. The macro's
benches therefore still run the core's schematic, and the drawn core is signed
off on its own configuration.

1.19 Loop noise at DP - DN larger than estimated
------------------------------------------------
A .noise run of the macro with the loop open (RST high) gave 166 nV/rtHz at
DP - DN from 1 to 30 MHz, three times the architecture's hand estimate, with
4.1 kohm there (``make device-noise`` smoke run at tt on the first cut of the
new core, schematic). Injected as a white current of 41 pA/rtHz in the quiet
probe at the trimmed code 14, it fired the loop 91 ns after release. The
device-noise records at three corners give the back-off that holds.

1.20 No detection after the guaranteed power-down
-------------------------------------------------
The enable bench now holds EN low for 1 ms with large steps and then enables
with noise and the burst 50 ns later (two runs, the second starting from the
first's last state). In the sign-off runs at commits 6f1a4d2 and 7e13c86
(schematic) OUT never rose at any corner. While powered down VB2, GP, GN and GR discharge to
0 V and VYP and VYN rise to VDD. At enable the replica's 40 uA recharges
about 7.5 pF of coupling capacitance at 5 mV/ns, so VB2 is at 0.23 V instead
of 0.51 V when RST is released 25 ns after EN, and VY's common mode then
falls from VDD through the coupling capacitors and drags GP and GN 0.45 V
below ground at tt. SQ2 is off until the coupling nodes recover with
tau_c. The coupling nodes and VY's common mode need a precharge that holds
them near their on-state voltages through power-down, or a low-impedance
drive of VB2 while RST is high. This is open and listed in signoff/pending.

1.21 Trim at the range end at ff_hot
------------------------------------
In the sign-off run of CI at commit 7e13c86 (schematic) the trim lands at
code 8 at tt and code 6 at ss_cold, but code 15 is still quiet at ff_hot and the
trim returns 14. The loop figure at code 0 is 1.07 at tt, 1.11 at ss_cold
and 0.65 at ff_hot. The threshold after trim is 23.7 to 33.8 mV and every
quiet and detect row holds at ff_hot, so only the project row trim_margin
fails there. Closing it needs about 1.5 times more loop gain at ff_hot
against ss_cold, most of which is g, k and B falling with temperature in
weak inversion. This is open.

1.22 Offset at DP - DN in the mismatch samples
----------------------------------------------
The loop-gain bench in the ten mismatch samples (sign-off run of CI at
commit 7e13c86, schematic) reads DP - DN idle offsets of -62 to +72 mV,
mostly from SQ1's 56 um by 0.13 um devices in weak inversion. The amplifier's
offset loop corrects about 25 mV referred to DP - DN. In sample 4, with
72 mV, the loop-gain bench's forced gates leave a range of 1.5 only, and in
the sign-off run at commit 6f1a4d2 (20 ps steps) that sample's operating
point held OUT high before any probe. The samples trim to codes 4 to 14, and
those at code 11 and above fire on the verify record within 60 ns, so the
one-code back-off does not hold there. Longer SQ1 devices would cut the offset but
load VX and lower A, and a wider offset range costs the amplifier's
correction devices headroom. This is open.

1.23 Rearm after a long burst at ss_cold
----------------------------------------
``make long-burst`` (schematic, 25 ps steps) gives one rising edge of OUT for
the 1 us burst of 40 mV at every corner, so the clamp on OUT and the slicer's
hysteresis stop the chatter. The 40 mV burst 200 ns after the long burst's
end is detected in 9.3 ns at tt and 7.5 ns at ff_hot. At ss_cold OUT falls
78 ns after the long burst ends and the second burst, 122 ns after that fall,
is not detected within 35 ns. When the clamp lets go, U restarts from zero
while VY is still decaying from the slicer's falling level, so U goes negative
by up to kappa times 0.08 V and the loop's linear gain stays negative until
that offset decays with tau_c (about 120 ns at ss_cold). With the clamp hold
after OUT's fall of note 1.31, ``make long-burst`` detects the second burst
in 9.8, 28.6 and 7.8 ns at tt, ss_cold and ff_hot (codes 9, 7 and 14), with
one edge for each 1 us burst of 40 mV and of 16 mV.

1.24 Records of the retuned macro
---------------------------------
The records below were made by the make targets of the same name on the
schematic netlists with 25 ps steps, and are committed in doc/records/ with
their generator's header. The long-burst record was made again with 30 ps
steps after note 1.31 and is met. Each of the other figures is unmet and
listed in signoff/pending.

=================  ==========================================================
Record             Result
=================  ==========================================================
device-noise       166 to 210 nV/rtHz at DP - DN with the loop open (.noise
                   estimate). With it injected in the quiet probe, the
                   trimmed code holds at ss_cold (back-off 1), but tt needs a
                   back-off of 3 codes and ff_hot of 8 codes.
supply-step        a 20 mV step of the supply 40 ns after reset release fires
                   the loop about 5 ns later at ss_cold (quiet 47 ns) and at
                   ff_hot (44 ns). The tt run did not finish in 20
                   CPU-minutes and was stopped, as its record shows.
long-reset         after a 100 us reset, 8 of the 10 mismatch samples fire
                   within 70 ns (26 to 113 ns), against 5 of 10 after the
                   trim bench's 10 ns reset.
long-burst         one edge for the 1 us burst of 40 mV and for the 1 us
                   burst of 16 mV at every corner. The following burst was
                   missed at ss_cold until the clamp hold of note 1.31,
                   after which it is detected in 28.6 ns (note 1.23).
crossings          the block benches and the detect deck run at every
                   crossing, and the macro detects a 40 mV burst at code 8 in
                   8.0 to 14.8 ns there.
=================  ==========================================================

The device noise and the supply step show that the loop sits closer to its
edge than the input noise record alone reveals. The supply step reaches SQ2
through the replica bias VB2 and the cascode bias, which GR's coupling from
VY's common mode does not follow.

1.25 Wake-up of the squarer load after power-down
-------------------------------------------------
Runs with ideal sources in place of VB2, VY and single core nodes showed
that note 1.20 did not name the slowest part. After the 1 ms power-down the
core's own cascode biases recover from 10 uA (the PMOS cascode gate) and
5 uA (the NMOS cascode gate), so the common mode of DP and DN reaches 0.5 V
about 31 ns after EN at ff_hot, 49 ns at tt and 68 ns at ss_cold. Until then
the amplifier's input pair is off and VY's common mode swings by up to 1 V,
which the coupling capacitors pass to GP, GN and GR. With VB2 and VY forced
to their working values the macro still fired before the burst at tt. A
reset-time replica booster of VB2 in the bias block was also tried. Its
diode, eight times XMB2, added so much gate capacitance to VB2 that VB2 was
lower at reset release (0.21 V) than without it.

The amplifier now sets the state that the loop wakes from.

* Powered down, its loads hang from a PMOS header and VY is pulled to VSS,
  so the coupling capacitors hold almost no charge. When EN rises, VY comes
  up to its working level and lifts SQ2's gates and VB2 with it. At reset
  release VB2 is at 0.49 V (0.23 V before) and GP, GN and GR are within
  10 mV of it at tt. VY no longer sits at VDD while powered down, which also
  removes most of the powered-down leakage of the amplifier's tails.
* A small copy of the input pair on DP and DN drives WK, which is high while
  EN is low or until that copy carries a quarter of its tail. While WK is
  high, VYP and VYN are shorted to VYC, keepers carry the tail current
  through the loads, and RSTC (RST or WK) holds the core's clamps, so the
  loop starts from U = 0 once the squarer load is up, not at RST's fall.
* WK is a plain gate, so the operating point has a single state. RDB is
  pulled high while EN is low, so WK does not dip as the detector's bias
  comes up. Switched tail bypasses in place of the keepers gave an operating
  point at ss_cold that converged only through the transient fallback, and
  the hold run's transient then failed at its first step.
* Keepers on VBN at all times took 1.7 % of the tail at ss_cold, lowered B
  there by 4 % and moved the trimmed code from 6 to 8. Their gate is now
  switched and drains within about 6 ns after WK falls.

The sign-off benches of the worktree (schematic, ``signoff sim`` at one corner
each) give the figures below.

=========================  =================  ===================
Figure                     Before             After
=========================  =================  ===================
ready, tt (code 8)         no detection       29.6 ns
ready, ff_hot (code 14)    no detection       12.0 ns
ready, ss_cold (code 6)    no detection       no detection
detect_typical, tt         8.93 ns            9.34 ns
powerdown_current, ff_hot  15.8 uA            2.16 uA
supply_current, tt         2.28 mA            2.28 mA
=========================  =================  ===================

At ss_cold WK falls about 80 ns after EN, after the detection window has
closed. At tt the margin is under 1 ns, and most of the delay is the core's
own wake-up. DN runs up to 90 mV above DP as the load comes up, so the loop
first swings U negative and needs 15 to 20 ns to recover. Meeting the row at every corner needs a faster recovery of the two
cascode biases inside detector_core. This is open and listed in
signoff/pending.

1.26 The macro on the extracted core
------------------------------------
``make extracted-macro`` runs the loop-gain, trim, threshold, rearm and enable
benches of the macro with Magic's netlist of the drawn core in place of its
schematic. Magic writes every finger as a device, 659 in all, so
layout/merge_fingers.py first merges each group of fingers on the same nets
into one multi-finger device (73 devices, with every capacitor and resistor
kept, 1,221 extracted capacitors among them). On an earlier drawing a 100 ns
noisy probe at tt took about 25% more transient time with the merged core
than with the schematic core. That would have taken the CI runs at 64750a7
and 5b76860 (11,925 and 11,562 CPU seconds) past the budget of 150
CPU-minutes, so the macro's sign-off benches still simulate the schematic
core, and the macro is not signed off on its extracted core.

The records of the present drawing, with the switch rows of Detector core
layout section 4.8 and the rearm pulse of note 1.31
(doc/records/extracted_macro_*.txt), meet the detection, quiet, threshold,
rearm and ready rows at every corner. Those records predate the trim records
bench's rearm, which misses the second burst at ss_cold (note 1.33). The
trim returns codes 7, 5 and 14 at tt, ss_cold and ff_hot, so the trimmed
code misses its limit at ff_hot as on the schematic. After a 50 ns
power-down (RST high while EN is low and for 25 ns after EN rises, verify
record) a 40 mV burst 50 ns after EN is
detected at ss_cold in 21.9, 21.3 and 21.1 ns at codes 5, 6 and 7 (scratch
runs of the enable bench with its power-down cut to 50 ns, present drawing).
The same runs on the drawing before those ties gave 22.2 and 21.9 ns at
codes 6 and 7. An earlier scratch run on that drawing, not kept, had found no
detection within 35 ns at codes 6 and 7; the runs above did not reproduce
it. The macro stays unsigned on its extracted core, as listed in
signoff/pending.

1.27 False regeneration after the counter's short power-down
------------------------------------------------------------
The system bench runs the counter in d_cosim against the macro at tt, with
the bits one, zero and one and the verify noise record. The counter powers
the macro down for 50 ns between its windows, and RST is released 30 ns after
EN rises. Before the amplifier's wake-up of note 1.25 (scratch run of the
system bench, schematic), VB2 sagged to 0.27 to 0.31 V while RST was held,
and U climbed to about 0.38 V after release and fired the loop 30 to 38 ns
later with no burst. OUT rose six times for two bursts, and the bits were
decoded correctly only because the synchroniser missed two short pulses.
With the wake-up (sign-off run at 923f693, schematic) the loop still fires
about 25 ns after each such release, OUT rises four times, and the zero is
decoded as a one. A counter reset of 70 ns instead of 30 ns (scratch run)
released RST for the first time after the first burst, so nothing was
decoded. Row system_edges counts OUT's rising edges in the run against the
number of bursts. Both system rows are open and listed in signoff/pending.

1.28 Held cascode biases after power-down
-----------------------------------------
Switches that hold the core's two cascode gates while EN is low were tried
in scratch runs of the enable bench (schematic, one corner each, trimmed
codes 6, 8 and 14 at ss_cold, tt and ff_hot). Each switch opened the drain
of its bias diode (XQ1D or XLKD), so the diode's gate stayed on the cascode
gate and the gate impedance in operation stayed at 1/gm. A PMOS from an
inverse of EN suits VCAS (0.80 to 1.03 V) and an NMOS from EN suits VPC
(0.40 to 0.61 V). A switch in series with the gate instead added its
resistance to the diode's, slowed detect_typical at ss_cold from 12.4 ns to
15.4 ns, and left an operating point of the hold run that failed.

The gates hold their charge, not their voltage. While powered down, DP, DN,
XN, XP, S1 and PCP float and leak towards VSS through the off tails (to
0.48 V at ss_cold, 0.13 V at tt and 0.03 V at ff_hot after 1 ms), and most
of each cascode gate's capacitance is to its channel, so the held gates
follow them down and return with them at enable.

The table below gives the enable bench's detection time after the 1 ms
power-down for each variant. A negative time means that OUT rose before the
burst.

======================  ============  ==========  ==========
Variant                 ss_cold       tt          ff_hot
======================  ============  ==========  ==========
none (note 1.25)        no detection  29.6 ns     12.0 ns
VCAS and VPC held       -4.2 ns       -8.0 ns     -16.8 ns
VPC held                no detection  7.1 ns      -11.1 ns
VCAS held               no detection  30.3 ns     not run
======================  ============  ==========  ==========

With both gates held, the squarer load is up about 4 ns after EN and WK
falls soon after, long before the input pair has settled. VXC then stands
20 to 50 mV above VXP and VXN, so the reference side of SQ1 takes more
current and DN runs up to 0.2 V above DP. The amplifier passes this to VY
while RSTC still holds the clamps, and the clamps of GP and GN cannot follow
VY's swing, so at reset release VY carries about 0.5 V of differential
that then drives U positive and fires the loop. A faster core therefore
needs the input pair's VXC to settle first, or a wake signal that also waits
for DP - DN to settle. Neither lies inside detector_core, so the core is
unchanged and the row stays open.

1.29 Offset-loop stability bench on a second operating point
------------------------------------------------------------
After the amplifier's wake-up of note 1.25, the stability bench at ss_cold
stopped with no unity crossing of the offset loop (sign-off runs at 923f693
and c61ab94, schematic). Its AC analysis took the operating point that gmin
stepping found, with HOLD at 0.95 V, VYP at 0.32 V and VYN at 0.71 V, where
the loop gain at low frequency is -34.5 dB. An operating point taken first
with an explicit op, as the trim bench does, gives VY's offset of -5 mV at
the same corner, and the cold-start bench converges from a hold capacitor at
VDD there, so the second point is not where the macro runs. The bench now
starts HOLD at half the supply as a nodeset, and the loop measures 89.5 deg
with 30.2 dB at low frequency at ss_cold (signoff sim of the stability bench
at each corner, schematic), as before the wake-up.

The same second point shows in the mismatch samples. In the sign-off run at
c61ab94, samples 4 and 7 of the trim bench start with the offset loop at its
limit and VY at +183 and -103 mV (doc/records/mismatch_samples.txt), where
the run before the wake-up (at 7e13c86) gave -7 and -13 mV. In sample 4 an op
with HOLD started at half the supply still ends with HOLD at VDD, so there
the offset at DP - DN (+72 mV) is beyond the loop's range, not only the op's
choice. Sample 4 still trims to code 10 and stays quiet for 180 ns, and
sample 7 fires after 40 ns as before. The cause of the lost range with the
wake-up has not been found, and the mismatch rows stay open.


1.30 Wake-up sequence after short and long power-downs
------------------------------------------------------
Scratch runs of the macro with EN low for 50 ns and RST released 30 ns after
EN (tt, code 8, schematic, internal nodes saved) found the cause of the false
regenerations of note 1.27. After so short a power-down DP and DN have not
fallen, so the ready detector let WK fall 3 ns after EN. VXC, which sits at
VDD while powered down and follows VX only through the 25 kohm averager, was
then still 70 mV above VX's common mode, SQ1 turned that into -240 mV at
DP - DN, and VY swung to -640 mV and was still recovering when RST fell.
After the 1 ms power-down (enable bench, tt) the core's stack had leaked to
about 0.13 V and rose at about 25 mV/ns, the loads' spare current into about
5 pF, and the PMOS and NMOS cascode gates slewed 1.4 pF and 1.2 pF from
10 uA and 5 uA. U then followed VY's settling after release, which fired
the loop at ff_hot about 19 ns after RST fell.

The wake-up is now a fixed sequence:

* The cascode gate biases carry four times the current at the same density
  (XLKD and XLKB 40 uA, XQ1B and XQ1D 20 uA), 45 uA in all.
* While WK is high, VXC is tied to VXP and VXN in the input pair.
* WK stays high for at least about 15 ns after EN rises (an rppd and cap_cmim
  delay), and longer while the ready detector sees DP and DN low.
* For about 8 ns after EN rises, two matched NMOS followers lift DP and DN to
  about one threshold below VDD. They are off while powered down, where the
  lifted stack raised the powered-down current at ff_hot from 2.16 uA to
  2.95 uA.
* RSTC stays high for about 20 ns after WK falls, so VY reaches its
  offset-cancelled level before U is released.

After a 50 ns power-down WK now falls 18 ns and RSTC 41 ns after EN, and OUT
stays low for the 200 ns after release (scratch run, tt, code 9).

Two leaner variants were tried in a worktree (signoff sim, one corner each,
schematic), to win back the simulation time of the added devices. In the
first, the followers ran for the whole 15 ns delay from a gate on ED, the
tail keepers of note 1.25 were removed and the input pair's switches took WK
and WKB from the amplifier. It passed the enable bench at all three corners
and the system bench, but the operating point of mismatch sample 2 of the
trim bench at tt did not converge. The second also dropped the ready
detector and set WK by the delay alone. It passed the enable bench at all
three corners but fired once 55 ns after a release in the system bench. A
first cut with PMOS switches alone on VXC left 8 mV on VXC at release and
fired the loop at ff_hot. The circuit keeps the fuller sequence above. The sign-off benches of the branch (signoff sim, one corner each,
schematic) give the figures below.

=========================  ==================  ===================
Figure                     Before              After
=========================  ==================  ===================
ready tt                   29.58 ns            8.43 ns
ready ss_cold              no detection        18.84 ns
ready ff_hot               11.95 ns            8.59 ns
system bit errors, tt      1                   0
system OUT rises, tt       4                   2
powerdown current ff_hot   2.16 uA             2.20 uA
detect tt                  9.44 ns             10.13 ns
trimmed code tt            8                   9
=========================  ==================  ===================

The stronger cascode biases cost the CMFB loop about 8 deg. The extracted
core gives 64.19, 68.48 and 65.61 deg at tt, ss_cold and ff_hot against
72.76, 76.27 and 73.68 deg before (``signoff run signoff/detector_core.toml``),
which is still above the 60 deg budget, and it passes DRC and LVS with the
four bias devices drawn in four fingers each.

In the first CI run with the new sequence (clean clone of 766c9b9) the
stability bench at ss_cold again found an operating point with HOLD at
0.58 V and VY at -0.17 V, where the offset loop has no unity crossing, this
time with gmin and source stepping both failing and the transient fallback
taking over. The bench now also starts the wake logic (WK, WKB, RSTC, KH,
KHB, RDB, ED, EDB, PD and PRB) at its enabled levels as a nodeset, and the
loop then measures 91.3 deg at ss_cold (signoff sim, schematic).

The netlist change also drew a new set of mismatch samples, although SQ2 is
unchanged: every sample's figures moved. Row sq2_symmetry, met at 0.082 at most in
the earlier draw, reads 0.1165 in sample 10 of the new one (loopgain bench,
tt). With SQ2's 24 um2 devices (1.1 mV sigma each) and U* of 59 mV the
linear loop gain has a sigma near 0.05, so ten samples exceed 0.1 about half
the time. The row is listed in signoff/pending until SQ2 is larger.

1.31 Rearm at ss_cold after a 5 ns burst
----------------------------------------
The rearm bench runs the macro as it is used: one reset of 25 ns, the first
40 mV burst 20 ns after release, no later reset, and the second burst 200 ns
after the first onset, once with no noise and once with the verify record.
The row takes the later detection. Before the change below, the trim bench's
code 7 at ss_cold missed the second burst with no noise (``signoff sim`` of
the rearm bench, schematic) and with the verify record (scratch run).

The clamps on SQ2's gates are weak at ss_cold. With VDD at 1.08 V and VB2 at
0.49 V both halves sit near their thresholds, so while OUT was high U swung
to -45 mV as VY fell through the coupling capacitors, and SQ2 squared that
into DP - DN. VY fell with the clamped coupling capacitors as its load, and
OUT fell 107 ns after its rise. The clamps let go at that fall with VY still
settling, and U restarted at -51 mV and was -33 mV when the second burst
came (scratch run, code 7, no noise, internal nodes saved).

The amplifier now keeps the clamps shut from OUT's rise until a while after
OUT falls. OUT empties the clamp hold's capacitor XKHC, and a one-shot on
OUT's fall (XFPC, 0.22 pF, and XFPR, 100 kohm) empties it again for about
15 ns, after which the hold's own 20 ns runs. The clamps then open 37 ns
after OUT falls at tt and 47 ns at ss_cold (scratch runs, code 9 and code 7,
no noise). FPD has a DC path to VSS through XFPR, so the operating point
does not depend on the pulse. The model bench's open-loop deck alone held
RST high from its operating point, and with the added devices that operating
point at ss_cold no longer converged (full sign-off run). RST now rises 1 ns
into that run, as in every other deck.

The rearm bench (``signoff sim``, schematic, no noise and verify record) then
gives 24.5 and 24.1 ns at ss_cold (code 7), 9.7 and 9.0 ns at tt (code 9) and
7.7 and 7.4 ns at ff_hot (code 14). On the extracted core of the present
drawing the records of ``make extracted-macro`` give 14.8, 26.1 and 8.0 ns
at tt, ss_cold and ff_hot (codes 7, 5 and 14). On the drawing before the
ties of Detector core layout section 4.7, scratch runs at ss_cold gave 23.3
and 20.0 ns at code 6 and 22.9 and 20.9 ns at code 7.

Three other changes were tried in scratch runs and dropped:

* A hold of 20 ns after OUT's fall alone (OUT emptying XKHC, no pulse) still
  missed the second burst at ss_cold, code 7, with no noise.
* Shorting VY to VYC during the pulse, as in the wake, did little at
  ss_cold, where the switches at VYC (0.52 V) barely conduct. At tt and
  ff_hot the short's charge left VY's common mode 3 to 15 mV off VYC, which
  reached SQ2's gates as (GP + GN)/2 - GR after release and fired the loop
  with no burst (tt, code 10, no noise, switches four times wider; ff_hot,
  code 14, verify record, present switches).
* Clamp switches four times wider in the core held U within 10 mV from
  10 ns after OUT's rise, but the first detection at ss_cold slowed from
  19.8 to 23.4 ns, the release left 24 mV on (GP + GN)/2 - GR, and VY was
  still 90 mV above its idle when OUT fell, so the second burst was missed.

1.32 Trim codes spread over noise records
-----------------------------------------
The records bench of ``make extracted-macro`` trims on the trim record and
on records 0 to 4 of its family, then runs a noiseless 40 mV burst and the
threshold at every code returned. On the drawing with the ties of Detector
core layout section 4.7 it returned codes 3 to 6 at ss_cold. At code 3 the
burst took 33.6 ns and the threshold was 41.7 mV, while codes 4 to 6 gave
17.9 to 18.0 ns and 32.3 to 33.3 mV. Within one setting of TRIM[3:2] the
threshold hardly moves, and it steps at each change of B, so a record that
leaves code 4 as the highest quiet code lands one step below the MSB change.

Noise fires the probe by a slow climb of U over 30 to 120 ns, from the noise
power still settling at release, and the extracted core added a kick at
every reset release. DP - DN rose 1.7 mV within 3 ns and carried U to
9.6 mV with no input, which pushed every record's firing code one code lower
than on the schematic. The kick came from the clamp edges onto VBN and is
removed in the switch rows (Detector core layout section 4.8). On the present
drawing the six records return codes 4 to 6 at ss_cold with detection in
19.4 to 19.6 ns and thresholds of 34.2 to 34.7 mV, and five further records
of the family return 4, 5, 4, 4 and 5 (scratch searches).

The spread over records stays wide at tt, where the six records return 6 to
14. Record 0 leaves code 15 quiet, and its code 14 has a threshold of
18.3 mV against the 20 mV limit (17.8 mV at code 12 on the earlier drawing).
The spread comes from the noise power of each record in the tens of
nanoseconds after release, which the 10 ns reset of the probe leaves
unsettled. The changes below were tried in scratch runs with the extracted
netlist edited and not redrawn, and were dropped.

* Coupling capacitors cut to 1.05 pF (tau_c 70 ns) moved the ss_cold records
  to codes 6 and 7, but at tt the records spread over codes 8 to 14 and the
  verify record fired 57 ns after release at code 11. At 0.75 pF (50 ns)
  the trim reached the range end at tt.
* Clamp switches three times wider on GP and GN and nine times on GR moved
  the ss_cold records to codes 6 to 10, but the burst at code 4 took
  31.7 ns.
* Integrating capacitors cut to 0.62 pF detected the burst at code 3 at
  ss_cold in 23.3 ns, but the threshold at code 14 at ff_hot fell to
  19.7 mV. With the kick also removed it was 20.6 mV, and the records still
  returned code 3 at ss_cold and code 12 at tt.

The threshold at tt on record 0 is listed in signoff/pending.

1.33 Rearm at code 4 after a noisy interval
-------------------------------------------
The records bench of ``make extracted-macro`` also runs the rearm at every
code that its six trim records return: one reset of 25 ns, a 40 mV burst
20 ns after release and a second one 200 ns after OUT's first rise, in Gear
steps of 10 ps. It runs with no noise, with the verify record and with the
band records of tests/cases/band_records.toml, 400 equal tones at uniformly
drawn frequencies across 3 to 5 GHz. Its worst case is run again at 5 ps.
On the extracted core at ss_cold the bench (``signoff sim``, records bench
alone) returns codes 4 to 6. It misses the second burst at code 4 on seeds
2027 and 2030 and at code 6 on seed 2030, and takes 29.3 ns at code 6 on the
verify record and 24.2 to 24.5 ns with no noise, so the row fails. At code 4
seeds 2027 and 2030 are the two of band records 2000 to 2043 with no second
detection within 35 ns. The other 42 took 12.3 to 27.9 ns, against 11.6 to
20.9 ns for their first bursts (scratch runs). The bench was not run at tt
and ff_hot on this circuit. Scratch runs there took 7.0 to 8.0 ns at code 14,
and 14.5 and 16.3 ns at code 6 at tt, with no noise and with the verify
record.

Under the clamps VY comes down from the slicer's falling level with the
1.5 pF coupling capacitors as its load, about 45 ns at ss_cold. The clamps
open 47 ns after OUT falls with VY still 30 mV above its idle, and the rest
of that fall goes into U, which was -15.6 mV when the second burst came
(0.5 mV at the first burst). With no noise the second burst then took
24.4 ns against 18.7 ns for the first. With seed 2030 U sat near -9 mV, and
at code 4, the lowest loop gain that the trim returns at ss_cold, the burst
lifted U to about 90 mV, where it stalled.

A switch that shorts VYP to VYN while the rearm pulse FP is high was tried,
so that VY would be near zero when the hold's last 20 ns begin. It was
dropped, and the row stays open in signoff/pending.

* An NMOS of 8/0.13 um (4.6 kohm at ss_cold) left U at -6.6 mV with no
  noise. The records bench then met the row at ss_cold (12.4 to 20.4 ns,
  codes 4 to 6) and at ff_hot (6.7 to 8.8 ns). At tt the verify record fired
  the loop at code 14 57 ns after the clamps opened, 49.4 ns before the
  second burst (``make extracted-macro``). The sign-off run's cold start at
  ss_cold then toggled OUT four times within 339 us, where it had settled in
  351 us.
* A transmission gate of 16/32 um detected the second burst within 21 ns
  at code 4 at ss_cold with no noise and on five band records, 2027 and
  2030 among them (scratch runs), and put 26 fF on each side of VY. Every
  detection in the trim records slowed by about 5% (19.4 to 20.8 ns at
  ss_cold), and most thresholds rose by 0.5 to 0.9 mV. Its rearm records
  were not finished.
* Transmission gates of 4/8, 8/16 and 32/64 um and a 16/32 um gate with a
  one-shot 1.5 times longer were run only with no noise and a few band
  records at code 4 at ss_cold.

The short fails wherever VY's idle is far from zero. With noise, VY's idle
in these benches sits about 60 mV above zero, because their operating point
is taken without the noise's mean energy and the offset loop has no time to
remove it. At tt the last 16 mV of VY's climb back to it came after the
clamps opened, and U rose with it to about 40 mV. In a cold start the hold
has not yet cancelled the offset, so VY's idle is far from zero there too,
and the toggling fits the same step of U at each release. The cold start's
nodes were not saved. A repair must let VY reach its own idle before the
clamps open, whatever that idle is.
