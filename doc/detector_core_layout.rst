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
cell measures 73.2 um by 172.1 um (12,440 um², the figure
detector_core.area_um2).

The script holds two tables. The device table repeats the schematic's
devices with their nets and sizes. The row table gives each row an order
string, in which every letter is one unit of a device. A device named n times
is split into n equal units: fingers for MOS, series segments for rppd. A
capacitor is always drawn whole. The letter x is a dummy of one finger of the
next unit, with every terminal on the row's rail, t is a substrate or well
tap, and a space leaves a gap. Unit positions are computed from the PCells'
bounding boxes, so a new netlist needs only new tables.

The rows are listed below from the bottom of the cell.

+----------+-----------------------------------+-----------------------------------------+
| Row      | Order                             | Devices                                 |
+==========+===================================+=========================================+
| caps     | ``AB CD EF``                      | CC1, CC2 side by side; CB, CR, CH, CL   |
+----------+-----------------------------------+-----------------------------------------+
| divider  | ``AAAA BBBBBBBBB``                | RR1 in 4 segments, RR2 in 9             |
+----------+-----------------------------------+-----------------------------------------+
| nswitch  | ``t AB t CD t EF t GHIJ t``       | MB2, MB4, discharge NMOS, reset NMOS    |
+----------+-----------------------------------+-----------------------------------------+
| coupling | ``ABBAABBAABBA CDDC EF``          | RB1/RB2 in 6 segments each, RH1/RH2 in  |
|          |                                   | 2 each, RB3, RB0                        |
+----------+-----------------------------------+-----------------------------------------+
| squarers | ``t xEFGH ABCD IKLJ MOPN DCBA     | SQ2 base pairs outside, SQ1 inside, SQ2 |
|          | HGFEx t``                         | slices in the middle                    |
+----------+-----------------------------------+-----------------------------------------+
| tails    | ``t xABCBAx t xDEx t FGH t``      | MT1, MT2, MCT; CMFB pair MC1, MC2;      |
|          |                                   | MK3, MK6, MRS                           |
+----------+-----------------------------------+-----------------------------------------+
| load     | ``t xACBDDBCAx t xEFx t``         | load pair MP1, MP2 and CMFB loads MP3,  |
|          |                                   | MP4 as one quad; MC3, MC4               |
+----------+-----------------------------------+-----------------------------------------+
| pswitch  | ``t AB t CD t EF t GH t IJKL t``  | MB1, MB3, discharge PMOS, reset PMOS    |
+----------+-----------------------------------+-----------------------------------------+

SQ1 and SQ2 share one row with a common centroid: SQ1's four devices are split
in two units each and mirrored about the row's centre, and SQ2's base pairs
are mirrored around them. The load quad is ordered so that the load pair and
the CMFB loads each sit mirrored about the same centre. RB1 and RB2 alternate
in ABBA blocks, and RH1 and RH2 form one ABBA block. The two PMOS rows share
one NWell.

2. Routing
==========

Every row has one routing channel below it and one above it. Each MOS unit
gets a poly bar under its fingers with one gate contact, and a Metal1 pad at
the top of every source and drain stripe. Gates are routed down and sources
and drains up, each pin by a straight Metal2 stub to a Metal3 lane of its net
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

3. Sign-off
===========

The configuration signoff/detector_core.toml judges DRC with the kit's KLayout
deck, LVS by Magic and netgen, and the row core_cmfb_stability on the
extracted core. Its bench, core_stability, runs the double-injection
measurement of the macro's stability bench at the cut VCMG gates. The
extracted core is placed among the schematics of the macro's other blocks, so
it is loaded by the amplifier's input and biased by the bias block and the
input pair.

The results of ``signoff run signoff/detector_core.toml`` are given in the
table below.

+---------------------+--------------------------------------------------------+
| Check               | Result                                                 |
+=====================+========================================================+
| drc                 | no violation                                           |
+---------------------+--------------------------------------------------------+
| lvs                 | fails only because the schematic still holds its five  |
|                     | estimated wire loads (XCW1 to XCW5); the layout        |
|                     | matches the schematic without them                     |
+---------------------+--------------------------------------------------------+
| pex                 | 506 fF of wiring                                       |
+---------------------+--------------------------------------------------------+
| core_cmfb_stability | 48.57 deg at tt, 45.48 deg at ss_cold, 63.44 deg at    |
|                     | ff_hot (extracted)                                     |
+---------------------+--------------------------------------------------------+
| cap_top_via_missing | caught by lvs once the wire loads are dropped          |
+---------------------+--------------------------------------------------------+

The same bench on the schematic gives 50.82, 47.73 and 65.29 deg. The drawn
wiring adds 14 fF at VCMG, 7 fF at DM and 6 fF at NA, and costs about 2 deg at
every corner. The margin is set by the circuit, since the schematic's own
margin at ss_cold is 47.7 deg against the architecture's budget of 60 deg.

Extracted wiring on the matched nets is listed below.

+------------+-----------+-----------+----------------------+
| Pair       | Positive  | Negative  | Between the pair     |
+============+===========+===========+======================+
| DP, DN     | 50.8 fF   | 51.0 fF   | 16.4 fF              |
+------------+-----------+-----------+----------------------+
| GP, GN     | 58.9 fF   | 54.6 fF   | 9.3 fF               |
+------------+-----------+-----------+----------------------+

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
With every spine in a block at the right edge, each lane ran to the edge.
VCMG carried 52 fF, DP and DN about 112 fF each with 51 fF between them, and
the extracted core gave 44.2 deg at tt against 50.8 deg on the schematic. The
spines now stand at the mean x of their pins, the rows were reordered so that
the CMFB devices and their resistor halves sit in adjacent rows, and the lane
pitch was raised to 0.8 um. Side by side over the cell's height, neighbouring
spines still coupled 21 fF between GN and VDD and between GN and VLO, so
overlapping spines keep an empty column between them.
