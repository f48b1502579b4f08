"""Supply drop at the transistor sources"""

import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from wood import block as blocks  # noqa: E402
from wood import kits  # noqa: E402
from wood.spice import deck, ngspice  # noqa: E402

BLOCK = "twin_tia"
CONFIG = "twin_tia_sky130"
NETLIST = os.path.join(ROOT, "build", "signoff", CONFIG, "netlists", f"{BLOCK}.spice")
WORK = os.path.join(ROOT, "build", "supply_drop")
SUPPLY = {"p": "vdd", "n": "vss"}
OTHER = re.compile(r"res|cap|diode|ind|bjt|pnp|npn", re.I)
PARAMETER = re.compile(r"^\w+=\S+$")
VOLTAGE = re.compile(r"^\s*v_(\d+)\s*=\s*(\S+)\s*$", re.M)


class DropError(Exception):
    pass


def net_of(node):
    """Return the net of an extracted node name (vdd__label9xt37, vdd.t3 or vdd)."""
    if "__" in node:
        return node.split("__", 1)[0]
    return node.split(".", 1)[0]


def mos_type(model):
    """Return n or p for a MOS model name, None for any other device."""
    name = model.lower()
    if "nfet" in name or "nmos" in name:
        return "n"
    if "pfet" in name or "pmos" in name:
        return "p"
    return None


def logical_lines(text):
    """Yield (line number, line) with continuation lines joined."""
    number, current = 0, None
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and current is not None:
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield number, current
        number, current = index, line
    if current is not None:
        yield number, current


def read_cell(path, name, ports):
    """Return the cell's subcircuit text and its MOS devices from an extracted netlist.

    Each device is a dict of name, type, drain, gate, source, body and model, with
    drain and source as written. A line that is not a device of the known form
    raises DropError.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DropError(f"can't read the netlist {path}: {error.strerror}")

    # Find the cell
    body, found, inside = [], False, False
    for number, line in logical_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if words[2:] != list(ports):
                raise DropError(f"{path}:{number}: {name} has the ports {' '.join(words[2:])},"
                                f" not {' '.join(ports)}")
            found, inside = True, True
            continue
        if inside and keyword == ".ends":
            inside = False
            continue
        if inside:
            body.append((number, words))
    if not found:
        raise DropError(f"{path}: no subcircuit {name}")
    if inside:
        raise DropError(f"{path}: subcircuit {name} has no .ends")

    # Read the devices
    devices = []
    for number, words in body:
        first = words[0][0].lower()
        if first in "rc" and len(words) >= 4:
            continue
        if first not in "xm":
            raise DropError(f"{path}:{number}: unparsed line: {' '.join(words)}")
        model_at = next((index for index, word in enumerate(words[1:], 1)
                         if "=" in word), len(words)) - 1
        if model_at < 2 or not all(PARAMETER.match(word) for word in words[model_at + 1:]):
            raise DropError(f"{path}:{number}: unparsed device line: {' '.join(words)}")
        kind = mos_type(words[model_at])
        if kind is None and OTHER.search(words[model_at]):
            continue
        if kind is None:
            raise DropError(f"{path}:{number}: unparsed device line: {' '.join(words)}")
        nodes = words[1:model_at]
        if len(nodes) != 4:
            raise DropError(f"{path}:{number}: MOS device {words[0]} has {len(nodes)} nodes,"
                            f" not 4: {' '.join(words)}")
        devices.append(dict(name=words[0], type=kind, drain=nodes[0], gate=nodes[1],
                            source=nodes[2], body=nodes[3], model=words[model_at]))
    if not devices:
        raise DropError(f"{path}: subcircuit {name} holds no MOS device")
    cell = "\n".join(line for _, line in logical_lines(text))
    return cell, devices


def supply_terminal(device):
    """Return the node of the device that sits on its supply net, or None."""
    supply = SUPPLY[device["type"]]
    for node in (device["source"], device["drain"]):
        if net_of(node) == supply:
            return node
    return None


def probe(node, ports):
    """Return the ngspice vector of an inner node of xdut, or of the node a port drives."""
    if node in ports:
        return {"vdd": "v(vdd)", "vss": "0"}.get(node, f"v({node})")
    return f"v(xdut.{node})"


def deck_text(kit_name, corner, temp, cell, nodes, ports):
    """Return the operating point deck in the ac bench's fixture."""
    benches = os.path.join(blocks.block_dir(BLOCK), "benches")
    lines = [f"* {BLOCK} supply drop at {corner['name']}, {temp} C, generated by"
             f" bench/supply_drop.py",
             deck.header(kit_name, corner, temp, BLOCK),
             cell,
             f"xdut {' '.join(ports[:3])} vdd 0 {BLOCK}",
             f'.include "{os.path.join(benches, "fixture.inc")}"',
             "il inl 0 dc 0",
             "id ind 0 dc 0",
             ".control",
             "op",
             "let v_0 = v(vdd)"]
    for index, node in enumerate(nodes, 1):
        lines.append(f"let v_{index} = {probe(node, ports)}")
    for index in range(len(nodes) + 1):
        lines.append(f'echo "v_{index} = $&v_{index}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def drops(devices, voltages):
    """Return (device, supply node, drop in V) for every device on a supply net."""
    vdd = voltages["vdd"]
    result = []
    for device in devices:
        node = supply_terminal(device)
        if node is None:
            continue
        if device["type"] == "p":
            value = vdd - voltages[node]
        else:
            value = voltages[node] - voltages.get("vss", 0.0)
        result.append((device, node, value))
    return result


def worst(rows):
    """Return the row of the greatest drop, the first of equals."""
    if not rows:
        raise DropError("no MOS device has a terminal on vdd or vss")
    best = rows[0]
    for row in rows[1:]:
        if row[2] > best[2]:
            best = row
    return best


def measure(netlist, kit_name, corner_name, temp, work):
    """Simulate the operating point and return the drop rows."""
    kit = kits.load(kit_name)
    topology = blocks.load_topology(BLOCK)
    ports = list(topology.PORTS)
    corners = deck.corners(BLOCK, kit_name)
    if corner_name not in corners:
        raise DropError(f"unknown corner {corner_name}; the limits name {', '.join(corners)}")
    corner = corners[corner_name]
    if temp is None:
        temp = corner["temp"]
    cell, devices = read_cell(netlist, topology.NAME, ports)

    # Probe every supply terminal once
    nodes = []
    for device in devices:
        node = supply_terminal(device)
        if node is not None and node not in nodes and node not in ("vdd", "vss"):
            nodes.append(node)
    if not any(supply_terminal(device) for device in devices):
        raise DropError(f"{netlist}: no MOS device has a terminal on vdd or vss")

    # Run the operating point
    folder = os.path.join(work, f"{corner_name}_{temp}")
    text = deck_text(kit_name, corner, temp, cell, nodes, ports)
    try:
        output = ngspice.run(folder, text, "drop", kit.spiceinit())
    except ngspice.RunError as error:
        raise DropError(f"simulation failed: {error}")
    printed = {int(index): value for index, value in VOLTAGE.findall(output)}
    voltages = {"vss": 0.0}
    for index, node in enumerate(["vdd"] + nodes):
        try:
            value = float(printed[index])
        except (KeyError, ValueError):
            raise DropError(f"simulation failed: no voltage of {node} in {folder}/drop.log")
        if not math.isfinite(value):
            raise DropError(f"simulation failed: the voltage of {node} is {value}")
        voltages[node] = value
    return drops(devices, voltages), corner_name, temp


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="bench/supply_drop.py",
        description="Supply drop at the MOS sources of the extracted cell")
    parser.add_argument("--netlist", default=NETLIST,
                        help="extracted cell netlist (default: signoff's, %(default)s)")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", default="ff_rlow")
    parser.add_argument("--temp", type=float, help="temperature in C (default: the corner's own)")
    parser.add_argument("--limit-mv", type=float,
                        help="exit 1 when the worst drop is above this")
    parser.add_argument("--work", default=WORK)
    args = parser.parse_args(argv)

    try:
        kits.load(args.kit)
        rows, corner, temp = measure(args.netlist, args.kit, args.corner, args.temp, args.work)
    except (DropError, kits.KitError, blocks.BlockError, deck.DeckError) as error:
        print(f"supply_drop: error: {error}", file=sys.stderr)
        return 2

    # Print each device, then the worst
    print(f"supply drop of {args.netlist} at {corner}, {temp:g} C")
    print(f"{'device':<8} {'type':<4} {'supply terminal':<32} {'drop_mv':>9}")
    for device, node, value in rows:
        print(f"{device['name']:<8} {device['type']:<4} {node:<32} {value * 1000:9.3f}")
    device, node, value = worst(rows)
    print(f"worst_mv = {value * 1000:.3f} at {device['name']} ({device['type']}, {node})")
    if args.limit_mv is not None and value * 1000 > args.limit_mv:
        print(f"supply_drop: the worst drop {value * 1000:.3f} mV is above {args.limit_mv:g} mV")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
