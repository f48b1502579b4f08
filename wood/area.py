"""Drawn-area model"""

import argparse
import sys
from dataclasses import dataclass

from wood import block as blocks
from wood import kits

# Groups of the twin TIA floorplan
TIA_GROUP = "tia"
PAIR_GROUP = "csda_pair"


class AreaError(Exception):
    pass


@dataclass
class Term:
    name: str
    count: int
    each: float

    @property
    def subtotal(self):
        return self.count * self.each


@dataclass
class Estimate:
    block: str
    kit: str
    terms: list
    width: float
    height: float
    devices: float
    packing_factor: float

    @property
    def total(self):
        return sum(term.subtotal for term in self.terms)


def rules(kit):
    try:
        return kit.AREA_MOS, kit.AREA_RESISTOR, kit.AREA_FLOORPLAN
    except AttributeError:
        raise AreaError(f"kit {kit.NAME} has no area model rules")


def finger_pitch(l, nf, mos):
    """Return the pitch of one finger in a unit of nf fingers (um)."""
    length = max(l, mos["min_pitch_l"]) if nf > 1 else l
    return length + mos["sd_strip"]


def finger_height(kind, wf, l, nf, mos):
    """Return the drawn height of a finger of width wf, gate heads included (um)."""
    head = mos["gate_head"][kind]
    both = nf > 1 and l < mos["both_heads_below_l"]
    return wf + head + (head if both else mos["gate_end"])


def unit_footprint(kind, wf, l, nf, mos):
    """Return the drawn width and height of a unit of nf fingers (um)."""
    return nf * finger_pitch(l, nf, mos) + mos["end_strip"], finger_height(kind, wf, l, nf, mos)


def piece_footprint(w, l, resistor):
    """Return the drawn width and length of a resistor piece with heads and implant (um)."""
    width = max(w + 2 * resistor["implant_across"], resistor["implant_min_w"])
    return width, l + 2 * resistor["head"] + 2 * resistor["implant_along"]


def length(number):
    return f"{number:.3f}".rstrip("0").rstrip(".")


def units(topology, sizing):
    """Split the devices into the units the floorplan places, pairs in two halves."""
    found = []
    for device in blocks.mosfets(topology, sizing):
        finger_w = device["w"] / device["nf"]
        if device["group"] != PAIR_GROUP:
            found.append(dict(device, wf=finger_w, column=(device["group"], device["gate"])))
            continue
        if device["nf"] < 2:
            raise AreaError(f"{device['name']} has {device['nf']} finger, and a CSDA pair"
                            f" device needs two to be split into its two halves")
        larger = (device["nf"] + 1) // 2
        for half, fingers in (("left", larger), ("right", device["nf"] - larger)):
            found.append(dict(device, wf=finger_w, nf=fingers,
                              column=(device["group"], device["gate"], half)))
    return found


def add(terms, name, each):
    """Count one more of a term, keyed by its name and size."""
    key = (name, round(each, 9))
    if key in terms:
        terms[key].count += 1
    else:
        terms[key] = Term(name, 1, each)


def estimate(block, kit_name, sizing=None, base=None):
    """Return the drawn-area estimate of a block on a kit, with its terms (um2)."""
    kit = kits.load(kit_name)
    mos, resistor, plan = rules(kit)
    topology = blocks.load_topology(block, base)
    if sizing is None:
        sizing = blocks.load_sizing(block, kit_name, base)
    else:
        blocks.check_sizing(sizing, kit, "sizing")

    # Sum the MOS fingers and end strips unit by unit
    fingers, strips, columns = {}, {}, {}
    heights = {"n": 0.0, "p": 0.0}
    for unit in units(topology, sizing):
        kind, nf = unit["type"], unit["nf"]
        pitch = finger_pitch(unit["l"], nf, mos)
        height = finger_height(kind, unit["wf"], unit["l"], nf, mos)
        shown = f"{kind} fingers, {unit['group']} ({length(pitch)} x {length(height)} um)"
        for _ in range(nf):
            add(fingers, shown, pitch * height)
        add(strips, f"{kind} end strips, {unit['group']}"
                    f" ({length(mos['end_strip'])} x {length(height)} um)",
            mos["end_strip"] * height)
        unit_width = nf * pitch + mos["end_strip"]
        columns[unit["column"]] = max(columns.get(unit["column"], 0.0), unit_width)
        heights[kind] = max(heights[kind], height)

    # Sum the resistor pieces, dummies apart
    pieces = {}
    row_width, row_height, count = 0.0, 0.0, 0
    for piece in blocks.string_pieces(topology, sizing, kit.RESISTOR_W):
        across, along = piece_footprint(piece["w"], piece["l"], resistor)
        kind = "dummy pieces" if piece["dummy"] else "resistor pieces"
        add(pieces, f"{kind}, {piece['group']} ({length(across)} x {length(along)} um)",
            across * along)
        row_width += piece["w"]
        row_height = max(row_height, piece["l"] + 2 * resistor["head"])
        count += 1
    row_width += max(count - 1, 0) * plan["res_spacing"]
    devices = sum(term.subtotal for group in (fingers, strips, pieces)
                  for term in group.values())

    # Place the columns across the MOS rows: TIA, channel, CSDA, channel, TIA.
    # Each channel holds channel_columns drops at column_pitch between the CSDA
    # ring and a TIA ring, and runs from the p ring down to the vss rail.
    tia = [span for column, span in columns.items() if column[0] == TIA_GROUP]
    csda = [span for column, span in columns.items() if column[0] != TIA_GROUP]
    csda_span = sum(csda) + len(csda) * plan["riser_gap"] + 2 * plan["ring_to_riser"]
    tia_spans = [width + plan["tia_inner"] + plan["tia_outer"] for width in tia]
    channel_span = 2 * plan["ring_to_riser"] + (plan["channel_columns"] - 1) * plan["column_pitch"]
    mos_width = (csda_span + len(tia) * channel_span + sum(tia_spans)
                 + 2 * plan["ring_to_sub"])
    core_width = max(mos_width, row_width + 2 * plan["res_row_side"])

    # Stack the rows: vdd rail, p row in its rings, n row, vss rail, string
    # channel, resistor row
    ring_height = heights["p"] + 2 * plan["ring_clearance"]
    channel_height = (ring_height + plan["row_bridge"] + heights["n"]
                      + plan["ring_clearance"] + plan["rail_bottom"])
    core_height = (max(plan["rail_top"], plan["ring_to_sub"]) + channel_height
                   + plan["string_channel"] + row_height + plan["row_bottom"])
    outer = plan["tap_w"] / 2 + plan["tap_implant"]
    width, height = core_width + 2 * outer, core_height + 2 * outer

    # Count the rings and channels
    tap = plan["tap_w"]
    band = tap + plan["tap_implant"]
    rings = {}
    add(rings, f"substrate ring ({length(band)} um band)",
        width * height - (width - 2 * band) * (height - 2 * band))
    for span in tia_spans:
        add(rings, f"n-well ring, tia ({length(span)} x {length(ring_height)} um)",
            2 * (span + ring_height) * tap)
    add(rings, f"n-well ring, csda ({length(csda_span)} x {length(ring_height)} um)",
        2 * (csda_span + ring_height) * tap)
    rings = list(rings.values())
    channels = [
        Term(f"routing channel, TIA to CSDA ({length(channel_span - tap)} x"
             f" {length(channel_height)} um)", len(tia), (channel_span - tap) * channel_height),
        Term(f"string channel ({length(core_width - tap)} x {length(plan['string_channel'])} um)",
             1, (core_width - tap) * plan["string_channel"]),
    ]

    # Leave the rest of the box to packing. The factor holds what the floorplan
    # adds to the devices besides rings and channels (riser gaps, clearances to
    # the rings, rails, the met2 bridge, and the space beside the narrower of
    # the MOS and resistor rows), so it follows the sizing.
    parts = devices + sum(term.subtotal for term in rings + channels)
    packing = width * height - parts
    if packing < 0:
        raise AreaError(f"the floorplan of {block} on {kit_name} ({width:.3f} x {height:.3f} um)"
                        f" is smaller than its parts ({parts:.1f} um2)")
    factor = (devices + packing) / devices
    terms = (list(fingers.values()) + list(strips.values()) + list(pieces.values())
             + [Term(f"packing, factor {factor:.3f} over the devices", 1, packing)]
             + rings + channels)
    return Estimate(block, kit_name, terms, width, height, devices, factor)


def report_lines(result):
    """Return the terms of an estimate as a markdown table, then its floorplan."""
    lines = ["| Term | Count | Each (um2) | Subtotal (um2) |", "|---|---:|---:|---:|"]
    for term in result.terms:
        lines.append(f"| {term.name} | {term.count} | {term.each:.3f} | {term.subtotal:.2f} |")
    lines.append(f"| total | | | {result.total:.1f} |")
    lines.append("")
    lines.append(f"The floorplan of {result.block} on {result.kit} is {result.width:.3f} x"
                 f" {result.height:.3f} um, and its packing factor is"
                 f" {result.packing_factor:.3f} over {result.devices:.1f} um2 of drawn devices.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wood.area")
    parser.add_argument("--block", default="twin_tia")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        result = estimate(args.block, args.kit)
    except (AreaError, blocks.BlockError, kits.KitError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
