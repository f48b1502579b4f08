"""Loop gain bench of the TIA feedback loops"""

import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass

import numpy as np

from wood import block as blocks
from wood import kits
from wood.spice import wrdata

BLOCK = "twin_tia"
KIT = "sky130"
SWEEP = "dec 40 1k 100G"
DECK = "loop.sp"
CELLS = "loop_cells.spice"
LOG = "loop.log"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
GROUND = {"0", "gnd"}
FAILED = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|"
    r"no such command|unable to open|^\s*undefined parameter|too (few|many) parameters",
    re.I | re.M)

# Node positions by element kind. Other kinds take every word but the name and the model.
NODES = {"r": (1, 3), "c": (1, 3), "l": (1, 3), "d": (1, 3), "v": (1, 3), "i": (1, 3),
         "b": (1, 3), "f": (1, 3), "h": (1, 3), "e": (1, 5), "g": (1, 5), "j": (1, 4)}


class LoopError(Exception):
    pass


class NetlistError(LoopError):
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


def piece_model():
    return re.compile(re.escape(kits.load(KIT).RESISTOR) + r"(_\d+p\d+)?", re.I)


def base(node):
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

    head = words_of(lines[start])[2:]
    ports = []
    for word in head:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    return Cell(name, lines, start, end, ports, elements)


def trace(cell, name, first, last):
    """Find the one res_high_po string from net first to net last, piece by piece."""
    model = piece_model()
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

    for node in nodes:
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
        raise NetlistError(f"no {kits.load(KIT).RESISTOR} string from {first} to {last}"
                           f" in {cell.name}")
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


def splice(text, name, loops):
    """Return the netlist with a probe port pair at the inverter end of each string."""
    cell = read_cell(text, name)
    strings = [trace(cell, *loop) for loop in loops]
    lines = list(cell.lines)
    taken = {node.lower() for item in cell.elements for node in item.nodes}
    taken |= {port.lower() for port in cell.ports}
    added = []
    for string in strings:
        if string.drive.lower() in (port.lower() for port in cell.ports):
            raise NetlistError(f"{string.drive} is a port of {name}, so it can't take the probe")
        probe = f"{string.name}_probe"
        while probe.lower() in taken:
            probe += "_"
        taken.add(probe.lower())
        piece = string.pieces[0]
        words = list(piece.words)
        words[1 + string.side] = probe
        lines[piece.line] = " ".join(words)
        added += [string.drive, probe]

    # Rename the cell and append the probe ports after its own
    head = words_of(lines[cell.start])
    count = len(cell.ports)
    lines[cell.start] = " ".join([head[0], probed(name), *head[2:2 + count], *added,
                                  *head[2 + count:]])
    tail = words_of(lines[cell.end])
    lines[cell.end] = f"{tail[0]} {probed(name)}" if len(tail) > 1 else tail[0]
    return "\n".join(lines) + "\n", strings


def probed(name):
    return f"{name}_probed"


def probes(name):
    """Series voltage and shunt current probes between NAME_x and NAME_y, both off."""
    return [f"vprobe_{name} {name}_x {name}_y dc 0 ac 0",
            f"iprobe_{name} 0 {name}_x dc 0 ac 0"]


def injections(names, sweep=SWEEP):
    """Control section: a voltage and a current injection into each loop in turn."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for name in names:
        saved = f"v({name}_x) v({name}_y) i(vprobe_{name})"
        lines += [
            f"* Inject into {name}",
            f"alter vprobe_{name} acmag=1",
            f"ac {sweep}",
            f"wrdata {name}_voltage.txt {saved}",
            f"alter vprobe_{name} acmag=0",
            f"alter iprobe_{name} acmag=1",
            f"ac {sweep}",
            f"wrdata {name}_current.txt {saved}",
            f"alter iprobe_{name} acmag=0",
        ]
    return lines + [".endc"]


def bench_deck(header, cells, name, strings):
    ports = " ".join(f"{string.name}_x {string.name}_y" for string in strings)
    diode = ("sky130_fd_pr__model__parasitic__diode_pd2nw area={pd_fingers*pd_finger_w*pd_finger_l}"
             " perim={2*pd_fingers*(pd_finger_w+pd_finger_l)}")
    lines = [
        f"* {name} loop bench: Tian's double injection at the inverter end of each Rf string",
        "",
        f'.include "{header}"',
        f'.include "{cells}"',
        "",
        "* Device under test, diodes and load",
        f"xdut inl ind out vdd 0 {ports} {probed(name)}",
        "vdd vdd 0 {vdd}",
        "cload out 0 {load_ff*1e-15}",
        f"xdl 0 inl {diode}",
        f"xdd 0 ind {diode}",
        "",
        "* Loop probes",
    ]
    for string in strings:
        lines += probes(string.name)
    lines += ["", *injections([string.name for string in strings]), ".end", ""]
    return "\n".join(lines)


def spiceinit(folder):
    """Write the ngspice start-up file: signoff's own if it has one, on one thread."""
    lines = SPICEINIT
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and os.path.isfile(os.path.join(given, ".spiceinit")):
        with open(os.path.join(given, ".spiceinit")) as handle:
            lines = [line.rstrip() for line in handle if line.strip()]
    lines = ["set num_threads=1"] + [line for line in lines if "num_threads" not in line]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def simulate(folder, text):
    """Run a deck in batch mode in its folder and raise LoopError on any ngspice error."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(folder, DECK), "w") as handle:
        handle.write(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise LoopError("ngspice is not on the path")
    log = os.path.join(folder, LOG)
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode:
        raise LoopError(f"ngspice exited {done.returncode} (see {log})")
    error = FAILED.search(done.stdout + done.stderr)
    if error:
        line = (done.stdout + done.stderr)[error.start():].splitlines()[0].strip()
        raise LoopError(f"ngspice: {line} (see {log})")


def read_run(path, names):
    """Return the frequency and one complex array a name from a wrdata file."""
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    try:
        data = wrdata.read(path, expected)
    except wrdata.WrdataError as error:
        raise LoopError(str(error))
    columns = [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(len(names))]
    return data[:, 0], columns


def measure(folder, name):
    """Return frequency and Tian's loop gain T from the two injections into one loop."""
    names = [f"v({name}_x)", f"v({name}_y)", f"i(vprobe_{name})"]
    frequency, (drive, load, _) = read_run(os.path.join(folder, f"{name}_voltage.txt"), names)
    other, (_, _, through) = read_run(os.path.join(folder, f"{name}_current.txt"), names)
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise LoopError(f"the two injections into {name} ran at different frequencies")
    return frequency, loop_gain(drive, load, through)


def loop_gain(drive, load, through):
    """Combine the voltage loop gain Tv and the current loop gain Ti into T.

    drive and load are the node voltages on either side of the series source under the
    voltage injection, through is its current under the current injection of 1 A into
    the drive side.
    """
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage = -drive / load
        current = (1 - through) / through
        return (voltage * current - 1) / (voltage + current + 2)


def phase_margin(frequency, gain):
    """Return the smallest phase margin over every 0 dB crossing, and its frequency."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if len(frequency) < 2 or not np.all(np.isfinite(gain)) or not np.all(gain != 0):
        raise LoopError("the loop gain holds a NaN, an infinity or a zero")
    level = 20 * np.log10(np.abs(gain))

    # Unwrap the phase and start it within half a turn of zero
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))

    above = level >= 0
    edges = np.nonzero(above[:-1] != above[1:])[0]
    if not len(edges):
        raise LoopError(f"the loop gain never crosses 0 dB from {frequency[0]:g} Hz to"
                        f" {frequency[-1]:g} Hz ({level[0]:.1f} dB to {level[-1]:.1f} dB)")
    # Interpolate each crossing in log frequency
    margins = []
    for index in edges:
        share = level[index] / (level[index] - level[index + 1])
        low, high = np.log10(frequency[index:index + 2])
        crossing = 10 ** (low + share * (high - low))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180 + math.degrees(angle), crossing))
    return min(margins)


def worse(margins):
    """Return the name and value of the smaller of the margins."""
    return min(margins.items(), key=lambda item: item[1])


def setting(key):
    value = os.environ.get(f"SIGNOFF_{key}")
    if not value:
        raise LoopError(f"SIGNOFF_{key} is not set (run this bench through signoff)")
    return value


def run():
    folder, header, netlist = setting("DIR"), setting("HEADER"), setting("NETLIST")
    if not os.path.isfile(header):
        raise LoopError(f"no header {header}")
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise LoopError(f"can't read the netlist {netlist}: {error.strerror}")
    except UnicodeDecodeError as error:
        raise LoopError(f"can't read the netlist {netlist}: {error}")

    # Find and probe the Rf strings
    topology = blocks.load_topology(BLOCK)
    loops = [(name, first, last) for name, first, last, group in topology.STRINGS
             if group == "rf"]
    spliced, strings = splice(text, topology.NAME, loops)
    for string in strings:
        names = " ".join(piece.name for piece in string.pieces)
        print(f"loop: {string.name} runs from {string.first} to {string.last} through {names},"
              f" probed between {string.drive} and {string.pieces[0].name}", flush=True)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, CELLS), "w") as handle:
        handle.write(spliced)

    # Simulate both injections into every loop
    print(f"loop: simulating at {os.environ.get('SIGNOFF_CORNER', '?')},"
          f" {os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)
    simulate(folder, bench_deck(header, CELLS, topology.NAME, strings))

    # Print each loop's margin, then the worse one
    margins, crossings = {}, {}
    for string in strings:
        margins[string.name], crossings[string.name] = phase_margin(*measure(folder, string.name))
    for name in margins:
        print(f"ugf_{name}_mhz = {crossings[name] / 1e6:.1f}")
        print(f"pm_{name}_deg = {margins[name]:.2f}")
    name, margin = worse(margins)
    print(f"loop: the worse loop is {name}")
    print(f"pm_deg = {margin:.2f}")


def main():
    try:
        run()
    except (LoopError, blocks.BlockError, kits.KitError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
