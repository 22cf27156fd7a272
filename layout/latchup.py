# ----------------------------------------------------------------------------
# latchup.py  every portion of an active area within reach of its tie
# ----------------------------------------------------------------------------
"""Latch-up tie spacing of a drawn cell, portion by portion.

The SG13G2 layout rules, section 7.2 Latch-up, allow at most 20 um from any
portion of P+Activ inside NWell to an nSD-NWell tie (LU.a) and from any
portion of N+Activ inside PWell to a pSD-PWell tie (LU.b). The kit's KLayout
deck flags only an active area of which no part comes within 20 um of a tie,
so one long run of fingers with a tie at one end passes it. This check grows
the ties as that deck does, in 0.5 um octagonal steps, and lists every
portion of active area left outside them.

Layers are derived as in the kit's deck: N+Activ is Activ not under pSD or
nSD block, PWell is the cell's extent less NWell and PWell block. The cell
must not draw DigiSub, whose edges the deck also takes out of PWell; a cell
that does is refused rather than judged.

    python3 layout/latchup.py build/layout/detector_core.gds
"""
import sys

import klayout.db as db

LIMIT_UM = 20.0
STEP_UM = 0.5
OCTAGON = 1  # Region.sized mode: corners cut as the deck's octagon_limit

LAYERS = dict(Activ=(1, 0), pSD=(14, 0), nSDBlock=(7, 21), NWell=(31, 0),
              PWellBlock=(46, 21), DigiSub=(60, 0))


def read(path):
    """The top cell of a GDS file and its layers as flat regions."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = (db.Region(top.begin_shapes_rec(index)) if index is not None
                         else db.Region())
    return layout, top, regions


def grown(ties, limit_um):
    """Ties grown by limit_um in steps of STEP_UM, octagonal corners."""
    region = ties.dup()
    steps = int(round(limit_um / STEP_UM))
    for _ in range(steps):
        region = region.sized(int(STEP_UM * 1000), int(STEP_UM * 1000), OCTAGON)
    return region


def far_portions(layout, top, regions, limit_um=LIMIT_UM):
    """{rule: [DBox of each portion farther than limit_um from its tie]}."""
    if layout.dbu != 0.001:
        raise ValueError(f"database unit {layout.dbu} um, expected 0.001 um")
    if not regions["DigiSub"].is_empty():
        raise ValueError("the cell draws DigiSub, which this check does not model")
    activ, psd, nwell = regions["Activ"], regions["pSD"], regions["NWell"]
    pwell = db.Region(top.bbox()) - regions["PWellBlock"] - nwell
    nactiv = activ - (psd + regions["nSDBlock"])
    pactiv = activ & psd
    rules = {
        "LU.a": (pactiv & nwell, nactiv & nwell),
        "LU.b": (nactiv & pwell, pactiv & pwell),
    }
    found = {}
    for rule, (active, ties) in rules.items():
        far = (active - grown(ties, limit_um)).merged()
        found[rule] = sorted((box.left * layout.dbu, box.bottom * layout.dbu,
                              box.right * layout.dbu, box.top * layout.dbu)
                             for box in (polygon.bbox() for polygon in far.each()))
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: latchup.py CELL.gds", file=sys.stderr)
        return 2
    layout, top, regions = read(argv[1])
    if regions["Activ"].is_empty():
        print(f"{argv[1]}: no Activ drawn", file=sys.stderr)
        return 1
    found = far_portions(layout, top, regions)
    status = 0
    for rule, boxes in found.items():
        print(f"{top.name} {rule}: {len(boxes)} portions beyond {LIMIT_UM:g} um of a tie")
        for left, bottom, right, top_y in boxes:
            print(f"  x {left:.3f} to {right:.3f}, y {bottom:.3f} to {top_y:.3f}")
        status |= bool(boxes)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
