"""SPICE netlist reader"""

import re
from dataclasses import dataclass

# Node positions by element kind. Other kinds take every word but the name and the model.
NODES = {"r": (1, 3), "c": (1, 3), "l": (1, 3), "d": (1, 3), "v": (1, 3), "i": (1, 3),
         "b": (1, 3), "f": (1, 3), "h": (1, 3), "e": (1, 5), "g": (1, 5), "j": (1, 4)}


class NetlistError(Exception):
    pass


@dataclass
class Element:
    line: int
    words: list
    nodes: list
    model: str

    @property
    def name(self):
        return self.words[0]

    @property
    def kind(self):
        return self.name[0].lower()


@dataclass
class Cell:
    name: str
    lines: list
    start: int
    end: int
    ports: list
    elements: list


def base(node):
    """Return a net's name without the extractor's __N suffix, in lower case."""
    return node.lower().split("__")[0]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def words_of(line):
    line = re.sub(r"\s+(\$\s|;).*", "", line)
    return re.sub(r"\s*=\s*", "=", line).split()


def element(number, words):
    positional = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        positional.append(word)
    kind = words[0][0].lower()
    if kind in NODES:
        first, last = NODES[kind]
        nodes, model = positional[first:last], ""
        short = len(nodes) < last - first
    else:
        nodes, model = positional[1:-1], positional[-1].lower()
        short = not nodes
    if short:
        raise NetlistError(f"unparsed line {number + 1}: {' '.join(words)}")
    return Element(number, list(words), nodes, model)


def read_cell(text, name):
    """Find the .subckt of a cell and parse its elements."""
    lines = logical_lines(text)
    heads = [number for number, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(heads) != 1:
        found = "no" if not heads else f"{len(heads)}"
        raise NetlistError(f"the netlist holds {found} .subckt {name}")
    start = heads[0]

    # Collect the cell's own elements and skip nested definitions
    elements, depth, end = [], 0, None
    for number in range(start + 1, len(lines)):
        words = words_of(lines[number])
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if card == ".subckt":
            depth += 1
        elif card == ".ends" and depth:
            depth -= 1
        elif card == ".ends":
            end = number
            break
        elif card.startswith("."):
            continue
        elif depth:
            continue
        elif not card[0].isalpha():
            raise NetlistError(f"unparsed line {number + 1}: {lines[number]}")
        else:
            elements.append(element(number, words))
    if end is None:
        raise NetlistError(f".subckt {name} has no .ends")

    # Ports end where the parameters begin
    head = words_of(lines[start])[2:]
    ports = []
    for word in head:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    return Cell(name, lines, start, end, ports, elements)
