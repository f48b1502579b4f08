"""Guard ring test cases"""

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from wood.checks.guard_ring import CORNER_LIMIT, CUT_PITCH, STRAIGHT_LIMIT  # noqa: E402
from wood.kits.sky130 import LAYERS, MET1_TEXT, RING_CONTACT_INSET  # noqa: E402

CELL = "ring_case"

# Ring centre line and widths (um), as Magic draws the twin_tia ring
LEFT, BOTTOM, RIGHT, TOP = 0.0, 0.0, 12.0, 10.0
TAP_WIDTH = 0.29
LI_WIDTH = 0.17
MET1_WIDTH = 0.26
IMPLANT_OVER = 0.125
MIN_TAP = 0.26

# Licon and mcon squares (um)
CUT = 0.17

# Sides of the ring: direction, centre line, start and end
SIDES = {
    "bottom": ("x", BOTTOM, LEFT, RIGHT),
    "top": ("x", TOP, LEFT, RIGHT),
    "left": ("y", LEFT, BOTTOM, TOP),
    "right": ("y", RIGHT, BOTTOM, TOP),
}


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)

    def box(self, spec, x0, y0, x1, y1):
        index = self.layout.layer(*spec)
        self.cell.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cut(self, spec, x0, y0, x1, y1):
        index = self.layout.layer(*spec)
        hole = db.Region(db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))
        kept = db.Region(self.cell.shapes(index)) - hole
        self.cell.shapes(index).clear()
        self.cell.shapes(index).insert(kept)

    def label(self, spec, text, x, y):
        index = self.layout.layer(*spec)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    # Draw a rectangular band of the given width on the centre line
    def frame(self, spec, width, x0=LEFT, y0=BOTTOM, x1=RIGHT, y1=TOP):
        half = width / 2.0
        self.box(spec, x0 - half, y0 - half, x1 + half, y0 + half)
        self.box(spec, x0 - half, y1 - half, x1 + half, y1 + half)
        self.box(spec, x0 - half, y0 - half, x0 + half, y1 + half)
        self.box(spec, x1 - half, y0 - half, x1 + half, y1 + half)

    def write(self, folder, name):
        path = os.path.join(folder, f"{name}.gds")
        self.layout.write(path)
        print(f"drew {name}: {path}")
        return path


# List the cut starts along one side, from its start or back from its end
def side_cuts(side, layer, end_bare=None):
    _, _, start, end = SIDES[side]
    pitch = CUT_PITCH[layer]
    if end_bare is None:
        first = start + RING_CONTACT_INSET
        count = int((end - RING_CONTACT_INSET - CUT - first) / pitch + 1e-6) + 1
        return [round(first + index * pitch, 3) for index in range(count)]
    last = end - end_bare - CUT
    count = int((last - start - RING_CONTACT_INSET) / pitch + 1e-6) + 1
    return [round(last - index * pitch, 3) for index in range(count)][::-1]


# Open one space in the middle of a side to the given length, and keep the
# rest of the cuts on pitch after it
def stretch_cuts(side, layer, length):
    _, _, _, end = SIDES[side]
    positions = side_cuts(side, layer)
    middle = len(positions) // 2
    shift = length - (CUT_PITCH[layer] - CUT)
    moved = [round(position + shift, 3) for position in positions[middle:]]
    return positions[:middle] + [p for p in moved if p + CUT <= end - RING_CONTACT_INSET + 1e-6]


# Leave out a run of cuts from the middle of a side
def drop_cuts(side, layer, count):
    positions = side_cuts(side, layer)
    middle = len(positions) // 2
    return positions[:middle] + positions[middle + count:]


def place_cuts(case, layer, side, positions):
    direction, line, _, _ = SIDES[side]
    half = CUT / 2.0
    for position in positions:
        if direction == "x":
            case.box(LAYERS[layer], position, line - half, position + CUT, line + half)
        else:
            case.box(LAYERS[layer], line - half, position, line + half, position + CUT)


# Place licon and mcon on every side, unless a side's list is given
def contacts(case, cuts=None):
    cuts = cuts or {}
    for layer in ("licon", "mcon"):
        for side in SIDES:
            positions = cuts.get((layer, side))
            if positions is None:
                positions = side_cuts(side, layer)
            place_cuts(case, layer, side, positions)


# Draw an nfet and a poly resistor inside the ring
def devices(case, x=4.0, y=4.0):
    case.box(LAYERS["diff"], x, y, x + 2.0, y + 1.0)
    case.box(LAYERS["nsdm"], x - 0.125, y - 0.125, x + 2.125, y + 1.125)
    case.box(LAYERS["poly"], x + 0.9, y - 0.2, x + 1.05, y + 1.2)
    case.box(LAYERS["poly"], x + 4.0, y - 1.0, x + 4.35, y + 3.0)
    case.box(LAYERS["poly_res"], x + 4.0, y, x + 4.35, y + 2.0)


def ring(case, implant=LAYERS["psdm"], cuts=None, label=True):
    case.frame(LAYERS["tap"], TAP_WIDTH)
    case.frame(implant, TAP_WIDTH + 2 * IMPLANT_OVER)
    case.frame(LAYERS["li1"], LI_WIDTH)
    case.frame(LAYERS["met1"], MET1_WIDTH)
    contacts(case, cuts)
    if label:
        case.label(MET1_TEXT[0], "vss", (LEFT + RIGHT) / 2.0, BOTTOM)


def ring_case(cuts=None, label=True):
    case = Case()
    ring(case, cuts=cuts, label=label)
    devices(case)
    return case


# Bare the top-right corner for the given length, half on each side
def corner_case(layer, length):
    return ring_case({(layer, "top"): side_cuts("top", layer, end_bare=length / 2.0),
                      (layer, "right"): side_cuts("right", layer, end_bare=length / 2.0)})


def draw(folder):
    os.makedirs(folder, exist_ok=True)
    paths = {}

    paths["closed"] = ring_case().write(folder, "closed")

    # Gaps in the tap
    case = ring_case()
    case.cut(LAYERS["tap"], LEFT - 0.5, 5.0, LEFT + 0.5, 5.0 + MIN_TAP)
    paths["tap_gap"] = case.write(folder, "tap_gap")

    case = ring_case()
    case.cut(LAYERS["tap"], LEFT - 0.5, TOP - 0.5, LEFT + 0.5, TOP + 0.5)
    paths["corner_gap"] = case.write(folder, "corner_gap")

    case = ring_case()
    case.cut(LAYERS["tap"], LEFT - 0.5, BOTTOM - 0.5, LEFT + 0.5, TOP + 0.5)
    paths["left_side_missing"] = case.write(folder, "left_side_missing")

    # Licon and mcon stretches on either side of the two bounds
    for layer, side_name, corner_name in (("licon", "contacts", "corner"),
                                          ("mcon", "mcon", "mcon_corner")):
        for step, word in ((-0.01, "within"), (0.01, "past")):
            name = f"{side_name}_{word}_pitch"
            paths[name] = ring_case(
                {(layer, "right"): stretch_cuts("right", layer, STRAIGHT_LIMIT[layer] + step)}
            ).write(folder, name)
            name = f"{corner_name}_{word}_bound"
            paths[name] = corner_case(layer, CORNER_LIMIT[layer] + step).write(folder, name)

    # Missing licon on a straight side
    for count in (1, 2, 3):
        name = f"licon_{count}_missing"
        paths[name] = ring_case(
            {("licon", "left"): drop_cuts("left", "licon", count)}).write(folder, name)
    paths["licon_every_other"] = ring_case(
        {("licon", "bottom"): side_cuts("bottom", "licon")[::2]}).write(folder, "licon_every_other")

    # One licon missing next to a corner
    paths["licon_missing_at_corner"] = ring_case(
        {("licon", "top"): side_cuts("top", "licon")[:-1]}).write(folder, "licon_missing_at_corner")

    paths["top_without_contacts"] = ring_case({("licon", "top"): []}).write(
        folder, "top_without_contacts")

    # Missing mcon
    paths["mcon_3_missing"] = ring_case(
        {("mcon", "right"): drop_cuts("right", "mcon", 3)}).write(folder, "mcon_3_missing")
    paths["no_mcon"] = ring_case({("mcon", side): [] for side in SIDES}).write(folder, "no_mcon")

    # Rings that are not there, not p+ or miss a device
    case = Case()
    devices(case)
    paths["no_ring"] = case.write(folder, "no_ring")

    case = Case()
    ring(case, implant=LAYERS["nsdm"])
    case.box(LAYERS["nwell"], LEFT - 1.0, BOTTOM - 1.0, RIGHT + 1.0, TOP + 1.0)
    devices(case)
    paths["n_ring"] = case.write(folder, "n_ring")

    case = ring_case()
    devices(case, x=14.0)
    paths["device_outside"] = case.write(folder, "device_outside")

    # Conductors over the ring
    case = ring_case()
    case.cut(LAYERS["li1"], 5.0, TOP - 0.5, 5.5, TOP + 0.5)
    paths["li1_gap"] = case.write(folder, "li1_gap")

    case = ring_case()
    case.cut(LAYERS["li1"], 5.0, TOP - 0.5, 5.01, TOP + 0.5)
    paths["li1_short_gap"] = case.write(folder, "li1_short_gap")

    case = ring_case()
    case.cut(LAYERS["met1"], 5.0, TOP - 0.5, 5.5, TOP + 0.5)
    paths["metal1_gap"] = case.write(folder, "metal1_gap")

    paths["no_label"] = ring_case(label=False).write(folder, "no_label")

    return paths


# Read a built cell flat and find its p+ tap
def built(source):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    top.flatten(True)
    tap = layout.find_layer(*LAYERS["tap"])
    implant = layout.find_layer(*LAYERS["psdm"])
    well = layout.find_layer(*LAYERS["nwell"])
    if tap is None or implant is None:
        sys.exit(f"{source}: no tap or psdm in {top.name}")
    ptap = db.Region(top.shapes(tap)) & db.Region(top.shapes(implant))
    if well is not None:
        ptap -= db.Region(top.shapes(well))
    return layout, top, ptap.merged()


# Cut a length of tap out of the left side of a built cell's p+ ring
def cut_left(source, target, length=1.0, below_top=1.5):
    layout, top, ptap = built(source)
    tap = layout.find_layer(*LAYERS["tap"])
    hull = ptap.bbox().to_dtype(layout.dbu)
    y = round(hull.top - below_top, 3)
    piece = db.DBox(hull.left - 0.1, y - length / 2.0, hull.left + 0.45, y + length / 2.0)
    kept = db.Region(top.shapes(tap)) - db.Region(piece.to_itype(layout.dbu))
    top.shapes(tap).clear()
    top.shapes(tap).insert(kept)
    layout.write(target)
    print(f"cut {length:.3f} um of tap out of the left side of {top.name} at y = {y:.3f} um: "
          f"{target}")
    return y


# Remove a run of cuts from the left side of a built cell's p+ ring, or every
# cut over the ring when count is "all"
def drop_built(layer, count, source, target, below_top=1.5):
    layout, top, ptap = built(source)
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        sys.exit(f"{source}: no {layer} in {top.name}")
    shapes = top.shapes(index)
    cuts = db.Region(shapes)
    over = cuts.interacting(ptap)

    if count == "all":
        shapes.clear()
        shapes.insert(cuts - over)
        layout.write(target)
        print(f"removed all {over.count()} {layer} over the p+ ring of {top.name}: {target}")
        return

    # Pick the cuts on the left side's centre line, from below_top down
    dbu = layout.dbu
    hull = ptap.bbox()
    line = hull.left + int(round(TAP_WIDTH / 2.0 / dbu))
    side = sorted((box for box in (polygon.bbox() for polygon in over.each())
                   if box.center().x == line), key=lambda box: box.bottom)
    start = hull.top - int(round(below_top / dbu))
    first = min(range(len(side)), key=lambda number: abs(side[number].center().y - start))
    count = int(count)

    # Keep one cut above and below the run, so that its bare length is measured
    first = max(1, min(first, len(side) - count - 1))
    gone = side[first:first + count]
    below, above = side[first - 1], side[first + count]
    shapes.clear()
    shapes.insert(cuts - db.Region(gone))
    layout.write(target)
    x = line * dbu
    print(f"dropped {count} {layer} from the left side of {top.name}, bare for "
          f"{(above.bottom - below.top) * dbu:.3f} um between ({x:.3f}, {below.top * dbu:.3f}) "
          f"and ({x:.3f}, {above.bottom * dbu:.3f}) um: {target}")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--cut-left":
        cut_left(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 6 and sys.argv[1] == "--drop":
        drop_built(*sys.argv[2:])
    elif len(sys.argv) == 2:
        draw(sys.argv[1])
    else:
        sys.exit("usage: draw_guard_cases.py FOLDER | --cut-left SOURCE TARGET"
                 " | --drop LAYER COUNT|all SOURCE TARGET")
