"""Device list check"""

import argparse
import re
import sys
from dataclasses import dataclass, field

from wood import kits
from wood.spice import parse

# Inline comments are cut from each physical line before continuations are
# joined, because a comment left in place would swallow the lines after it
COMMENT = re.compile(r"\s+(\$\s|;).*")
VALUE = re.compile(r"^([+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*|\{.*\}|'.*')$", re.I)
VALUE_KEYS = {"r", "c", "resistance", "capacitance"}


class CheckError(Exception):
    pass


@dataclass
class Element:
    name: str
    kind: str
    model: str
    nodes: list
    line: int
    parasitic: bool = False


@dataclass
class Cell:
    name: str
    body: list = field(default_factory=list)


def garbled(number, line):
    return CheckError(f"cannot read line {number}: {line}")


# Join continuation lines, skipping comments and blank lines between them
def statements(text):
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise garbled(number, raw.strip())
            found[-1][1] += " " + line[1:].strip()
        else:
            found.append([number, line])
    return found


def element(number, line, words):
    name = words[0]
    kind = name[0].lower()
    if not kind.isalpha() or "=" in name:
        raise garbled(number, line)

    # Split nodes and model from the parameters
    positional, parameters = [], []
    for word in words:
        if parameters or "=" in word or word.lower() == "params:":
            parameters.append(word)
        else:
            positional.append(word)
    if any("=" not in word and word.lower() != "params:" for word in parameters):
        raise garbled(number, line)

    # Tell parasitic R and C from resistor and capacitor models
    if kind in "rc":
        nodes, rest = positional[1:3], positional[3:]
        keys = {word.split("=")[0].lower() for word in parameters}
        if len(nodes) < 2 or len(rest) > 2:
            raise garbled(number, line)
        if not rest and keys & VALUE_KEYS:
            return Element(name, kind, "", nodes, number, parasitic=True)
        if len(rest) == 1 and VALUE.match(rest[0]):
            return Element(name, kind, "", nodes, number, parasitic=True)
        if len(rest) == 1 or (len(rest) == 2 and VALUE.match(rest[0])):
            return Element(name, kind, rest[-1], nodes, number)
        raise garbled(number, line)

    # Read the model where the kind puts it
    least = {"x": 3, "m": 6, "d": 4}.get(kind, 3)
    if len(positional) < least:
        raise garbled(number, line)
    if kind in "xm":
        return Element(name, kind, positional[-1], positional[1:-1], number)
    if kind == "d":
        return Element(name, kind, positional[3], positional[1:3], number)
    return Element(name, kind, "", positional[1:], number)


def read(text):
    """Return the device elements of a netlist by hierarchical name, and the parasitic count."""
    cells, top, open_cells = {}, [], []
    for number, line in statements(text):
        words = parse.words_of(line)
        card = words[0].lower()
        if card == ".subckt":
            if len(words) < 2 or "=" in words[1]:
                raise garbled(number, line)
            key = words[1].lower()
            if key in cells:
                raise CheckError(f"line {number}: .subckt {words[1]} is defined twice")
            cells[key] = Cell(words[1])
            open_cells.append(key)
        elif card == ".ends":
            if not open_cells:
                raise garbled(number, line)
            open_cells.pop()
        elif card.startswith("."):
            continue
        else:
            body = cells[open_cells[-1]].body if open_cells else top
            body.append(element(number, line, words))
    if open_cells:
        raise CheckError(f".subckt {cells[open_cells[-1]].name} has no .ends")

    # Follow instances of cells defined in this file instead of judging them
    devices, reached = [], set()
    parasitics = 0

    def walk(prefix, body, chain):
        nonlocal parasitics
        for item in body:
            key = item.model.lower()
            if item.kind == "x" and key in cells:
                if key in chain:
                    raise CheckError(f"line {item.line}: {item.name} places "
                                     f"{cells[key].name} inside itself")
                reached.add(key)
                walk(f"{prefix}{item.name}/", cells[key].body, chain + (key,))
            elif item.parasitic:
                parasitics += 1
            else:
                devices.append(Element(prefix + item.name, item.kind, item.model, item.nodes,
                                       item.line))

    placed = {item.model.lower() for cell in [Cell("", top), *cells.values()]
              for item in cell.body if item.kind == "x"}
    walk("", top, ())
    for key, cell in cells.items():
        if key not in placed:
            reached.add(key)
            walk(f"{cell.name}/", cell.body, (key,))

    # Refuse a cell that no root reaches, which can only place itself
    for key, cell in cells.items():
        if key not in reached:
            raise CheckError(f".subckt {cell.name} places itself")
    return devices, parasitics


def check(path, kit_name):
    """Return the devices of a netlist, its parasitic count and the devices off the kit's list."""
    try:
        kit = kits.load(kit_name)
    except kits.KitError as error:
        raise CheckError(str(error))
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise CheckError(f"no netlist at {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")

    devices, parasitics = read(text)
    if not devices:
        raise CheckError(f"no device in {path}")
    allowed = {name.lower() for name in kit.DEVICES}
    refused = [device for device in devices if device.model.lower() not in allowed]
    return devices, parasitics, refused


def describe(device):
    what = device.model or f"{device.kind.upper()} element without a model"
    return f"refused {device.name}: {what} (line {device.line})"


def report(path, kit_name):
    """Return whether the netlist passes, and the lines that say why."""
    try:
        devices, parasitics, refused = check(path, kit_name)
    except CheckError as error:
        return False, [f"devices: FAIL {error}"]
    lines = [describe(device) for device in refused]
    if refused:
        lines.append(f"devices: FAIL {len(refused)} of {len(devices)} devices in {path} "
                     f"are not on the {kit_name} list")
        return False, lines
    lines.append(f"devices: PASS {len(devices)} devices in {path}, all on the {kit_name} list "
                 f"({parasitics} parasitic R and C)")
    return True, lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m wood.checks.devices",
        description="Check that every device of a SPICE netlist is on the kit's list.")
    parser.add_argument("netlist", help="schematic or extracted netlist")
    parser.add_argument("--kit", default="sky130", help="sky130 or sg13g2")
    args = parser.parse_args(argv)
    passed, lines = report(args.netlist, args.kit)
    for line in lines:
        print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
