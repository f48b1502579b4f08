"""Bench deck runner for the project's own tests"""

import os
import re
import tomllib

from wood import block as blocks
from wood import kits
from wood.spice import ngspice

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.I | re.M)


class DeckError(Exception):
    pass


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DeckError(f"can't read the {what} {path}: {error}")


def limits(block, kit_name, base=None):
    """Return the locked limits of a block on a kit."""
    path = os.path.join(base or blocks.root(), "signoff", f"{block}_{kit_name}.limits.toml")
    return read_toml(path, "locked limits")


def config(block, kit_name, base=None):
    """Return the sign-off configuration of a block on a kit."""
    path = os.path.join(base or blocks.root(), "signoff", f"{block}_{kit_name}.toml")
    return read_toml(path, "sign-off configuration")


def corners(block, kit_name, base=None):
    """Return the locked corners of a block on a kit, by name."""
    return {corner["name"]: corner for corner in limits(block, kit_name, base)["corner"]}


def spice_includes(block, kit_name, base=None):
    """Return the files that a block's sign-off configuration adds to every simulation."""
    top = base or blocks.root()
    found = config(block, kit_name, base)
    return [os.path.join(top, name) for name in found.get("spice", {}).get("include", [])]


def header(kit_name, corner, temp=None, block="twin_tia", base=None, sample=None,
           mismatch=False):
    """Return model includes, temperature, parameters and bench includes for one corner.

    SAMPLE, a mismatch seed, turns the kit's mismatch on and seeds the draw as
    signoff's sample runs do. MISMATCH turns it on with no seed line, for a process
    of several samples that seeds each one with setseed.
    """
    kit = kits.load(kit_name)
    lines = kit.model_includes(
        corner["process"], corner.get("res", "typical"), corner.get("cap", "typical"),
        mismatch=mismatch or sample is not None)

    # Every reset applies the seed option again, which would undo a later setseed, so a
    # process of several samples must go without it
    if sample is not None:
        lines.append(f".option seed={sample}")
    lines.append(f".temp {corner['temp'] if temp is None else temp}")
    lines.append(f".param vdd={corner['vdd']}")
    for name, number in corner.get("params", {}).items():
        lines.append(f".param {name}={number}")
    lines += [f'.include "{path}"' for path in spice_includes(block, kit_name, base)]
    return "\n".join(lines)


def spiceinit(kit_name):
    """Return the start-up lines that a kit's models need."""
    return kits.load(kit_name).spiceinit()


def run(deck_text, folder, name="run", init=()):
    """Run one deck in batch mode in its own folder and return its figures."""
    try:
        output = ngspice.run(folder, deck_text, name, init)
    except ngspice.RunError as error:
        raise DeckError(str(error))
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                path = os.path.join(folder, f"{name}.sp")
                raise DeckError(f"unparsed figure in {path}: {line.strip()}")
    return figures


def bench(block, bench_name, cell_text, header_text, folder, init=()):
    """Run a committed bench deck on a given cell netlist."""
    benches = os.path.join(blocks.block_dir(block), "benches")
    with open(os.path.join(benches, f"{bench_name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)

    # Point includes at the deck's own folder, as signoff reads them
    body = INCLUDE.sub(lambda match: f'.include "{os.path.join(benches, match.group(1))}"', body)
    text = "\n".join([title, header_text, cell_text, body])
    return run(text, folder, bench_name, init)
