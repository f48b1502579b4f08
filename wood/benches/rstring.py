"""DC resistance of a resistor string inside a cell"""

import argparse
import re
import sys

from wood.spice import deck, parse

MOS = re.compile(r"(nfet|pfet)_01v8", re.I)
OPEN_OHMS = 1e9


class StringError(Exception):
    pass


def resistance(text, cell_name, first, last, header, folder):
    """Return the DC resistance from net first to net last with every MOS device removed."""
    try:
        cell = parse.read_cell(text, cell_name)
    except parse.NetlistError as error:
        raise StringError(str(error))

    # Keep the cell's lines but its MOS devices
    dropped = {item.line for item in cell.elements if MOS.search(item.model or "")}
    if not dropped:
        raise StringError(f"{cell_name} holds no MOS device, so it is not the cell expected")
    body = [line for number, line in enumerate(cell.lines[cell.start:cell.end + 1], cell.start)
            if number not in dropped]

    # Find the nets by base name, preferring the unsuffixed one, then the first by name
    nodes = {node for item in cell.elements if item.line not in dropped for node in item.nodes}
    nodes |= set(cell.ports)
    ends = []
    for net in (first, last):
        found = sorted((node for node in nodes if parse.base(node) == net.lower()),
                       key=lambda node: (len(node), node))
        if not found:
            raise StringError(f"{cell_name} has no net {net}")
        ends.append(found[0])

    # Bring inner ends out as ports, then measure with 0.1 V across the string
    extra = [node for node in ends if node not in cell.ports]
    body[0] = f".subckt {cell_name} " + " ".join(cell.ports + extra)

    def outside(node):
        return "probe_a" if node == ends[0] else "probe_b" if node == ends[1] else f"tie_{node}"

    probe = "xprobe " + " ".join(outside(node) for node in cell.ports + extra) + f" {cell_name}"
    ties = [f"rtie_{port} tie_{port} 0 1e12" for port in cell.ports if port not in ends]
    text_out = "\n".join([
        f"* string resistance from {first} to {last}", header, *body, probe, *ties,
        "vprobe probe_a probe_b 0.1", "rref probe_b 0 1",
        ".control", "op", "let ohms = -0.1/i(vprobe)", 'echo "ohms = $&ohms"', ".endc", ".end", ""])
    figures = deck.run(text_out, folder, "rstring")
    ohms = figures.get("ohms")
    if ohms is None:
        raise StringError("the string deck printed no resistance")
    if not 0 < ohms < OPEN_OHMS:
        raise StringError(f"no DC path from {first} to {last} ({ohms:.4g} Ohm)")
    return ohms


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wood.benches.rstring")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="twin_tia")
    parser.add_argument("--first", default="tial")
    parser.add_argument("--last", default="inl")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/rstring")
    args = parser.parse_args(argv)
    try:
        corner = deck.corners("twin_tia", "sky130")[args.corner]
        with open(args.netlist) as handle:
            text = handle.read()
        ohms = resistance(text, args.cell, args.first, args.last,
                          deck.header("sky130", corner), args.folder)
    except (OSError, KeyError, StringError, deck.DeckError) as error:
        print(f"rstring: {error}", file=sys.stderr)
        return 1
    print(f"r_{args.first}_{args.last}_ohm = {ohms:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
