# ----------------------------------------------------------------------------
# detector_core.py  common-centroid drawing of the detector core
# ----------------------------------------------------------------------------
import os

import pya

CELL = "detector_core"
OUTPUT = os.environ.get("DETECTOR_CORE_GDS", "build/layout/detector_core.gds")
PICTURE = os.environ.get("DETECTOR_CORE_PNG", "")
TECHNOLOGY = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech")

PORTS = ("VXP VXN VXC VYP VYN VYC OUT RST EN DP DN GP GN GR VB2 "
         "S0P S0N S1P S1N VBN VBP VDD VSS").split()

# spines of these pairs stand on mirrored columns
MIRRORED = [("DP", "DN"), ("GP", "GN"), ("VYP", "VYN")]

# Logic nets swing the full supply. They keep their own lanes and stand
# well away from every analog spine, because 10 fF from CLB onto VBN was enough
# to fire the loop with no input.
DIGITAL = {"CL", "CLB", "RST", "OUT", "NRM", "EN"}

# ----------------------------------------------------------------------------
# Devices, as in the core's schematic
# ----------------------------------------------------------------------------
# Names drop the schematic's X. MOS: drain gate source bulk; rppd: two ends;
# cmim: top plate, bottom plate.
DEVICES = """
Q1P    nmos  XN    VXP   S1    VSS   56u    0.13u  8
Q1N    nmos  XN    VXN   S1    VSS   56u    0.13u  8
Q1R1   nmos  XP    VXC   S1    VSS   56u    0.13u  8
Q1R2   nmos  XP    VXC   S1    VSS   56u    0.13u  8
Q1T    nmos  S1    VBN   VSS   VSS   32u    0.5u   16
Q1CN   nmos  DN    VCAS  XN    VSS   144u   0.4u   24
Q1CP   nmos  DP    VCAS  XP    VSS   144u   0.4u   24
Q1D    nmos  VCAS  VCAS  S1    VSS   5u     2u     4
Q1B    pmos  VCAS  VBP   VDD   VDD   4u     0.5u   4

Q2P    nmos  XN    GP    S2    VSS   48u    0.5u   8
Q2N    nmos  XN    GN    S2    VSS   48u    0.5u   8
Q2R1   nmos  XP    GR    S2    VSS   48u    0.5u   8
Q2R2   nmos  XP    GR    S2    VSS   48u    0.5u   8
Q2AP   nmos  XN    S0P   S2    VSS   5.76u  0.5u   1
Q2AN   nmos  XN    S0N   S2    VSS   5.76u  0.5u   1
Q2AR1  nmos  XP    GR    S2    VSS   5.76u  0.5u   1
Q2AR2  nmos  XP    GR    S2    VSS   5.76u  0.5u   1
Q2BP   nmos  XN    S1P   S2    VSS   12.48u 0.5u   2
Q2BN   nmos  XN    S1N   S2    VSS   12.48u 0.5u   2
Q2BR1  nmos  XP    GR    S2    VSS   12.48u 0.5u   2
Q2BR2  nmos  XP    GR    S2    VSS   12.48u 0.5u   2
Q2WP   nmos  XP    VB2   S2    VSS   504u   0.5u   84
Q2WN   nmos  XN    VB2   S2    VSS   504u   0.5u   84
Q2T    nmos  S2    VBN   VSS   VSS   8u     0.5u   8

LFP    pmos  PCP   VBP   VDD   VDD   32u    0.5u   8
LFN    pmos  PCN   VBP   VDD   VDD   32u    0.5u   8
LCP    pmos  PCP   VCMG  VDD   VDD   24u    0.5u   6
LCN    pmos  PCN   VCMG  VDD   VDD   24u    0.5u   6
LKP    pmos  DP    VPC   PCP   VDD   192u   0.4u   48
LKN    pmos  DN    VPC   PCN   VDD   192u   0.4u   48
LKD    pmos  VPC   VPC   VDD   VDD   4u     0.5u   4
LKB    nmos  VPC   VBN   VSS   VSS   4u     0.5u   4
RHP    rppd  DP    DM                1u     18u
RHN    rppd  DN    DM                1u     18u
CIP    cmim  DP    VSS               24.9u  24.9u
CIN    cmim  DN    VSS               24.9u  24.9u

MC1    nmos  NA    DM    SC    VSS   8u     0.5u   2
MC2    nmos  VCMG  VREF  SC    VSS   8u     0.5u   2
MC3    pmos  VCMG  VCMG  VDD   VDD   8u     0.5u   2
MC4    pmos  NA    NA    VDD   VDD   8u     0.5u   2
MCT    nmos  SC    VBN   VSS   VSS   4u     0.5u   2
MCU    pmos  VCMG  EN    VDD   VDD   0.5u   0.13u  1
RR1    rppd  VDD   VREF              0.5u   88.8u
RR2    rppd  VREF  RB                0.5u   151.2u
MRS    nmos  RB    EN    VSS   VSS   1u     0.13u  1
CR     cmim  VREF  VSS               8u     8u

MB1    pmos  VHI   VBP   VDD   VDD   8u     0.5u   4
RB3    rppd  VHI   VB2               0.5u   9.5u
MB2    nmos  VB2   VB2   RB2   VSS   636u   0.5u   106
RB0    rppd  RB2   VSS               0.5u   14u
CB     cmim  VB2   VSS               12u    12u
MB3    pmos  VLO   VBP   VDD   VDD   2u     0.5u   1
MB4    nmos  VLO   VLO   VSS   VSS   159u   0.5u   27
CH     cmim  VHI   VSS               6u     6u
CL     cmim  VLO   VSS               6u     6u

CCP    cmim  VYP   GP                31.6u  31.6u
CCN    cmim  VYN   GN                31.6u  31.6u
RBP    rppd  GP    VB2               0.5u   128u
RBN    rppd  GN    VB2               0.5u   128u
CCR1   cmim  VYC   GR                31.6u  31.6u
CCR2   cmim  VYC   GR                31.6u  31.6u
CCR3   cmim  VYC   GR                31.6u  31.6u
RBR1   rppd  GR    VB2               0.5u   128u
RBR2   rppd  GR    VB2               0.5u   128u
RBR3   rppd  GR    VB2               0.5u   128u

KP1    nmos  GP    GP    KSP   VSS   2u     0.5u   1
KP2    nmos  VDD   VHI   KSP   VSS   2u     0.5u   1
KP3    nmos  KSP   VBN   VSS   VSS   1u     1u     1
KN1    nmos  GN    GN    KSN   VSS   2u     0.5u   1
KN2    nmos  VDD   VHI   KSN   VSS   2u     0.5u   1
KN3    nmos  KSN   VBN   VSS   VSS   1u     1u     1
KR1    nmos  GR    GR    KSR   VSS   2u     0.5u   1
KR2    nmos  VDD   VHI   KSR   VSS   2u     0.5u   1
KR3    nmos  KSR   VBN   VSS   VSS   1u     1u     1
JP1    pmos  GP    GP    JSP   VDD   4u     0.5u   1
JP2    pmos  VSS   VLO   JSP   VDD   4u     0.5u   1
JP3    pmos  JSP   VBP   VDD   VDD   2u     1u     1
JN1    pmos  GN    GN    JSN   VDD   4u     0.5u   1
JN2    pmos  VSS   VLO   JSN   VDD   4u     0.5u   1
JN3    pmos  JSN   VBP   VDD   VDD   2u     1u     1
JR1    pmos  GR    GR    JSR   VDD   4u     0.5u   1
JR2    pmos  VSS   VLO   JSR   VDD   4u     0.5u   1
JR3    pmos  JSR   VBP   VDD   VDD   2u     1u     1

NR1    nmos  CLB   RST   VSS   VSS   0.5u   0.13u  1
NR2    nmos  CLB   OUT   VSS   VSS   0.5u   0.13u  1
NR3    pmos  NRM   RST   VDD   VDD   2u     0.13u  1
NR4    pmos  CLB   OUT   NRM   VDD   2u     0.13u  1
NI1    nmos  CL    CLB   VSS   VSS   1u     0.13u  1
NI2    pmos  CL    CLB   VDD   VDD   2u     0.13u  1
SPN    nmos  GP    CL    VB2   VSS   4u     0.13u  1
SPP    pmos  GP    CLB   VB2   VDD   8u     0.13u  2
SNN    nmos  GN    CL    VB2   VSS   4u     0.13u  1
SNP    pmos  GN    CLB   VB2   VDD   8u     0.13u  2
SRN    nmos  GR    CL    VB2   VSS   4u     0.13u  1
SRP    pmos  GR    CLB   VB2   VDD   8u     0.13u  2"""

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------
# Each letter is one unit of its device, and a device drawn n times is split
# into n units (fingers for MOS, see split_fingers; series segments for
# rppd). x is a dummy of one finger of the next unit, t a substrate or well
# tap, and a space leaves a gap. A flipped row is mirrored top to bottom, so
# its gates and plate bottoms face up. Taps stand close enough, in a row or
# in the rows beside it, that every portion of active area lies within 20 um
# of one (LU.a, LU.b; make latchup checks it): hence MB2 in four units and
# SQ2's ballast in six a side.
ROWS = [
    ("coupling", True,  "CADBE",
     dict(A="CCP", B="CCN", C="CCR1", D="CCR2", E="CCR3")),
    ("bias",     False, "F JJJJJJJJJJ ABCDEEDCBAABCDEEDCBAABCDEEDCBAABCDEEDCBA KKKKLM GHI",
     dict(A="RBP", B="RBN", C="RBR1", D="RBR2", E="RBR3", F="CB", G="CR", H="CH", I="CL",
          J="RR2", K="RR1", L="RB3", M="RB0")),
    ("nswitch",  False, "t MNO t JKL t ABC t DEF t GHI t P t QQQQ t",
     dict(A="KP1", B="KP2", C="KP3", D="KR1", E="KR2", F="KR3", G="KN1", H="KN2", I="KN3",
          J="SPN", K="SRN", L="SNN", M="NR1", N="NR2", O="NI1", P="MRS", Q="LKB")),
    ("tails",    False, "t xABAx t xC t C t C t Cx t xDx t EEEE t",
     dict(A="Q1T", B="Q2T", C="MB2", D="MB4", E="Q1D")),
    ("squarers", False, "t xEF t FE t EF t ACBD t KMGI OQPR t RPQO JHNL t DBCA t FE t EF t FEx t",
     dict(A="Q2P", B="Q2N", C="Q2R1", D="Q2R2", E="Q2WP", F="Q2WN",
          G="Q2AP", H="Q2AN", I="Q2AR1", J="Q2AR2", K="Q2BP", L="Q2BN", M="Q2BR1", N="Q2BR2",
          O="Q1P", P="Q1N", Q="Q1R1", R="Q1R2")),
    ("ncascode", True,  "t xABBA t ABBAx t",
     dict(A="Q1CN", B="Q1CP")),
    ("integrator", False, "A CDDC B",
     dict(A="CIP", B="CIN", C="RHP", D="RHN")),
    ("cmfb",     False, "t xABBAx t xCx t",
     dict(A="MC1", B="MC2", C="MCT")),
    ("pcascode", False, "t xAB t BA t AB t BAx t CCCC t",
     dict(A="LKP", B="LKN", C="LKD")),
    ("load",     True,  "t xACBDDBCAx t xEFFEx t G t",
     dict(A="LFP", B="LFN", C="LCP", D="LCN", E="MC3", F="MC4", G="MCU")),
    ("pswitch",  False, "t MNO t JKL t GHI t DEF t CBA t QP t RRRR t",
     dict(A="JP1", B="JP2", C="JP3", D="JR1", E="JR2", F="JR3", G="JN1", H="JN2", I="JN3",
          J="SPP", K="SRP", L="SNP", M="NR3", N="NR4", O="NI2", P="MB1", Q="MB3", R="Q1B")),
]

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------
UNIT_GAP      = 0.60
GROUP_GAP     = 1.50
TAP_SIZE      = 1.00
WIRE          = 0.26
VIA           = 0.19
VIA_END       = 0.145
MIN_LENGTH    = 0.60
LANE_PITCH    = 0.80
CHANNEL_EDGE  = 0.60
SPINE_PITCH   = 0.60
SPINE_CLEAR   = 1
PAIR_CLEAR    = 6
DIGITAL_CLEAR = 10
MATCH_CLEAR   = 24
ROW_SPACE     = 1.20
CAP_TAB       = 2.00
TOP_VIA       = 0.42

LAYERS = dict(
    Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), Metal1=(8, 0), Via1=(19, 0), Metal2=(10, 0),
    Via2=(29, 0), Metal3=(30, 0), Via3=(49, 0), Metal4=(50, 0), Via4=(66, 0), Metal5=(67, 0),
    TopVia1=(125, 0), TopMetal1=(126, 0), NWell=(31, 0), Metal3Pin=(30, 2), Metal3Text=(30, 25),
)


# ----------------------------------------------------------------------------
# Table parsing
# ----------------------------------------------------------------------------
def microns(text):
    return float(text.rstrip("u"))


def read_devices(text):
    devices = {}
    for line in text.strip().splitlines():
        words = line.split()
        if not words:
            continue
        name, kind = words[0], words[1]
        if kind in ("nmos", "pmos"):
            nets, (w, l, ng) = words[2:6], words[6:9]
            devices[name] = dict(kind=kind, nets=nets, w=microns(w), l=microns(l), ng=int(ng))
        else:
            nets, (w, l) = words[2:4], words[4:6]
            devices[name] = dict(kind=kind, nets=nets, w=microns(w), l=microns(l))
    return devices


def split_fingers(name, fingers, units):
    """Fingers of each unit, in the order the units are drawn.

    Units are equal where the fingers divide; otherwise the units nearest the
    middle of the run take one finger more, and the split must read the same
    from either end so that the run keeps its centroid.
    """
    base, extra = divmod(fingers, units)
    middle = sorted(range(units), key=lambda k: (abs(k - (units - 1) / 2), k))[:extra]
    split = [base + (k in middle) for k in range(units)]
    if split != split[::-1]:
        raise ValueError(f"{name}: {fingers} fingers do not split evenly into {units} units")
    return split


def count_units(rows):
    counts = {}
    for _, _, order, letters in rows:
        for letter in order:
            if letter in letters:
                name = letters[letter]
                counts[name] = counts.get(name, 0) + 1
    return counts


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(pya.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(pya.DText(name, pya.DTrans(x, y)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"no PCell {name} in SG13_dev")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, mirrored=False):
        rotation = pya.DTrans.M0 if mirrored else pya.DTrans.R0
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, x, y)))

    def shapes_of(self, cell, layer):
        boxes = set()
        found = cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))
        while not found.at_end():
            box = found.shape().dbox.transformed(found.dtrans())
            boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            found.next()
        return sorted(boxes)


def size_text(value):
    return f"{value:.4g}u"


# ----------------------------------------------------------------------------
# Units: one drawn piece of a device, with the pins it offers
# ----------------------------------------------------------------------------
# A pin is (net, x, y, side, metal): a via landing at (x, y) relative to the
# unit's origin, routed up or down to the channel on that side of the row.
class Unit:
    def __init__(self, cell, pins, extra, left, right, bottom, top, mirrored=False):
        self.cell = cell
        self.pins = pins
        self.extra = extra
        self.left, self.right, self.bottom, self.top = left, right, bottom, top
        self.mirrored = mirrored

    def flipped(self):
        other = {"up": "down", "down": "up"}
        pins = [(net, x, -y, other[side], metal) for net, x, y, side, metal in self.pins]
        extra = [(layer, left, -top, right, -bottom) for layer, left, bottom, right, top in self.extra]
        return Unit(self.cell, pins, extra, self.left, self.right, -self.top, -self.bottom,
                    not self.mirrored)


def mos_unit(canvas, kind, nets, w, l, ng):
    drain, gate, source, _ = nets
    cell = canvas.pcell(kind, {"w": size_text(w), "l": size_text(l), "ng": str(ng)})
    stripes = canvas.shapes_of(cell, "Metal1")
    fingers = canvas.shapes_of(cell, "GatPoly")
    height = w / ng
    pins, extra = [], []

    # source and drain stripes alternate from the left
    for number, (left, _, right, top) in enumerate(stripes):
        x = (left + right) / 2
        extra.append(("Metal1", x - 0.13, top - 0.36, x + 0.13, top))
        pins.append((source if number % 2 == 0 else drain, x, top - 0.18, "up", "Metal1"))

    # poly bar joins the fingers under the device, one contact in its middle
    left = min(f[0] for f in fingers)
    right = max(f[2] for f in fingers)
    x = (left + right) / 2
    bar_left, bar_right = min(left, x - 0.15), max(right, x + 0.15)
    extra.append(("GatPoly", bar_left, -0.56, bar_right, -0.18))
    extra.append(("Cont", x - 0.08, -0.45, x + 0.08, -0.29))
    extra.append(("Metal1", x - 0.18, -0.56, x + 0.18, -0.18))
    pins.append((gate, x, -0.37, "down", "Metal1"))

    box = cell.dbbox()
    return Unit(cell, pins, extra, box.left, box.right, -0.56, max(box.top, height))


def rppd_unit(canvas, nets, w, l):
    bottom_net, top_net = nets
    cell = canvas.pcell("rppd", {"w": size_text(w), "l": size_text(l), "b": "0"})
    ends = canvas.shapes_of(cell, "Metal1")
    pins = []
    for (left, bottom, right, top), net, side in zip(ends, (bottom_net, top_net), ("down", "up")):
        pins.append((net, (left + right) / 2, (bottom + top) / 2, side, "Metal1"))
    box = cell.dbbox()
    return Unit(cell, pins, [], box.left, box.right, box.bottom, box.top)


def tap_unit(canvas, kind, net):
    cell = canvas.pcell(kind, {"w": size_text(TAP_SIZE), "l": size_text(TAP_SIZE)})
    box = cell.dbbox()
    pins = [(net, TAP_SIZE / 2, TAP_SIZE / 2, "up", "Metal1")]
    return Unit(cell, pins, [], box.left, box.right, box.bottom, box.top)


def cmim_unit(canvas, nets, w, l):
    top_net, bottom_net = nets
    cell = canvas.pcell("cmim", {"w": size_text(w), "l": size_text(l)})
    box = cell.dbbox()
    plate = canvas.shapes_of(cell, "TopMetal1")[0]
    x = w / 2
    extra = []

    # bottom plate: Metal5 tab below the plate, down to Metal4
    tab_bottom = box.bottom - 1.0
    extra.append(("Metal5", x - 0.5, tab_bottom, x + 0.5, box.bottom + 0.1))
    pins = [(bottom_net, x, tab_bottom + 0.3, "down", "Metal5")]

    # top plate: TopMetal1 tab above the plate onto a Metal5 island
    island_bottom = box.top + 0.6
    extra.append(("TopMetal1", x - CAP_TAB / 2, plate[3] - 1.0, x + CAP_TAB / 2, island_bottom + 1.3))
    extra.append(("Metal5", x - 0.8, island_bottom, x + 0.8, island_bottom + 1.3))
    extra.append(("TopVia1", x - TOP_VIA / 2, island_bottom + 0.45, x + TOP_VIA / 2, island_bottom + 0.45 + TOP_VIA))
    pins.append((top_net, x, island_bottom + 0.45 + TOP_VIA / 2, "up", "Metal5"))
    return Unit(cell, pins, extra, box.left, box.right, tab_bottom, island_bottom + 1.3)


# ----------------------------------------------------------------------------
# Rows of units
# ----------------------------------------------------------------------------
def row_units(canvas, devices, counts, order, letters, drawn):
    """Units of one row in order: None is a gap, (name, share) an rppd segment.

    drawn counts the MOS units of each device drawn so far, over all rows, so
    each unit takes its own share of an uneven split.
    """
    kinds = {devices[name]["kind"] for name in letters.values()}
    mos = kinds & {"nmos", "pmos"}
    rail = "VDD" if "pmos" in mos else "VSS"
    tap = "ntap1" if "pmos" in mos else "ptap1"
    items = []
    for position, letter in enumerate(order):
        if letter == " ":
            items.append(None)
        elif letter == "t":
            items.append(tap_unit(canvas, tap, rail))
        elif letter == "x":
            neighbours = [c for c in order[position + 1:] + order[:position][::-1] if c in letters]
            device = devices[letters[neighbours[0]]]
            finger = device["w"] / device["ng"]
            items.append(mos_unit(canvas, device["kind"], [rail] * 4, finger, device["l"], 1))
        else:
            name = letters[letter]
            device = devices[name]
            share = counts[name]
            if device["kind"] in ("nmos", "pmos"):
                index = drawn.get(name, 0)
                drawn[name] = index + 1
                fingers = split_fingers(name, device["ng"], share)[index]
                items.append(mos_unit(canvas, device["kind"], device["nets"],
                                      device["w"] / device["ng"] * fingers, device["l"], fingers))
            elif device["kind"] == "rppd":
                items.append((name, share))
            else:
                if share != 1:
                    raise ValueError(f"{name}: a capacitor is drawn whole")
                items.append(cmim_unit(canvas, device["nets"], device["w"], device["l"]))
    return items


def chain_resistors(canvas, devices, items):
    """Split each rppd into series segments whose inner nodes alternate sides.

    Consecutive segments share their top end, then their bottom end, and so
    on, so every inner node stays in one channel.
    """
    seen = {}
    units = []
    for item in items:
        if not isinstance(item, tuple):
            units.append(item)
            continue
        name, share = item
        device = devices[name]
        index = seen.get(name, 0)
        seen[name] = index + 1
        chain = [device["nets"][0]] + [f"{name}_{k}" for k in range(1, share)] + [device["nets"][1]]
        first, second = chain[index], chain[index + 1]
        nets = (first, second) if index % 2 == 0 else (second, first)
        units.append(rppd_unit(canvas, nets, device["w"], device["l"] / share))
    return units


# ----------------------------------------------------------------------------
# Channel routing
# ----------------------------------------------------------------------------
def assign_lanes(spans, seen):
    """Left-edge packing of {net: (left, right)} into lanes, returns {net: lane}.

    Lane 0 is nearest the row. Matched pairs take the first lanes, side by
    side, so both members cross the same lanes on the way to their pins, and
    one empty lane keeps the other nets off the outer member. The order within
    a pair alternates from channel to channel, counted in seen. Digital nets
    are packed last, beyond one more empty lane.
    """
    lanes, ends = {}, []
    for pair in MIRRORED:
        if all(net in spans for net in pair):
            seen[pair] = seen.get(pair, 0) + 1
            for net in (pair[::-1] if seen[pair] % 2 == 0 else pair):
                lanes[net] = len(ends)
                ends.append(float("inf"))
    if ends:
        ends.append(float("inf"))

    # left-edge packing, analog nets first
    def pack(group, first):
        for net, (left, right) in sorted(group.items(), key=lambda item: (item[1][0], item[0])):
            for lane in range(first, len(ends)):
                if left > ends[lane] + LANE_PITCH:
                    ends[lane] = right
                    lanes[net] = lane
                    break
            else:
                lanes[net] = len(ends)
                ends.append(right)

    others = {net: span for net, span in spans.items() if net not in lanes}
    pack({net: span for net, span in others.items() if net not in DIGITAL}, 0)
    digital = {net: span for net, span in others.items() if net in DIGITAL}
    if digital and ends:
        ends.append(float("inf"))
    pack(digital, len(ends))
    return lanes, len(ends)


def place_spines(channels, homes, nets, plates, width):
    """Put each spine on the free column nearest its pins' mean x.

    Spines whose channel ranges meet keep SPINE_CLEAR empty columns between
    them, because side by side over the cell's height they couple tens of fF.
    Spines keep clear of the plates' stubs in the channels they cross. The
    columns are symmetric about the cell's centre, and each pair in MIRRORED
    takes a column and its mirror image together. Other spines keep
    PAIR_CLEAR columns from a matched spine, so that no lone neighbour adds
    to one side of a pair. Digital spines keep DIGITAL_CLEAR columns from
    analog spines and MATCH_CLEAR from matched ones.
    """
    count = int(width / SPINE_PITCH) + 1
    offset = (width - (count - 1) * SPINE_PITCH) / 2
    column_x = [offset + k * SPINE_PITCH for k in range(count)]
    taken = {}
    spine_x = {}

    def span(net):
        return min(homes[net]), max(homes[net])

    def centre(net):
        xs = [x for channel in channels for pin, x, _, _ in channel["pins"] if pin == net]
        return sum(xs) / len(xs)

    partner = {}
    for first, second in MIRRORED:
        if first in nets and second in nets:
            partner[first] = second
    matched = set(partner) | set(partner.values())

    def clear(net, other):
        if (net in DIGITAL) != (other in DIGITAL):
            return MATCH_CLEAR if {net, other} & matched else DIGITAL_CLEAR
        if {net, other} & matched:
            return PAIR_CLEAR
        return SPINE_CLEAR

    def free(net, column):
        low, high = span(net)
        x = column_x[column]
        if any(low <= number <= high and abs(x - plate) < 2 * SPINE_PITCH for number, plate in plates):
            return False
        for k in range(column - MATCH_CLEAR, column + MATCH_CLEAR + 1):
            for other, other_low, other_high in taken.get(k, []):
                if abs(k - column) <= clear(net, other) and low <= other_high and other_low <= high:
                    return False
        return True

    def take(net, column):
        taken.setdefault(column, []).append((net,) + span(net))
        spine_x[net] = column_x[column]

    # pairs first, then the rest, longest spines first
    pairs = [(net, partner[net]) for net in partner]
    rest = [net for net in nets if net not in partner and net not in partner.values()]
    for first, second in sorted(pairs, key=lambda pair: (min(homes[pair[0]]) - max(homes[pair[0]]), pair)):
        target = (centre(first), centre(second))
        columns = sorted(range(count), key=lambda k: abs(column_x[k] - target[0])
                         + abs(column_x[count - 1 - k] - target[1]))
        for column in columns:
            mirror = count - 1 - column
            if column != mirror and free(first, column) and free(second, mirror):
                take(first, column)
                if free(second, mirror):
                    take(second, mirror)
                    break
                taken[column].pop()
                del spine_x[first]
        else:
            raise ValueError(f"no mirrored columns for the spines of {first} and {second}")
    for net in sorted(rest, key=lambda net: (min(homes[net]) - max(homes[net]), net)):
        for column in sorted(range(count), key=lambda k: abs(column_x[k] - centre(net))):
            if free(net, column):
                take(net, column)
                break
        else:
            raise ValueError(f"no free column for the spine of {net}")
    return spine_x


def draw(layout):
    cell = layout.create_cell(CELL)
    canvas = Canvas(layout, cell)
    devices = read_devices(DEVICES)
    counts = count_units(ROWS)
    missing = set(devices) - set(counts)
    if missing:
        raise ValueError(f"devices with no place: {sorted(missing)}")

    # place units along each row; drawn counts each device's units so far
    rows = []
    drawn = {}
    for name, flip, order, letters in ROWS:
        units = chain_resistors(canvas, devices,
                                row_units(canvas, devices, counts, order, letters, drawn))
        if flip:
            units = [unit.flipped() if unit else unit for unit in units]
        placed, x = [], 0.0
        for unit in units:
            if unit is None:
                x += GROUP_GAP
                continue
            placed.append((unit, x - unit.left))
            x += unit.right - unit.left + UNIT_GAP
        rows.append(dict(name=name, placed=placed, width=x - UNIT_GAP,
                         bottom=min(u.bottom for u, _ in placed), top=max(u.top for u, _ in placed)))

    # centre the rows on the widest one
    width = max(row["width"] for row in rows)
    for row in rows:
        shift = (width - row["width"]) / 2
        row["placed"] = [(unit, x + shift) for unit, x in row["placed"]]

    # channels: one below and one above every row
    channels = []
    for number, row in enumerate(rows):
        for side in ("down", "up"):
            pins = []
            for unit, x in row["placed"]:
                for net, px, py, pin_side, metal in unit.pins:
                    if pin_side == side:
                        pins.append((net, x + px, py, metal))
            channels.append(dict(row=number, side=side, pins=pins))

    # nets met in more than one channel, or ports, get a Metal4 spine
    homes = {}
    for number, channel in enumerate(channels):
        for net, *_ in channel["pins"]:
            homes.setdefault(net, []).append(number)
    spine_nets = [net for net, places in homes.items() if len(set(places)) > 1 or net in PORTS]
    plates = [(number, x) for number, channel in enumerate(channels)
              for _, x, _, metal in channel["pins"] if metal == "Metal5"]
    spine_x = place_spines(channels, homes, spine_nets, plates, width)

    seen = {}
    for channel in channels:
        spans = {}
        for net, x, _, _ in channel["pins"]:
            left, right = spans.get(net, (x, x))
            spans[net] = (min(left, x), max(right, x))
        for net, (left, right) in spans.items():
            if net in spine_x:
                left, right = min(left, spine_x[net]), max(right, spine_x[net])
            spans[net] = (left, max(right, left + MIN_LENGTH - 2 * VIA_END))
        channel["spans"] = spans
        channel["lanes"], channel["count"] = assign_lanes(spans, seen)
        channel["height"] = 2 * CHANNEL_EDGE + max(channel["count"] - 1, 0) * LANE_PITCH

    # stack channels and rows from the bottom
    y = 0.0
    for number, row in enumerate(rows):
        below, above = channels[2 * number], channels[2 * number + 1]
        below["base"] = y
        y += below["height"] + ROW_SPACE
        row["y"] = y - row["bottom"]
        y = row["y"] + row["top"] + ROW_SPACE
        above["base"] = y
        y += above["height"] + ROW_SPACE
    height = y

    # devices and their local shapes
    for row in rows:
        for unit, x in row["placed"]:
            canvas.place(unit.cell, x, row["y"], unit.mirrored)
            for layer, left, bottom, right, top in unit.extra:
                canvas.box(layer, x + left, row["y"] + bottom, x + right, row["y"] + top)

    # one well over each run of adjacent PMOS rows
    runs = []
    for number, (_, _, _, letters) in enumerate(ROWS):
        if any(devices[d]["kind"] == "pmos" for d in letters.values()):
            if runs and runs[-1][-1] == number - 1:
                runs[-1].append(number)
            else:
                runs.append([number])
    for run in runs:
        wells = [rows[number] for number in run]
        left = min(x + u.left for row in wells for u, x in row["placed"]) - 0.6
        right = max(x + u.right for row in wells for u, x in row["placed"]) + 0.6
        bottom = min(row["y"] + row["bottom"] for row in wells) - 0.6
        top = max(row["y"] + row["top"] for row in wells) + 0.6
        canvas.box("NWell", left, bottom, right, top)

    # stubs from every pin to its lane, Metal2 for devices and Metal4 for plates
    for channel in channels:
        row = rows[channel["row"]]
        rank = {net: lane if channel["side"] == "up" else channel["count"] - 1 - lane
                for net, lane in channel["lanes"].items()}
        lane_y = {net: channel["base"] + CHANNEL_EDGE + lane * LANE_PITCH for net, lane in rank.items()}
        for net, x, py, metal in channel["pins"]:
            y_pin = row["y"] + py
            if metal == "Metal1":
                stub = "Metal2"
                canvas.square("Via1", x, y_pin, VIA)
                canvas.square("Via2", x, lane_y[net], VIA)
            else:
                stub = "Metal4"
                canvas.square("Via4", x, y_pin, VIA)
                canvas.square("Via3", x, lane_y[net], VIA)
            low, high = sorted((y_pin, lane_y[net]))
            canvas.box(stub, x - WIRE / 2, low - VIA_END, x + WIRE / 2, high + VIA_END)

        # straight lanes on Metal3
        for net, (left, right) in channel["spans"].items():
            y_lane = lane_y[net]
            canvas.box("Metal3", left - VIA_END, y_lane - WIRE / 2, right + VIA_END, y_lane + WIRE / 2)
            if net in spine_x:
                canvas.square("Via3", spine_x[net], y_lane, VIA)
        channel["lane_y"] = lane_y

    # spines join a net's lanes over the channels
    for net, x in spine_x.items():
        ys = [channel["lane_y"][net] for channel in channels if net in channel["lane_y"]]
        low, high = min(ys) - VIA_END, max(max(ys) + VIA_END, min(ys) - VIA_END + MIN_LENGTH)
        canvas.box("Metal4", x - WIRE / 2, low, x + WIRE / 2, high)

    # port labels on the lowest lane of each port, at its spine
    for net in PORTS:
        ys = [channel["lane_y"][net] for channel in channels if net in channel["lane_y"]]
        if not ys:
            raise ValueError(f"port {net} has no wire")
        x = spine_x[net]
        canvas.box("Metal3Pin", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, min(ys) + WIRE / 2)
        canvas.text("Metal3Text", net, x, min(ys))

    return cell, max(width, max(spine_x.values()) + WIRE), height


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell, width, height = draw(layout)
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)
    print(f"{CELL}: {width:.1f} um x {height:.1f} um, written to {OUTPUT}")
    if PICTURE:
        save_picture(OUTPUT, PICTURE)


def save_picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(TECHNOLOGY, "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 420, 900)


main()
