"""Loop gain bench of the TIA feedback loops"""

import argparse
import math
import os
import sys

import numpy as np

from wood import block as blocks
from wood import kits
from wood.spice import ngspice, parse, trace, wrdata

BLOCK = "twin_tia"
KIT = "sky130"
SWEEP = "dec 40 1k 100G"
NAME = "loop"
CELLS = "loop_cells.spice"
FIXTURE = "fixture.inc"


class LoopError(Exception):
    pass


def splice(text, name, loops, kit=KIT):
    """Return the netlist with a probe port pair at the inverter end of each string."""
    cell = parse.read_cell(text, name)
    resistor = kits.load(kit).RESISTOR
    strings = [trace.string(cell, *loop, resistor) for loop in loops]
    lines = list(cell.lines)
    taken = {node.lower() for item in cell.elements for node in item.nodes}
    taken |= {port.lower() for port in cell.ports}
    added = []
    for string in strings:
        if string.drive.lower() in (port.lower() for port in cell.ports):
            raise parse.NetlistError(f"{string.drive} is a port of {name},"
                                     f" so it can't take the probe")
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
    head = parse.words_of(lines[cell.start])
    count = len(cell.ports)
    lines[cell.start] = " ".join([head[0], probed(name), *head[2:2 + count], *added,
                                  *head[2 + count:]])
    tail = parse.words_of(lines[cell.end])
    lines[cell.end] = f"{tail[0]} {probed(name)}" if len(tail) > 1 else tail[0]
    return "\n".join(lines) + "\n", strings


def probed(name):
    return f"{name}_probed"


def probes(name):
    """Series voltage and shunt current probes between NAME_x and NAME_y, both off."""
    return [f"vprobe_{name} {name}_x {name}_y dc 0 ac 0",
            f"iprobe_{name} 0 {name}_x dc 0 ac 0"]


def injections(names, sweep=SWEEP, suffix=""):
    """Control section: a voltage and a current injection into each loop in turn.

    SUFFIX goes on the names of the files written, one set a trial in a batch.
    """
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for name in names:
        saved = f"v({name}_x) v({name}_y) i(vprobe_{name})"
        lines += [
            f"* Inject into {name}",
            f"alter vprobe_{name} acmag=1",
            f"ac {sweep}",
            f"wrdata {name}_voltage{suffix}.txt {saved}",
            f"alter vprobe_{name} acmag=0",
            f"alter iprobe_{name} acmag=1",
            f"ac {sweep}",
            f"wrdata {name}_current{suffix}.txt {saved}",
            f"alter iprobe_{name} acmag=0",
        ]
    return lines + [".endc"]


def bench_deck(header, cells, name, strings):
    ports = " ".join(f"{string.name}_x {string.name}_y" for string in strings)
    fixture = os.path.join(blocks.block_dir(BLOCK), "benches", FIXTURE)
    lines = [
        f"* {name} loop bench: Tian's double injection at the inverter end of each Rf string",
        "",
        f'.include "{header}"',
        f'.include "{cells}"',
        "",
        "* Device under test with its supply, load and diodes",
        f"xdut inl ind out vdd 0 {ports} {probed(name)}",
        f'.include "{fixture}"',
        "",
        "* Loop probes",
    ]
    for string in strings:
        lines += probes(string.name)
    lines += ["", *injections([string.name for string in strings]), ".end", ""]
    return "\n".join(lines)


def simulate(folder, text):
    """Run a deck in batch mode in its folder and raise LoopError on any ngspice error."""
    try:
        ngspice.run(folder, text, NAME)
    except ngspice.RunError as error:
        raise LoopError(str(error))


def read_run(path, names):
    """Return the frequency and one complex array a name from a wrdata file."""
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    try:
        data = wrdata.read(path, expected)
    except wrdata.WrdataError as error:
        raise LoopError(str(error))
    columns = [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(len(names))]
    return data[:, 0], columns


def measure(folder, name, suffix=""):
    """Return frequency and Tian's loop gain T from the two injections into one loop."""
    names = [f"v({name}_x)", f"v({name}_y)", f"i(vprobe_{name})"]
    frequency, (drive, load, _) = read_run(
        os.path.join(folder, f"{name}_voltage{suffix}.txt"), names)
    other, (_, _, through) = read_run(os.path.join(folder, f"{name}_current{suffix}.txt"), names)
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
    if gain[0].real <= 0:
        raise LoopError(f"the loop gain at {frequency[0]:g} Hz is {gain[0]:.4g}, with a real"
                        f" part that is not positive (no negative feedback)")
    level = 20 * np.log10(np.abs(gain))

    # Unwrap the phase, which starts within a quarter turn of zero
    phase = np.unwrap(np.angle(gain))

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
        margin = 180 + math.degrees(angle)
        if not 0 <= margin <= 180:
            raise LoopError(f"the phase margin at {crossing / 1e6:.4g} MHz is {margin:.2f} deg,"
                            f" outside 0 to 180 deg")
        margins.append((margin, crossing))
    return min(margins)


def worse(margins):
    """Return the name and value of the smaller of the margins."""
    return min(margins.items(), key=lambda item: item[1])


def setting(key):
    value = os.environ.get(f"SIGNOFF_{key}")
    if not value:
        raise LoopError(f"SIGNOFF_{key} is not set (run this bench through signoff)")
    return value


def run(kit=KIT):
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
    spliced, strings = splice(text, topology.NAME, loops, kit)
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
        try:
            margin, crossing = phase_margin(*measure(folder, string.name))
        except LoopError as error:
            raise LoopError(f"{string.name}: {error}")
        margins[string.name], crossings[string.name] = margin, crossing
    for name in margins:
        print(f"ugf_{name}_mhz = {crossings[name] / 1e6:.1f}")
        print(f"pm_{name}_deg = {margins[name]:.2f}")
    name, margin = worse(margins)
    print(f"loop: the worse loop is {name}")
    print(f"pm_deg = {margin:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wood.benches.loop")
    parser.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)
    try:
        run(args.kit)
    except (LoopError, parse.NetlistError, blocks.BlockError, kits.KitError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
