.. ----------------------------------------------------------------------------
.. detector_core_layout.rst  drawn detector core and its sign-off
.. ----------------------------------------------------------------------------

==========================
Detector core layout
==========================

.. image:: detector_core_layout.png
   :width: 200px

1. Drawing
==========

The core is drawn by layout/detector_core.py through klayout.db with the
kit's PCells (SG13_dev nmos, pmos, rppd, cmim, ptap1 and ntap1). ``make
layout`` writes build/layout/detector_core.gds, which is never committed. The
cell measures 289.5 um by 291.1 um (84,276 um², the figure
detector_core.area_um2 of the run in section 3). Its width is set by the
squarers' row.

The script holds two tables. The device table repeats the schematic's 95
devices with their nets and sizes, under the schematic's names without the
leading X. The row table gives each row an order string, in which every letter
is one unit of a device. A device named n times is split into n units: fingers
for MOS, series segments for rppd. MOS units are equal where the fingers
divide; otherwise the units nearest the middle of the run take one finger
more, and the split must read the same from either end (MB2's 106 fingers are
drawn as 26, 27, 27 and 26). A capacitor is always drawn whole. The letter x
is a dummy of one finger of the next unit, with every terminal on the row's
rail, t is a substrate or well tap, and a space leaves a gap. A row marked as
flipped is mirrored top to bottom, so its gates and capacitor bottom plates
face up. Unit positions are computed from the PCells' bounding boxes, so a
change of size needs only a table edit.

The rows are listed below from the bottom of the cell.

+------------+-----------------------------------+-----------------------------------------+
| Row        | Order                             | Devices                                 |
+============+===================================+=========================================+
| coupling   | ``CADBE``, flipped                | CCP, CCN between the three CCR units    |
+------------+-----------------------------------+-----------------------------------------+
| bias       | ``F JJJJJJJJJJ``, ``ABCDEEDCBA``  | RBP, RBN and RBR1 to RBR3 in 8 segments |
|            | four times, ``KKKKLM GHI``        | each; RR2 in 10, RR1 in 4; RB3, RB0;    |
|            |                                   | CB, CR, CH, CL                          |
+------------+-----------------------------------+-----------------------------------------+
| nswitch    | ``t MNO t JKL t ABC t DEF t GHI t | NOR and driver NMOS, NMOS clamps,       |
|            | P t QQQQ t``                      | discharge sinks, MRS, LKB in 4 fingers  |
+------------+-----------------------------------+-----------------------------------------+
| tails      | ``t xABAx t xC t C t C t Cx t xDx | Q1T around Q2T; MB2 in 4 units; MB4;    |
|            | t EEEE t``                        | Q1D in 4 fingers                        |
+------------+-----------------------------------+-----------------------------------------+
| squarers   | ``t xEF t FE t EF t ACBD t KMGI   | SQ2 ballast outside, SQ2 base pairs,    |
|            | OQPR t RPQO JHNL t DBCA t FE t EF | SQ2 slices, SQ1 in the middle           |
|            | t FEx t``                         |                                         |
+------------+-----------------------------------+-----------------------------------------+
| ncascode   | ``t xABBA t ABBAx t``, flipped    | Q1CN, Q1CP                              |
+------------+-----------------------------------+-----------------------------------------+
| integrator | ``A CDDC B``                      | CIP, CIN around RHP, RHN in 2 segments  |
|            |                                   | each                                    |
+------------+-----------------------------------+-----------------------------------------+
| cmfb       | ``t xABBAx t xCx t``              | MC1, MC2; MCT                           |
+------------+-----------------------------------+-----------------------------------------+
| pcascode   | ``t xAB t BA t AB t BAx t CCCC    | LKP, LKN; LKD in 4 fingers              |
|            | t``                               |                                         |
+------------+-----------------------------------+-----------------------------------------+
| load       | ``t xACBDDBCAx t xEFFEx t G t``,  | LFP, LFN and LCP, LCN as one quad; MC3, |
|            | flipped                           | MC4; MCU                                |
+------------+-----------------------------------+-----------------------------------------+
| pswitch    | ``t MNO t JKL t GHI t DEF t CBA t | NOR and driver PMOS, PMOS clamps,       |
|            | QP t RRRR t``                     | discharge sources, MB3, MB1, Q1B in 4   |
|            |                                   | fingers                                 |
+------------+-----------------------------------+-----------------------------------------+

SQ1 and SQ2 share one row with a common centroid. Every split device of SQ1
(two units of four fingers), SQ2's base (two units of four fingers) and SQ2's
ballast (six units of fourteen fingers, interleaved EF FE EF on each side) is
mirrored onto itself about the row's centre. The slices have one finger each,
so each signal device faces its partner (S0P against S0N, S1P against S1N) and
each reference device faces the other reference. The cascode pairs are
interleaved ABBA, and the load quad is ordered so that the load pair and the
CMFB-controlled pair each sit mirrored about the same centre. CCP and CCN
stand on either side of CCR2, with CCR1 and CCR3 at the row's ends. The five
coupling resistors are interleaved in blocks of ABCDEEDCBA, so each one has
two segments in every block, and RHP and RHN form one ABBA block between the
integrating capacitors. The three PMOS rows share one NWell. In both switch
rows the clamp logic and the clamp switches stand at one end, the discharge
devices follow, and the bias devices gated by VBN or VBP stand at the other
end behind a tie (section 4.8).

2. Routing
==========

Every row has one routing channel below it and one above it. Each MOS unit
gets a poly bar under its fingers with one gate contact, and a Metal1 pad at
the end of every source and drain stripe. Gates are routed away from the
stripes' ends, each pin by a straight Metal2 stub to a Metal3 lane of its net
in that channel. rppd segments take their bottom end down and their top end
up. Capacitor plates are brought out on Metal5 (bottom plate) and through a
TopMetal1 tab and TopVia1 onto a Metal5 island (top plate), then by Metal4
stubs. Lanes are packed by the left-edge rule.

A net met in more than one channel, and every port, gets one vertical Metal4
spine that joins its lanes. The spine is placed on the free column nearest
the mean x of the net's pins. Spines whose channel ranges overlap keep one
empty column (0.94 um of space) between them. Inner nodes of a segmented
resistor alternate between the top and bottom ends, so each stays in one
channel and needs no spine. Every port is labelled on Metal3 at its spine,
with the schematic's name.

The matched pairs DP and DN, GP and GN, and VYP and VYN are routed
symmetrically. Their spines stand on columns mirrored about the cell's centre,
and every other spine keeps six columns (3.6 um) from them. In each channel
the pair takes the two lanes nearest the row, side by side and in alternating
order from channel to channel, with one empty lane beyond them.

The logic nets (CL, CLB, RST, OUT, NRM and EN) swing the full supply, so they
are kept off the bias and signal nets. In every channel they take lanes of
their own, beyond the analog lanes and one empty lane. Their spines keep ten
columns (6 um) from any analog spine and 24 columns (14.4 um) from a matched
spine. Between the logic nets themselves the usual single empty column is
kept.

3. Sign-off
===========

The configuration signoff/detector_core.toml judges DRC with the kit's KLayout
deck, LVS by Magic and netgen, and the row core_cmfb_stability on the
extracted core. Its bench, core_stability, runs the double-injection
measurement of the macro's stability bench at the cut VCMG gates. The
extracted core is placed among the schematics of the macro's other blocks, so
it is loaded by the amplifier's input and biased by the bias block and the
input pair. The schematic carries no estimated wire loads, because the drawn
core takes its wiring from extraction.

The kit's deck judges the latch-up rules LU.a and LU.b on whole active areas:
an area passes when any part of it comes within 20 um of a tie. ``make
latchup`` (layout/latchup.py, run by ``make test``) judges every portion of
each area instead, with the ties grown in the deck's octagonal steps, and
fails on any portion left beyond 20 um (section 4.7).

The results of ``signoff run signoff/detector_core.toml`` are given in the
table below, from the run of the present drawing, with the switch rows of
section 4.8. Its CMFB bench took 102 s.

+---------------------+--------------------------------------------------------+
| Check               | Result                                                 |
+=====================+========================================================+
| drc                 | no violation                                           |
+---------------------+--------------------------------------------------------+
| lvs                 | 95 devices and 23 ports match                          |
+---------------------+--------------------------------------------------------+
| pex                 | 1,961 fF of wiring                                     |
+---------------------+--------------------------------------------------------+
| core_cmfb_stability | 63.64 deg at tt, 67.91 deg at ss_cold, 64.58 deg at    |
|                     | ff_hot (extracted)                                     |
+---------------------+--------------------------------------------------------+
| cap_top_via_missing | caught by lvs                                          |
+---------------------+--------------------------------------------------------+
| make latchup        | no portion of active area beyond 20 um of its tie      |
|                     | (LU.a, LU.b)                                           |
+---------------------+--------------------------------------------------------+

The same bench on the schematic of the earlier sizes gave 73.31, 72.48 and
86.05 deg. Before the cascode biases were made four times stronger (design
note 1.30) the extracted core of an earlier drawing gave 72.76, 76.27 and
73.68 deg. The cascoded load leaves the CMFB loop with margin above the
architecture's budget of 60 deg at every corner.

Extracted wiring on the matched nets of the same run's netlist
(build/signoff/detector_core/netlists/detector_core.spice, each net's
capacitors summed) is listed below. It is wiring alone, without the devices'
own capacitance. Each difference within a pair is under 0.3% of the
capacitor on its node (0.92 pF at DP and DN, 1.5 pF at GP and GN).

+------------+-----------+-----------+----------------------+
| Pair       | Positive  | Negative  | Between the pair     |
+============+===========+===========+======================+
| DP, DN     | 77.9 fF   | 75.4 fF   | 9.5 fF               |
+------------+-----------+-----------+----------------------+
| GP, GN     | 74.2 fF   | 77.3 fF   | 12.6 fF              |
+------------+-----------+-----------+----------------------+
| VYP, VYN   | 10.8 fF   | 10.9 fF   | 0 fF                 |
+------------+-----------+-----------+----------------------+
| XP, XN     | 184.7 fF  | 181.0 fF  | 27.1 fF              |
+------------+-----------+-----------+----------------------+

XP and XN, the sources of SQ1's cascodes, are low-impedance nodes without a
capacitor. On an earlier drawing, the extracted run with the couplings
between XP, XN and the tail nodes S1, S2 removed gave the same waveforms as
the full extraction; that run was not repeated on the present drawing.

The zero-input run of the macro (no burst, no noise, RST high from 1 ns to
11 ns, judged over 45 ns at tt) must leave OUT low on the extracted core as on the
schematic. Its results are given in the table below, with DP - DN at 3 ns
(2 ns after RST rises) and the largest magnitude of U after release. They
come from scratch runs of the present drawing's extracted core (Magic's
netlist with its finger groups merged, as in section 4 of the datasheet) and
of the core's schematic, each with the schematics of the other blocks.

+-----------+------+----------------+-----------------+------+
| Core      | Code | DP - DN at     | Largest U after | OUT  |
|           |      | 3 ns           | release         |      |
+===========+======+================+=================+======+
| extracted | 8    | -1.0 mV        | 3.0 mV          | low  |
+-----------+------+----------------+-----------------+------+
| extracted | 15   | -1.2 mV        | 4.2 mV          | low  |
+-----------+------+----------------+-----------------+------+
| schematic | 8    | -0.5 mV        | 9.0 mV          | low  |
+-----------+------+----------------+-----------------+------+
| schematic | 15   | -0.7 mV        | 14.8 mV         | low  |
+-----------+------+----------------+-----------------+------+

4. Failure notes
================

4.1 Floating capacitor top plates
---------------------------------
LVS first found the top plates of CB, CR, CH and CL on nets of their own. The
TopMetal1 tab was drawn from the plate's edge less 0.07 um, which is where the
14 um PCell puts its TopMetal1, but the PCell's inset grows for smaller
capacitors (0.22 um at 8 um, 0.48 um at 6 um). The tab now starts 1 um inside
the TopMetal1 that the PCell itself draws.

4.2 Metal4 area on short spines
-------------------------------
Spines of ports met in one channel only were 0.29 um long and broke M4.d
(0.144 um²). Spines and lanes are now at least 0.6 um long.

4.3 CMFB margin lost to spines at the cell's edge
-------------------------------------------------
In the earlier core, with every spine in a block at the right edge, each lane
ran to the edge. VCMG carried 52 fF, DP and DN about 112 fF each with 51 fF
between them, and the extracted core lost 6.6 deg of CMFB margin at tt. The
spines now stand at the mean x of their pins, the CMFB devices sit in rows
next to the load, and the lane pitch is 0.8 um. Overlapping spines keep an
empty column between them, because side by side over the cell's height they
coupled 21 fF.

4.4 Latch-up tap spacing in long rows
-------------------------------------
The first drawing of this core failed LU.a twice and LU.b 16 times, because
the PMOS cascode row ran about 55 um and the squarer row's middle about
80 um between taps, against 20 um from any diffusion to its tie. Taps are
written into the order strings at positions mirrored about each row's centre,
so the common centroid is kept. Their spacing is set by section 4.7.

4.5 Lone neighbours of matched spines
-------------------------------------
With one empty column around every spine, the long spines of CL and VCAS ran
beside GN, and those of CLB and VHI beside DN, while the mirrored columns of GP
and DP had short spines as neighbours. Extraction gave DP 60.3 fF against DN
69.9 fF, and GP 69.0 fF against GN 75.5 fF. Other spines now keep six columns
from a matched spine, and the pairs take the lanes nearest the row, which
brought the pairs to the figures of section 3.

4.6 Clamp drive coupled onto VBN
--------------------------------
With the extracted core the macro regenerated with no input at all. At code
15, DP - DN rose 30 mV within 2 ns of RST's rising edge, and OUT rose 17 ns
after release. The spine of CLB stood two columns from that of VBN for 120 um,
and their lanes were neighbours for 40 um in the channel below the NMOS switch
row, which gave 9.6 fF between them. Each edge of CLB moved VBN by 9 mV, every
tail in the core followed, and GP and GN left VB2 by up to 9 mV under the
clamp against 4 mV at GR. Removing that one capacitor from the extracted
netlist made the run as quiet as the schematic's, and 9.6 fF added between VBN
and CLB in the schematic made the schematic fire as well. With 3 fF the
schematic still kicked DP - DN by 11 mV. The logic nets now take lanes of their
own and keep their spines away from the analog ones (section 2). Extraction
of the present drawing gives the figures of section 4.8.

4.7 Latch-up ties judged by whole areas
---------------------------------------
The drawing of section 4.4 passed the kit's deck but broke LU.b as the SG13G2
layout rules word it (section 7.2 Latch-up, any portion of N+Activ within
20 um of a pSD-PWell tie). Seven portions lay farther: 61 um of the middle of
MB2's 106 fingers in the tails row, the middle of each of the four units of
SQ2's ballast (42 fingers each) in the squarers' row, and the two middle
units of the NMOS cascodes. Each of those active areas also had a part within
20 um of a tie, and the deck drops every area that a grown tie touches. MB2
is now drawn as four units (26, 27, 27 and 26 fingers) with a tie between
each, the ballast as six units of 14 fingers a side with a tie after every
second unit, and the cascode row has a tie at its centre. Every row keeps its
mirror symmetry. ``make latchup`` judges each portion, finds none beyond
20 um, and finds all seven on the earlier drawing. The squarers' row, the
widest, took the cell from 263.7 um to 289.5 um.

4.8 Clamp edges coupled onto VBN through the switch rows
--------------------------------------------------------
After the ties of section 4.7 the trim at ss_cold returned code 3 on one of
the trim records, where the 40 mV burst took 33.6 ns (design note 1.32). With
no input at code 4, the extracted core's DP - DN rose 1.7 mV within 3 ns of
reset release and U reached 9.6 mV, where the schematic's DP - DN did not
rise and U reached 2.9 mV. Removing the capacitors between the logic nets and VBN from the
extracted netlist removed the rise, and removing those onto VBP, VCMG, VB2,
VHI, VLO, GP, GN or GR left it. The NMOS switch row had the clamp driver NI1
beside MRS and LKB, whose gate is VBN, and each clamp switch beside a
discharge limiter on VBN, which gave 0.52 fF from CL and 0.17 fF from CLB
onto VBN. The PMOS switch row had the same arrangement on VBP (0.64 fF from
CLB). In both rows the NOR, the clamp driver and the three clamp switches now
stand together at one end, the discharge devices follow, and the bias
devices stand at the far end behind a tie. Extraction of the present drawing
gives 0.07 fF from CL, 0.04 fF from CLB and 0.03 fF from RST onto VBN, and
0.09 fF from CL and CLB each onto VBP. EN couples 0.31 fF onto VBN and
1.6 fF onto VHI, and it moves only at enable. With no input at code 4 at
ss_cold, DP - DN now rises 0.4 mV after release and U peaks at 2.8 mV
(scratch runs of the extracted core at ss_cold).
