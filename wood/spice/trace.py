"""Resistor string tracer"""

import re
from collections import defaultdict
from dataclasses import dataclass

from wood.spice.parse import NetlistError, base

GROUND = {"0", "gnd"}


@dataclass
class String:
    name: str
    first: str
    last: str
    pieces: list
    side: int

    @property
    def drive(self):
        return self.pieces[0].words[1 + self.side]


def piece_model(resistor):
    """Match the kit's resistor and its width-binned variants (res_high_po_0p35)."""
    return re.compile(re.escape(resistor) + r"(_\d+p\d+)?", re.I)


def string(cell, name, first, last, resistor):
    """Find the one string of resistor pieces from net first to net last, piece by piece."""
    model = piece_model(resistor)
    nodes = {node.lower() for item in cell.elements for node in item.nodes}
    nodes |= {port.lower() for port in cell.ports}
    for net in (first, last):
        if not any(base(node) == net for node in nodes):
            raise NetlistError(f"{cell.name} has no net {net}")

    # Group the pieces of each net, joined by name and by wire resistors
    parent = {}

    def find(key):
        parent.setdefault(key, key)
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    def join(one, other):
        parent[find(one)] = find(other)

    for node in sorted(nodes):
        join(node, ("net", base(node)))
    pieces, busy = [], set()
    for item in cell.elements:
        ends = [node.lower() for node in item.nodes]
        if item.kind == "r":
            if not GROUND & set(ends):
                join(*ends)
        elif item.kind == "x" and model.fullmatch(item.model):
            if len(ends) != 3:
                raise NetlistError(f"{item.name} has {len(ends)} nodes, a {item.model} has 3")
            pieces.append(item)
        elif item.kind != "c":
            busy.update(ends)
    busy = {find(node) for node in busy}
    busy |= {find(piece.nodes[2].lower()) for piece in pieces}
    busy |= {find(port.lower()) for port in cell.ports} | {find(node) for node in GROUND & nodes}
    start, end = find(first), find(last)
    if start == end:
        raise NetlistError(f"{first} and {last} are one net in {cell.name}")

    # Map each net to the pieces that end on it
    around = defaultdict(list)
    for piece in pieces:
        one, other = (find(node.lower()) for node in piece.nodes[:2])
        if one != other:
            around[one].append(piece)
            around[other].append(piece)

    # Walk the series paths up to the second one
    found = []

    def walk(net, path, seen):
        for piece in around[net]:
            if len(found) > 1:
                return
            if piece in path:
                continue
            one, other = (find(node.lower()) for node in piece.nodes[:2])
            following = other if one == net else one
            if following == end:
                found.append(path + [piece])
            elif following not in seen and following not in busy:
                walk(following, path + [piece], seen | {following})

    walk(start, [], {start})
    if not found:
        raise NetlistError(f"no {resistor} string from {first} to {last} in {cell.name}")
    if len(found) > 1:
        raise NetlistError(f"more than one string from {first} to {last} in {cell.name}")
    path = found[0]

    # Reject a string with a tap between its pieces
    for one, other in zip(path, path[1:]):
        shared = {find(node.lower()) for node in one.nodes[:2]}
        shared &= {find(node.lower()) for node in other.nodes[:2]}
        for net in shared:
            if len(around[net]) != 2:
                raise NetlistError(f"the string from {first} to {last} branches between"
                                   f" {one.name} and {other.name}")
    side = 0 if find(path[0].nodes[0].lower()) == start else 1
    return String(name, first, last, path, side)
