#!/usr/bin/env python3
"""Substrate guard ring check"""

import argparse
import math
import os
import sys
import tempfile

try:
    import klayout.db as db
except ImportError:
    try:
        import pya as db
    except ImportError:
        db = None

# SKY130 GDS layers (layer, datatype)
TAP = (65, 44)
DIFF = (65, 20)
PSDM = (94, 20)
NWELL = (64, 20)
POLY = (66, 20)
POLY_RES = (66, 13)
DIFF_RES = (65, 13)
LICON = (66, 44)
LI1 = (67, 20)
MET1 = (68, 20)
MET1_TEXT = ((68, 5), (68, 16), (68, 20))

# Longest stretch of the ring's centre line allowed without licon (um). Magic
# puts licon on a 0.34 um grid, and the layout script starts each ring side's
# contact strip 0.3 um from the corner, so a drawn corner can reach 1.28 um.
CONTACT_PITCH = 1.3

# Kit minimum tap width (um), used when a width cannot be measured
MIN_TAP = 0.26

# Half thickness of the band about the centre line that contacts are sought on
# (um). It must stay well under half a licon (0.085 um).
BAND_HALF = 0.02

EXIT_FAULT = 1
EXIT_INPUT = 2


class Failure(Exception):
    def __init__(self, message, code=EXIT_FAULT):
        super().__init__(message)
        self.code = code


class Geometry:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def region(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        found = []
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, text.trans.disp))
            shapes.next()
        return found

    def units(self, value):
        return int(round(value / self.dbu))

    def point(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f})"

    def length(self, value):
        return f"{value * self.dbu:.3f}"


# Read with the reader's messages held back, so that a bad file still gives one
# line. KLayout prints its warnings on stdout. They count against the file,
# because a reader that recovers from a damaged record can hand back part of
# a layout.
def read_quietly(layout, path):
    sys.stdout.flush()
    sys.stderr.flush()
    saved = {stream: os.dup(stream) for stream in (1, 2)}
    with tempfile.TemporaryFile() as sink:
        for stream in saved:
            os.dup2(sink.fileno(), stream)
        try:
            layout.read(path)
        finally:
            for stream, copy in saved.items():
                os.dup2(copy, stream)
                os.close(copy)
        sink.seek(0)
        lines = sink.read().decode(errors="replace").splitlines()
    return [" ".join(line.split()) for line in lines
            if line.strip() and not line.startswith("Warning: In file")]


# Read the GDS and pick the cell
def load(path, cell_name):
    if not os.path.exists(path):
        raise Failure(f"no GDS at {path} (run make layout)", EXIT_INPUT)
    if not os.path.isfile(path):
        raise Failure(f"{path} is not a file", EXIT_INPUT)
    layout = db.Layout()
    try:
        warnings = read_quietly(layout, path)
    except Exception as error:
        reason = " ".join(str(error).split()) or type(error).__name__
        raise Failure(f"cannot read {path}: {reason}", EXIT_INPUT)
    if warnings:
        raise Failure(f"cannot read {path} cleanly: {warnings[0]}", EXIT_INPUT)
    if layout.cells() == 0:
        raise Failure(f"{path} holds no cells", EXIT_INPUT)
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            tops = ", ".join(sorted(top.name for top in layout.top_cells()))
            raise Failure(f"cell {cell_name} is not in {path} (top cells: {tops})", EXIT_INPUT)
        return Geometry(layout, cell)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise Failure(f"{path} has {len(tops)} top cells ({names}), name one with --cell",
                      EXIT_INPUT)
    return Geometry(layout, tops[0])


def holes_of(polygon):
    holes = db.Region()
    for index in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


# Find the polygon whose holes hold every device
def enclosing(region, devices):
    best = None
    for polygon in region.each():
        if polygon.holes() == 0:
            continue
        if (devices - holes_of(polygon)).is_empty():
            if best is None or polygon.area() > best.area():
                best = polygon
    return best


def loops(region):
    return [polygon for polygon in region.each() if polygon.holes() > 0]


def centre(box):
    return (box.left + box.right) / 2.0, (box.bottom + box.top) / 2.0


# Name the part of the ring a box lies on
def side_of(box, hull, margin):
    near_y = [name for name, hit in (("top", box.top >= hull.top - margin),
                                     ("bottom", box.bottom <= hull.bottom + margin)) if hit]
    near_x = [name for name, hit in (("left", box.left <= hull.left + margin),
                                     ("right", box.right >= hull.right - margin)) if hit]
    if box.width() >= 2 * box.height():
        return f"{near_y[0]} side" if near_y else "inner tap strip"
    if box.height() >= 2 * box.width():
        return f"{near_x[0]} side" if near_x else "inner tap strip"
    if near_y and near_x:
        return f"{near_y[0]}-{near_x[0]} corner"
    if near_y or near_x:
        return f"{(near_y + near_x)[0]} side"
    return "inner tap strip"


def on(side):
    return f"in the {side}" if side.endswith("corner") else f"on the {side}"


def narrowest(region, limit):
    pairs = region.width_check(limit, False, db.Metrics.Projection)
    widths = [pair.distance() for pair in pairs.each()]
    return min(widths) if widths else None


# Keep the fills whose removal opens the loop again
def needed(fills, filled, devices):
    fills = list(fills.merged().each())
    kept = [fill for fill in fills
            if enclosing(filled - db.Region(fill), devices) is None]
    return kept or fills


# Close the region a little more each round until it forms a loop round the
# devices, and keep the fills that the loop needs. Closing never fills a
# missing outer corner, so fall back on a band round the bounding box.
def bridges(region, devices, width):
    hull = region.bbox()
    limit = max(hull.width(), hull.height()) // 2
    size = 25
    while size <= limit:
        closed = region.sized(size).sized(-size).merged()
        ring = enclosing(closed, devices)
        if ring is not None:
            return needed((closed - region) & db.Region(ring), closed, devices)
        size *= 2

    frame = db.Region(hull) - db.Region(hull.enlarged(-width, -width))
    framed = (region + frame).merged()
    if enclosing(framed, devices) is not None:
        return needed(frame - region, framed, devices)
    return []


# Measure a gap along the ring, from the two ends it joins when it is straight
def gap_length(fill, region):
    box = fill.bbox()
    if not fill.is_box():
        return centre_length(fill)
    ends = (db.Region(fill).sized(1) & region).merged()
    centres = [centre(part.bbox()) for part in ends.each()]
    if len(centres) >= 2:
        spread_x = max(x for x, _ in centres) - min(x for x, _ in centres)
        spread_y = max(y for _, y in centres) - min(y for _, y in centres)
        return box.width() if spread_x >= spread_y else box.height()
    return max(box.width(), box.height())


def describe_gaps(geometry, what, gaps, region, width):
    hull = region.bbox()
    margin = 2 * width
    gaps = sorted(gaps, key=lambda fill: -fill.area())
    first = gaps[0]
    x, y = centre(first.bbox())
    text = (f"gap in the {what} at {geometry.point(x, y)} um "
            f"{on(side_of(first.bbox(), hull, margin))}, "
            f"{geometry.length(gap_length(first, region))} um long")
    if len(gaps) > 1:
        text += f", and {len(gaps) - 1} more"
    return text


# Measure a piece along its centre line. A band of even thickness t and centre
# length L has area L t and half perimeter L + t, so L is the larger root, and
# an L-shaped corner piece comes out as its centre-line length too.
def centre_length(polygon):
    half = polygon.perimeter() / 2.0
    area = polygon.area()
    return (half + math.sqrt(max(0.0, half * half - 4.0 * area))) / 2.0


# Return the loop round the devices, raise on a gap that would close one, else None
def loop_or_gap(geometry, region, devices, what):
    loop = enclosing(region, devices)
    if loop is not None:
        return loop
    width = narrowest(region, geometry.units(2.0)) or geometry.units(MIN_TAP)
    gaps = bridges(region, devices, width)
    if gaps:
        raise Failure(describe_gaps(geometry, what, gaps, region, width))
    return None


def check_ring(geometry, devices):
    # Keep tap under psdm and clear of nwell
    ptap = (geometry.region(TAP) & geometry.region(PSDM)) - geometry.region(NWELL)
    ptap.merge()
    if ptap.is_empty():
        raise Failure("no p+ substrate ring: no tap under psdm outside nwell")

    ring = loop_or_gap(geometry, ptap, devices, "p+ tap ring")
    if ring is not None:
        return ring

    # Report the devices left out
    rings = loops(ptap)
    if rings:
        biggest = max(rings, key=lambda polygon: polygon.area())
        outside = (devices - holes_of(biggest)).merged()
        x, y = centre(next(iter(outside.each())).bbox())
        raise Failure(f"device outside the p+ tap ring at {geometry.point(x, y)} um "
                      f"({outside.count()} device shapes outside)")
    raise Failure("the p+ tap forms no loop round the devices")


# Walk the ring's centre band and measure every stretch without licon
def check_contacts(geometry, ring):
    # Shrink the ring to a thin band on its centre line
    region = db.Region(ring)
    width = narrowest(region, geometry.units(2.0))
    if width is None:
        raise Failure("cannot measure the width of the p+ tap ring")
    shrink = max(0, width // 2 - geometry.units(BAND_HALF))
    band = region.sized(-shrink).merged()
    if band.count() != 1 or loops(band) == []:
        raise Failure("cannot find the centre line of the p+ tap ring")

    contacts = band & geometry.region(LICON)
    if contacts.is_empty():
        raise Failure("no licon over the p+ tap ring")

    # Find the longest stretch of band without licon
    limit = geometry.units(CONTACT_PITCH)
    hull = region.bbox()
    longest = 0.0
    worst = None
    for piece in (band - contacts).merged().each():
        length = centre_length(piece)
        if length > longest:
            longest, worst = length, piece
    # Place the stretch by the licon edges that bound it
    if longest > limit:
        ends = db.Region(worst).edges() & contacts.edges()
        points = [centre(edge.bbox()) for edge in ends.merged().each()]
        box = worst.bbox()
        if len(points) >= 2:
            pair = max(((a, b) for a in points for b in points),
                       key=lambda ab: abs(ab[0][0] - ab[1][0]) + abs(ab[0][1] - ab[1][1]))
            where = f"between {geometry.point(*pair[0])} and {geometry.point(*pair[1])} um"
        else:
            where = f"round {geometry.point(*centre(box))} um"
        raise Failure(f"no licon over {geometry.length(longest)} um of the p+ tap ring's "
                      f"{side_of(box, hull, 2 * width)} {where}, "
                      f"limit {CONTACT_PITCH:.3f} um")
    return contacts.count(), longest


# Check that a conductor over the ring forms its own loop
def check_metal(geometry, ring, devices, spec, name):
    over = (geometry.region(spec) & db.Region(ring)).merged()
    if over.is_empty():
        raise Failure(f"no {name} over the p+ tap ring")
    loop = loop_or_gap(geometry, over, devices, f"{name} over the p+ tap ring")
    if loop is not None:
        return loop
    raise Failure(f"the {name} over the p+ tap ring forms no loop round the devices")


# Look for the net's label on the metal1 that carries the ring
def check_net(geometry, loop, net):
    metal = geometry.region(MET1)
    carrier = metal.interacting(db.Region(loop))
    for spec in MET1_TEXT:
        for string, position in geometry.texts(spec):
            if string.lower() != net.lower():
                continue
            spot = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
            if not carrier.interacting(spot).is_empty():
                return
    raise Failure(f"no {net} label on the metal1 of the p+ tap ring")


def run(path, cell_name, net):
    if db is None:
        raise Failure("the klayout Python module is missing (run with $PYTHON_EXE)",
                      EXIT_INPUT)
    geometry = load(path, cell_name)
    name = geometry.cell.name

    # Collect the devices: MOS gates and resistor bodies
    poly = geometry.region(POLY)
    diff = geometry.region(DIFF)
    devices = ((poly & diff) + (poly & geometry.region(POLY_RES))
               + (diff & geometry.region(DIFF_RES))).merged()
    if devices.is_empty():
        raise Failure(f"{name}: no devices (no poly over diff, no resistor body)")

    try:
        ring = check_ring(geometry, devices)
        count, longest = check_contacts(geometry, ring)
        check_metal(geometry, ring, devices, LI1, "li1")
        loop = check_metal(geometry, ring, devices, MET1, "metal1")
        check_net(geometry, loop, net)
    except Failure as failure:
        raise Failure(f"{name}: {failure}", failure.code)

    hull = ring.bbox()
    return (f"guard_ring: PASS {name}: closed p+ tap ring {geometry.length(hull.width())} x "
            f"{geometry.length(hull.height())} um round {devices.count()} device shapes, "
            f"{count} licon, longest stretch without licon {geometry.length(longest)} um "
            f"(limit {CONTACT_PITCH:.3f} um), li1 and metal1 closed, on {net}")


def arguments():
    # Under klayout -b -r the arguments come as -rd gds=... -rd cell=...
    given = globals()
    if "gds" in given:
        return given["gds"], given.get("cell"), given.get("net", "vss")
    parser = argparse.ArgumentParser(description="Check the p+ substrate guard ring of a cell")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--net", default="vss", help="net the ring must carry (default: vss)")
    options = parser.parse_args()
    return options.gds, options.cell, options.net


def main():
    path, cell_name, net = arguments()
    try:
        print(run(path, cell_name, net))
    except Failure as failure:
        print(f"guard_ring: FAIL {failure}", file=sys.stderr)
        return failure.code
    except Exception as error:
        reason = " ".join(str(error).split())
        print(f"guard_ring: FAIL check crashed: {type(error).__name__}: {reason}",
              file=sys.stderr)
        return EXIT_INPUT
    return 0


if __name__ == "__main__":
    sys.exit(main())
