# ----------------------------------------------------------------------------
# detector_core.py  common-centroid drawing of the detector core
# ----------------------------------------------------------------------------
import os

import pya

CELL = "detector_core"
OUTPUT = os.environ.get("DETECTOR_CORE_GDS", "build/layout/detector_core.gds")
PICTURE = os.environ.get("DETECTOR_CORE_PNG", "")
TECHNOLOGY = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech")

PORTS = ("VXP VXN VXC VYP VYN DP DN GP GN VB2 S0P S0N S1P S1N "
         "RST EN VBN VBP VDD VSS").split()

# ----------------------------------------------------------------------------
# Devices, as in the core's schematic
# ----------------------------------------------------------------------------
# MOS: drain gate source bulk; rppd: two ends; cmim: top plate, bottom plate
DEVICES = """
M1    nmos  DN   VXP  S1   VSS   4u    0.3u   2
M2    nmos  DN   VXN  S1   VSS   4u    0.3u   2
M3    nmos  DP   VXC  S1   VSS   4u    0.3u   2
M4    nmos  DP   VXC  S1   VSS   4u    0.3u   2
MT1   nmos  S1   VBN  VSS  VSS   10u   0.5u   10
M5    nmos  DN   GP   S2   VSS   6u    1u     2
M6    nmos  DN   GN   S2   VSS   6u    1u     2
M7    nmos  DP   VB2  S2   VSS   6u    1u     2
M8    nmos  DP   VB2  S2   VSS   6u    1u     2
M9    nmos  DN   S0P  S2   VSS   0.6u  1u     1
M10   nmos  DN   S0N  S2   VSS   0.6u  1u     1
M11   nmos  DP   VB2  S2   VSS   0.6u  1u     1
M12   nmos  DP   VB2  S2   VSS   0.6u  1u     1
M13   nmos  DN   S1P  S2   VSS   1.2u  1u     1
M14   nmos  DN   S1N  S2   VSS   1.2u  1u     1
M15   nmos  DP   VB2  S2   VSS   1.2u  1u     1
M16   nmos  DP   VB2  S2   VSS   1.2u  1u     1
MT2   nmos  S2   VBN  VSS  VSS   6u    0.5u   6
MP1   pmos  DP   VBP  VDD  VDD   8u    0.5u   4
MP2   pmos  DN   VBP  VDD  VDD   8u    0.5u   4
MP3   pmos  DP   VCMG VDD  VDD   12u   0.5u   6
MP4   pmos  DN   VCMG VDD  VDD   12u   0.5u   6
RH1   rppd  DP   DM              0.5u  17.3u
RH2   rppd  DN   DM              0.5u  17.3u
MC1   nmos  NA   DM   SC   VSS   2u    0.5u   1
MC2   nmos  VCMG VREF SC   VSS   2u    0.5u   1
MC3   pmos  VCMG VCMG VDD  VDD   2u    0.5u   1
MC4   pmos  NA   NA   VDD  VDD   2u    0.5u   1
MCT   nmos  SC   VBN  VSS  VSS   2u    0.5u   2
RR1   rppd  VDD  VREF            0.5u  77u
RR2   rppd  VREF RB              0.5u  163u
MRS   nmos  RB   EN   VSS  VSS   1u    0.13u  1
CR    cmim  VREF VSS             8u    8u
MB1   pmos  VHI  VBP  VDD  VDD   8u    0.5u   4
RB3   rppd  VHI  VB2             0.5u  9.5u
MB2   nmos  VB2  VB2  RB2  VSS   20u   1u     4
RB0   rppd  RB2  VSS             0.5u  9.5u
CB    cmim  VB2  VSS             12u   12u
MB3   pmos  VLO  VBP  VDD  VDD   2u    0.5u   1
MB4   nmos  VLO  VLO  VSS  VSS   5u    1u     1
CH    cmim  VHI  VSS             6u    6u
CL    cmim  VLO  VSS             6u    6u
CC1   cmim  VYP  GP              14u   14u
CC2   cmim  VYN  GN              14u   14u
RB1   rppd  GP   VB2             0.5u  117u
RB2   rppd  GN   VB2             0.5u  117u
MK1   nmos  GP   GP   SKP  VSS   2u    0.5u   1
MK2   nmos  VDD  VHI  SKP  VSS   2u    0.5u   1
MK3   nmos  SKP  VBN  VSS  VSS   1u    1u     1
MK4   nmos  GN   GN   SKN  VSS   2u    0.5u   1
MK5   nmos  VDD  VHI  SKN  VSS   2u    0.5u   1
MK6   nmos  SKN  VBN  VSS  VSS   1u    1u     1
MQ1   pmos  GP   GP   SQP  VDD   4u    0.5u   1
MQ2   pmos  VSS  VLO  SQP  VDD   4u    0.5u   1
MQ3   pmos  SQP  VBP  VDD  VDD   2u    1u     1
MQ4   pmos  GN   GN   SQN  VDD   4u    0.5u   1
MQ5   pmos  VSS  VLO  SQN  VDD   4u    0.5u   1
MQ6   pmos  SQN  VBP  VDD  VDD   2u    1u     1
MI1   nmos  RSTB RST  VSS  VSS   0.5u  0.13u  1
MI2   pmos  RSTB RST  VDD  VDD   1u    0.13u  1
MS1   nmos  DP   RST  DN   VSS   2u    0.13u  1
MS2   pmos  DP   RSTB DN   VDD   4u    0.13u  2
MS3   nmos  GP   RST  VB2  VSS   1u    0.13u  1
MS4   pmos  GP   RSTB VB2  VDD   2u    0.13u  1
MS5   nmos  GN   RST  VB2  VSS   1u    0.13u  1
MS6   pmos  GN   RSTB VB2  VDD   2u    0.13u  1
"""

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------
# Each letter is one unit of its device, and a device drawn n times is split
# into n equal units (fingers for MOS, series segments for rppd). x is a
# dummy of one finger of the next unit, t a substrate or well tap, and a
# space leaves a gap.
ROWS = [
    ("caps",     "AB CD EF",                  dict(A="CC1", B="CC2", C="CB", D="CR", E="CH", F="CL")),
    ("divider",  "AAAA BBBBBBBBB",            dict(A="RR1", B="RR2")),
    ("nswitch",  "t AB t CD t EF t GHIJ t",
     dict(A="MB2", B="MB4", C="MK1", D="MK4", E="MK2", F="MK5", G="MS1", H="MS3", I="MS5",
          J="MI1")),
    ("coupling", "ABBAABBAABBA CDDC EF",      dict(A="RB1", B="RB2", C="RH1", D="RH2", E="RB3", F="RB0")),
    ("squarers", "t xEFGH ABCD IKLJ MOPN DCBA HGFEx t",
     dict(A="M1", B="M2", C="M3", D="M4", E="M5", F="M6", G="M7", H="M8",
          I="M9", J="M10", K="M11", L="M12", M="M13", N="M14", O="M15", P="M16")),
    ("tails",    "t xABCBAx t xDEx t FGH t",
     dict(A="MT1", B="MT2", C="MCT", D="MC1", E="MC2", F="MK3", G="MK6", H="MRS")),
    ("load",     "t xACBDDBCAx t xEFx t",
     dict(A="MP1", B="MP2", C="MP3", D="MP4", E="MC3", F="MC4")),
    ("pswitch",  "t AB t CD t EF t GH t IJKL t",
     dict(A="MB1", B="MB3", C="MQ1", D="MQ4", E="MQ2", F="MQ5", G="MQ3", H="MQ6",
          I="MS2", J="MS4", K="MS6", L="MI2")),
]

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------
UNIT_GAP     = 0.60
GROUP_GAP    = 1.50
TAP_SIZE     = 1.00
WIRE         = 0.26
VIA          = 0.19
VIA_END      = 0.145
MIN_LENGTH   = 0.60
LANE_PITCH   = 0.80
CHANNEL_EDGE = 0.60
SPINE_PITCH  = 0.60
SPINE_CLEAR  = 1
ROW_SPACE    = 1.20
CAP_TAB      = 2.00
TOP_VIA      = 0.42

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
        name, kind = words[0], words[1]
        if kind in ("nmos", "pmos"):
            nets, (w, l, ng) = words[2:6], words[6:9]
            devices[name] = dict(kind=kind, nets=nets, w=microns(w), l=microns(l), ng=int(ng))
        else:
            nets, (w, l) = words[2:4], words[4:6]
            devices[name] = dict(kind=kind, nets=nets, w=microns(w), l=microns(l))
    return devices


def count_units(rows):
    counts = {}
    for _, order, letters in rows:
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

    def place(self, cell, x, y):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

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
    def __init__(self, cell, pins, extra, left, right, bottom, top):
        self.cell = cell
        self.pins = pins
        self.extra = extra
        self.left, self.right, self.bottom, self.top = left, right, bottom, top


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
def row_units(canvas, devices, counts, order, letters):
    """Units of one row in order: None is a gap, (name, share) an rppd segment."""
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
                if device["ng"] % share:
                    raise ValueError(f"{name}: {device['ng']} fingers do not split into {share} units")
                items.append(mos_unit(canvas, device["kind"], device["nets"], device["w"] / share,
                                      device["l"], device["ng"] // share))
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
def assign_lanes(spans):
    """Left-edge packing of {net: (left, right)} into lanes, returns {net: lane}."""
    lanes, ends = {}, []
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for lane, end in enumerate(ends):
            if left > end + LANE_PITCH:
                ends[lane] = right
                lanes[net] = lane
                break
        else:
            lanes[net] = len(ends)
            ends.append(right)
    return lanes, len(ends)


def place_spines(channels, homes, nets, plates, width):
    """Put each spine on the free column nearest its pins' mean x.

    Spines whose channel ranges meet keep SPINE_CLEAR empty columns between
    them, because side by side over the cell's height they couple tens of fF.
    Spines keep clear of the plates' stubs in the channels they cross.
    """
    count = int(width / SPINE_PITCH) + 1
    taken = {}
    spine_x = {}
    order = sorted(nets, key=lambda net: (min(homes[net]) - max(homes[net]), net))
    for net in order:
        low, high = min(homes[net]), max(homes[net])
        xs = [x for channel in channels for pin, x, _, _ in channel["pins"] if pin == net]
        centre = sum(xs) / len(xs)
        for column in sorted(range(count), key=lambda k: abs(k * SPINE_PITCH - centre)):
            x = column * SPINE_PITCH
            if any(low <= number <= high and abs(x - plate) < 2 * SPINE_PITCH for number, plate in plates):
                continue
            near = range(column - SPINE_CLEAR, column + SPINE_CLEAR + 1)
            if any(low <= other_high and other_low <= high
                   for k in near for other_low, other_high in taken.get(k, [])):
                continue
            taken.setdefault(column, []).append((low, high))
            spine_x[net] = x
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

    # place units along each row
    rows = []
    for name, order, letters in ROWS:
        units = chain_resistors(canvas, devices, row_units(canvas, devices, counts, order, letters))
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
        channel["lanes"], channel["count"] = assign_lanes(spans)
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
            canvas.place(unit.cell, x, row["y"])
            for layer, left, bottom, right, top in unit.extra:
                canvas.box(layer, x + left, row["y"] + bottom, x + right, row["y"] + top)

    # one well over both PMOS rows
    wells = [row for row, (name, _, letters) in zip(rows, ROWS)
             if any(devices[d]["kind"] == "pmos" for d in letters.values())]
    if wells:
        left = min(x + u.left for row in wells for u, x in row["placed"]) - 0.6
        right = max(x + u.right for row in wells for u, x in row["placed"]) + 0.6
        bottom = min(row["y"] + row["bottom"] for row in wells) - 0.6
        top = max(row["y"] + row["top"] for row in wells) + 0.6
        canvas.box("NWell", left, bottom, right, top)

    # stubs from every pin to its lane, Metal2 for devices and Metal4 for plates
    for channel in channels:
        row = rows[channel["row"]]
        lane_y = {net: channel["base"] + CHANNEL_EDGE + lane * LANE_PITCH
                  for net, lane in channel["lanes"].items()}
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
