"""Guard ring test cases"""

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "wood", "checks"))

from guard_ring import (CONTACT_PITCH, DIFF, LI1, LICON, MET1, NWELL, POLY,  # noqa: E402
                        POLY_RES, PSDM, TAP)

NSDM = (93, 44)
MET1_LABEL = (68, 5)
CELL = "ring_case"

# Ring centre line and widths (um), as Magic draws the twin_tia ring
LEFT, BOTTOM, RIGHT, TOP = 0.0, 0.0, 12.0, 10.0
TAP_WIDTH = 0.29
LI_WIDTH = 0.17
MET1_WIDTH = 0.26
IMPLANT_OVER = 0.125
CUT = 0.17
CUT_PITCH = 0.34
CORNER_INSET = 0.3
MIN_TAP = 0.26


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


# Place licon squares along one side, leaving out the given stretches
def side_cuts(start, end, skips=()):
    positions = []
    position = start + CORNER_INSET
    while position + CUT <= end - CORNER_INSET + 1e-9:
        positions.append(round(position, 3))
        position += CUT_PITCH
    for skip_from, skip_to in skips:
        positions = [p for p in positions if p + CUT <= skip_from + 1e-9 or p >= skip_to - 1e-9]
    return positions


def contacts(case, skips=None):
    skips = skips or {}
    half = CUT / 2.0
    for x in side_cuts(LEFT, RIGHT, skips.get("bottom", ())):
        case.box(LICON, x, BOTTOM - half, x + CUT, BOTTOM + half)
    for x in side_cuts(LEFT, RIGHT, skips.get("top", ())):
        case.box(LICON, x, TOP - half, x + CUT, TOP + half)
    for y in side_cuts(BOTTOM, TOP, skips.get("left", ())):
        case.box(LICON, LEFT - half, y, LEFT + half, y + CUT)
    for y in side_cuts(BOTTOM, TOP, skips.get("right", ())):
        case.box(LICON, RIGHT - half, y, RIGHT + half, y + CUT)


# Draw an nfet and a poly resistor inside the ring
def devices(case, x=4.0, y=4.0):
    case.box(DIFF, x, y, x + 2.0, y + 1.0)
    case.box(NSDM, x - 0.125, y - 0.125, x + 2.125, y + 1.125)
    case.box(POLY, x + 0.9, y - 0.2, x + 1.05, y + 1.2)
    case.box(POLY, x + 4.0, y - 1.0, x + 4.35, y + 3.0)
    case.box(POLY_RES, x + 4.0, y, x + 4.35, y + 2.0)


def ring(case, implant=PSDM, skips=None):
    case.frame(TAP, TAP_WIDTH)
    case.frame(implant, TAP_WIDTH + 2 * IMPLANT_OVER)
    case.frame(LI1, LI_WIDTH)
    case.frame(MET1, MET1_WIDTH)
    contacts(case, skips)
    case.label(MET1_LABEL, "vss", (LEFT + RIGHT) / 2.0, BOTTOM)


def closed_case():
    case = Case()
    ring(case)
    devices(case)
    return case


# Open a stretch of the right side's contacts, centred on the side
def contact_stretch(length):
    middle = (BOTTOM + TOP) / 2.0
    keep_below = side_cuts(BOTTOM, TOP)
    below = max(p + CUT for p in keep_below if p + CUT <= middle - length / 2.0 + 1e-9)
    case = Case()
    ring(case, skips={"right": ((below, below + length + 2 * CUT),)})
    devices(case)
    case.box(LICON, RIGHT - CUT / 2.0, below + length, RIGHT + CUT / 2.0, below + length + CUT)
    return case


def draw(folder):
    os.makedirs(folder, exist_ok=True)
    paths = {}

    paths["closed"] = closed_case().write(folder, "closed")

    case = closed_case()
    case.cut(TAP, LEFT - 0.5, 5.0, LEFT + 0.5, 5.0 + MIN_TAP)
    paths["tap_gap"] = case.write(folder, "tap_gap")

    case = closed_case()
    case.cut(TAP, LEFT - 0.5, TOP - 0.5, LEFT + 0.5, TOP + 0.5)
    paths["corner_gap"] = case.write(folder, "corner_gap")

    case = closed_case()
    case.cut(TAP, LEFT - 0.5, BOTTOM - 0.5, LEFT + 0.5, TOP + 0.5)
    paths["left_side_missing"] = case.write(folder, "left_side_missing")

    paths["contacts_past_pitch"] = contact_stretch(CONTACT_PITCH + 0.01).write(
        folder, "contacts_past_pitch")
    paths["contacts_within_pitch"] = contact_stretch(CONTACT_PITCH - 0.01).write(
        folder, "contacts_within_pitch")

    case = Case()
    ring(case, skips={"top": ((LEFT - 1.0, RIGHT + 1.0),)})
    devices(case)
    paths["top_without_contacts"] = case.write(folder, "top_without_contacts")

    case = Case()
    devices(case)
    paths["no_ring"] = case.write(folder, "no_ring")

    case = Case()
    ring(case, implant=NSDM)
    case.box(NWELL, LEFT - 1.0, BOTTOM - 1.0, RIGHT + 1.0, TOP + 1.0)
    devices(case)
    paths["n_ring"] = case.write(folder, "n_ring")

    case = closed_case()
    devices(case, x=14.0)
    paths["device_outside"] = case.write(folder, "device_outside")

    case = closed_case()
    case.cut(LI1, 5.0, TOP - 0.5, 5.5, TOP + 0.5)
    paths["li1_gap"] = case.write(folder, "li1_gap")

    case = closed_case()
    case.cut(MET1, 5.0, TOP - 0.5, 5.5, TOP + 0.5)
    paths["metal1_gap"] = case.write(folder, "metal1_gap")

    case = Case()
    case.frame(TAP, TAP_WIDTH)
    case.frame(PSDM, TAP_WIDTH + 2 * IMPLANT_OVER)
    case.frame(LI1, LI_WIDTH)
    case.frame(MET1, MET1_WIDTH)
    contacts(case)
    devices(case)
    paths["no_label"] = case.write(folder, "no_label")

    return paths


# Cut a length of tap out of the left side of a built cell's p+ ring
def cut_left(source, target, length=1.0, below_top=1.5):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    top.flatten(True)
    tap = layout.find_layer(*TAP)
    implant = layout.find_layer(*PSDM)
    well = layout.find_layer(*NWELL)
    if tap is None or implant is None:
        sys.exit(f"{source}: no tap or psdm to cut")
    ptap = db.Region(top.shapes(tap)) & db.Region(top.shapes(implant))
    if well is not None:
        ptap -= db.Region(top.shapes(well))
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


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--cut-left":
        cut_left(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 2:
        draw(sys.argv[1])
    else:
        sys.exit("usage: draw_guard_cases.py FOLDER | --cut-left SOURCE TARGET")
