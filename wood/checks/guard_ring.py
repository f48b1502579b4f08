#!/usr/bin/env python3
"""Substrate guard ring check"""

import argparse
import math
import os
import sys
import tempfile

EXIT_FAULT = 1
EXIT_INPUT = 2

# Find the wood package from this file, also under klayout -b -r
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

try:
    from wood.kits.sky130 import LAYERS, MET1_TEXT, RING_CONTACT_INSET
except ImportError as error:
    print(f"guard_ring: FAIL cannot load the kit adapter: {error}", file=sys.stderr)
    sys.exit(EXIT_INPUT)

try:
    import klayout.db as db
except ImportError:
    try:
        import pya as db
    except ImportError:
        db = None

# Cut pitch along a contact strip (um). Magic's squares-grid rules place
# 0.17 um licon on 0.17 um spaces and 0.17 um mcon on 0.19 um spaces.
CUT_PITCH = {"licon": 0.34, "mcon": 0.36}

# Longest stretch of a straight side allowed without a cut (um). A drawn side
# is bare for one space between cuts, and a single missing cut leaves two
# spaces and a cut (0.51 um for licon), so the bound is one pitch.
STRAIGHT_LIMIT = dict(CUT_PITCH)

# Longest stretch allowed round a corner or junction (um). Each strip starts
# RING_CONTACT_INSET from the corner, and its first cut lands less than one
# pitch further on, so a drawn corner stays under twice inset plus pitch. A
# tee where the vss strap meets a side is bare over one strap end and one
# space of the side, which stays under the same bound.
CORNER_LIMIT = {name: 2 * (RING_CONTACT_INSET + pitch) for name, pitch in CUT_PITCH.items()}

# Kit minimum tap width (um), used when a width cannot be measured
MIN_TAP = 0.26

# Half thickness of the band about the centre line that contacts are sought on
# (um). It must stay well under half a licon (0.085 um).
BAND_HALF = 0.02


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


# Name the part of the ring a box lies on. The caller gives the direction
# along the ring (x or y) where it knows it, because the box of a short gap is
# narrower along the ring than across it.
def side_of(box, hull, margin, along=None):
    near_y = [name for name, hit in (("top", box.top >= hull.top - margin),
                                     ("bottom", box.bottom <= hull.bottom + margin)) if hit]
    near_x = [name for name, hit in (("left", box.left <= hull.left + margin),
                                     ("right", box.right >= hull.right - margin)) if hit]
    if along is None and box.width() >= 2 * box.height():
        along = "x"
    elif along is None and box.height() >= 2 * box.width():
        along = "y"
    if along == "x":
        return f"{near_y[0]} side" if near_y else "inner tap strip"
    if along == "y":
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


# Measure a gap along the ring and find its direction (x or y) from the two
# ends it joins when it is straight
def gap_span(fill, region):
    box = fill.bbox()
    if not fill.is_box():
        return centre_length(fill), None
    ends = (db.Region(fill).sized(1) & region).merged()
    centres = [centre(part.bbox()) for part in ends.each()]
    if len(centres) >= 2:
        spread_x = max(x for x, _ in centres) - min(x for x, _ in centres)
        spread_y = max(y for _, y in centres) - min(y for _, y in centres)
        return (box.width(), "x") if spread_x >= spread_y else (box.height(), "y")
    return max(box.width(), box.height()), None


def describe_gaps(geometry, what, gaps, region, width):
    hull = region.bbox()
    margin = 2 * width
    gaps = sorted(gaps, key=lambda fill: -fill.area())
    first = gaps[0]
    x, y = centre(first.bbox())
    length, along = gap_span(first, region)
    text = (f"gap in the {what} at {geometry.point(x, y)} um "
            f"{on(side_of(first.bbox(), hull, margin, along))}, "
            f"{geometry.length(length)} um long")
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
    ptap = ((geometry.region(LAYERS["tap"]) & geometry.region(LAYERS["psdm"]))
            - geometry.region(LAYERS["nwell"]))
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


# Shrink the ring to a thin band on its centre line
def centre_band(geometry, ring):
    region = db.Region(ring)
    width = narrowest(region, geometry.units(2.0))
    if width is None:
        raise Failure("cannot measure the width of the p+ tap ring")
    shrink = max(0, width // 2 - geometry.units(BAND_HALF))
    band = region.sized(-shrink).merged()
    if band.count() != 1 or loops(band) == []:
        raise Failure("cannot find the centre line of the p+ tap ring")
    return band, width


# Place a bare stretch by the cut edges that bound it
def ends_of(geometry, piece, cuts):
    ends = db.Region(piece).edges() & cuts.edges()
    points = sorted(centre(edge.bbox()) for edge in ends.merged().each())
    if len(points) < 2:
        return f"round {geometry.point(*centre(piece.bbox()))} um"
    first, last = max(((a, b) for a in points for b in points if a < b),
                      key=lambda pair: abs(pair[0][0] - pair[1][0]) + abs(pair[0][1] - pair[1][1]))
    return f"between {geometry.point(*first)} and {geometry.point(*last)} um"


# Tell whether the band runs on in line past the cuts at both ends of a box.
# A box that ends on a cut across its path, such as the side cut at the end
# of a strap, belongs to a corner or junction.
def in_line(box, band, cuts):
    along_x = box.width() >= box.height()
    for low in (True, False):
        if along_x:
            x = box.left if low else box.right
            touch = db.Box(x - 1, box.bottom, x + 1, box.top)
        else:
            y = box.bottom if low else box.top
            touch = db.Box(box.left, y - 1, box.right, y + 1)
        stop = cuts.interacting(db.Region(touch)).bbox()
        if stop.empty():
            return False

        # Look just past the far edge of that cut
        if along_x:
            x = stop.left - 2 if low else stop.right
            probe = db.Box(x, box.bottom, x + 2, box.top)
        else:
            y = stop.bottom - 2 if low else stop.top
            probe = db.Box(box.left, y, box.right, y + 2)
        if (band & db.Region(probe)).is_empty():
            return False
    return True


# Walk the ring's centre band and measure every stretch without a cut. A
# stretch lies on a side when it is one box in line with the band past both
# of its cuts, and any other one turns a corner or meets a junction.
def check_cuts(geometry, ring, name):
    band, width = centre_band(geometry, ring)
    cuts = band & geometry.region(LAYERS[name])
    if cuts.is_empty():
        raise Failure(f"no {name} over the p+ tap ring")

    # Sort the bare stretches into sides and corners
    limits = {"side": STRAIGHT_LIMIT[name], "corner": CORNER_LIMIT[name]}
    longest = {"side": 0.0, "corner": 0.0}
    over = []
    for piece in (band - cuts).merged().each():
        box = piece.bbox()
        kind = "side" if piece.is_box() and in_line(box, band, cuts) else "corner"
        length = centre_length(piece)
        longest[kind] = max(longest[kind], length)
        if length > geometry.units(limits[kind]):
            over.append((length, box.left, box.bottom, kind, piece))
    if not over:
        return cuts.count(), longest["side"], longest["corner"]

    # Report the longest stretch past its bound
    over.sort(key=lambda entry: (-entry[0], entry[1], entry[2]))
    length, _, _, kind, piece = over[0]
    box = piece.bbox()
    along = None
    if kind == "side":
        along = "x" if box.width() >= box.height() else "y"
    text = (f"no {name} over {geometry.length(length)} um of the p+ tap ring's "
            f"{side_of(box, ring.bbox(), 2 * width, along)} {ends_of(geometry, piece, cuts)}, "
            f"limit {limits[kind]:.3f} um")
    if len(over) > 1:
        text += f", and {len(over) - 1} more"
    raise Failure(text)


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
    metal = geometry.region(LAYERS["met1"])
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
    poly = geometry.region(LAYERS["poly"])
    diff = geometry.region(LAYERS["diff"])
    devices = ((poly & diff) + (poly & geometry.region(LAYERS["poly_res"]))
               + (diff & geometry.region(LAYERS["diff_res"]))).merged()
    if devices.is_empty():
        raise Failure(f"{name}: no devices (no poly over diff, no resistor body)")

    try:
        ring = check_ring(geometry, devices)
        licon = check_cuts(geometry, ring, "licon")
        check_metal(geometry, ring, devices, LAYERS["li1"], "li1")
        mcon = check_cuts(geometry, ring, "mcon")
        loop = check_metal(geometry, ring, devices, LAYERS["met1"], "metal1")
        check_net(geometry, loop, net)
    except Failure as failure:
        raise Failure(f"{name}: {failure}", failure.code)

    # Sum up the ring and its longest bare stretches
    hull = ring.bbox()
    stretches = []
    for layer, (_, straight, corner) in (("licon", licon), ("mcon", mcon)):
        stretches.append(
            f"without {layer} {geometry.length(straight)} um on a side "
            f"(limit {STRAIGHT_LIMIT[layer]:.3f} um) and {geometry.length(corner)} um "
            f"at a corner or junction (limit {CORNER_LIMIT[layer]:.3f} um)")
    return (f"guard_ring: PASS {name}: closed p+ tap ring {geometry.length(hull.width())} x "
            f"{geometry.length(hull.height())} um round {devices.count()} device shapes, "
            f"{licon[0]} licon and {mcon[0]} mcon along it, longest stretch "
            f"{', '.join(stretches)}, li1 and metal1 closed, on {net}")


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
