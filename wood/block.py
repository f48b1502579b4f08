"""Block topology and sizing loaders"""

import importlib.util
import math
import os
import tomllib

from wood import kits


class BlockError(Exception):
    pass


BLOCKS = ("twin_tia",)

# Sizing keys: counts are whole numbers, sizes are lengths in um
COUNTS = {"nf", "pieces"}
SIZES = {"wn", "wp", "ln", "lp", "piece_w", "piece_l"}

# Width and length keys of each device type
WIDTH_KEYS = {"n": "wn", "p": "wp"}
LENGTH_KEYS = {"n": "ln", "p": "lp"}
RESISTOR_KEYS = {"piece_w", "piece_l", "pieces"}

# Slack for sizes written in decimal (um)
TOLERANCE = 1e-9


def root():
    return os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def block_dir(block, base=None):
    if block not in BLOCKS:
        raise BlockError(f"unknown block '{block}' (known: {', '.join(BLOCKS)})")
    return os.path.join(base or root(), "blocks", block)


def load_topology(block, base=None):
    path = os.path.join(block_dir(block, base), "topology.py")
    spec = importlib.util.spec_from_file_location(f"wood_block_{block}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_sizing(block, kit, base=None):
    """Read a block's sizing file on a kit and check every value in it."""
    path = os.path.join(block_dir(block, base), f"sizing_{kit}.toml")
    return read_sizing(path, kits.load(kit), os.path.relpath(path, base or root()))


def read_sizing(path, kit, shown=None, what="sizing file"):
    """Read a sizing file from any path and check every value in it against KIT.

    SHOWN names the file in messages (default PATH), and WHAT names its role.
    """
    shown = shown or path
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise BlockError(f"no {what} {shown}")
    except IsADirectoryError:
        raise BlockError(f"the {what} {shown} is a folder")
    except OSError as error:
        raise BlockError(f"can't read {shown}: {error.strerror}")
    try:
        sizing = tomllib.loads(data.decode("utf-8"))
    except UnicodeDecodeError:
        raise BlockError(f"{shown} is not a text file")
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"garbled {what} {shown}: {error}")
    check_sizing(sizing, kit, shown)
    return sizing


def shown_value(number):
    return f'"{number}"' if isinstance(number, str) else repr(number)


def check_sizing(sizing, kit, path):
    """Raise BlockError on the first value that the kit cannot draw."""
    for group, table in sizing.items():
        if not isinstance(table, dict):
            raise BlockError(f"{path}: {group} = {shown_value(table)} is not a table of sizes")
        for key, number in table.items():
            where = f"{path}: {group}.{key} = {shown_value(number)}"
            if key == "l" and not RESISTOR_KEYS & set(table):
                raise BlockError(f"{where} is one length for both device types, give"
                                 f" {group}.ln and {group}.lp (n and p lengths) in its place")
            if key not in COUNTS and key not in SIZES:
                raise BlockError(f"{where} is not a sizing key"
                                 f" (known: {', '.join(sorted(COUNTS | SIZES))})")
            if key in COUNTS and (type(number) is not int or number < 1):
                raise BlockError(f"{where} must be a whole number of 1 or more")
            if key in SIZES and (type(number) not in (int, float) or not math.isfinite(number)
                                 or number <= 0):
                raise BlockError(f"{where} must be a finite length above 0 um")

        # Hold each size to the kit's own minimum
        where = f"{path}: {group}"
        for key in ("ln", "lp"):
            if key in table and table[key] < kit.MOS_MIN_L - TOLERANCE:
                raise BlockError(f"{where}.{key} = {table[key]!r} is below the kit's"
                                 f" {kit.MOS_MIN_L} um")
        for key in ("wn", "wp"):
            if key in table:
                fingers = table.get("nf", 1)
                if table[key] / fingers < kit.MOS_MIN_FINGER_W - TOLERANCE:
                    raise BlockError(
                        f"{where}.{key} = {table[key]!r} gives {table[key] / fingers:.4g} um a"
                        f" finger over nf = {fingers}, below the kit's {kit.MOS_MIN_FINGER_W} um")
        if "piece_w" in table and kit.RESISTOR_WIDTHS and not any(
                abs(table["piece_w"] - width) < TOLERANCE for width in kit.RESISTOR_WIDTHS):
            raise BlockError(f"{where}.piece_w = {table['piece_w']!r} is not a kit resistor width"
                             f" ({', '.join(map(str, kit.RESISTOR_WIDTHS))} um)")
        if "piece_w" in table and table["piece_w"] < kit.RESISTOR_MIN_W - TOLERANCE:
            raise BlockError(f"{where}.piece_w = {table['piece_w']!r} is below the kit's"
                             f" {kit.RESISTOR_MIN_W} um")
        if "piece_l" in table and table["piece_l"] < kit.RESISTOR_MIN_L - TOLERANCE:
            raise BlockError(f"{where}.piece_l = {table['piece_l']!r} is below the kit's"
                             f" {kit.RESISTOR_MIN_L} um")


def value(sizing, group, key):
    try:
        return sizing[group][key]
    except KeyError:
        raise BlockError(f"sizing has no {group}.{key}")


def mosfets(topology, sizing):
    """Yield each MOS device with its nets and drawn size."""
    for name, kind, drain, gate, source, body, group in topology.MOSFETS:
        width = value(sizing, group, WIDTH_KEYS[kind])
        yield {
            "name": name, "type": kind, "group": group,
            "drain": drain, "gate": gate, "source": source, "body": body,
            "w": float(width), "l": float(value(sizing, group, LENGTH_KEYS[kind])),
            "nf": int(value(sizing, group, "nf")),
        }


def string_pieces(topology, sizing, default_width=None):
    """Yield every resistor piece, string by string, then the dummies."""

    def width(group):
        found = sizing.get(group, {}).get("piece_w", default_width)
        if found is None:
            raise BlockError(f"sizing has no {group}.piece_w")
        return float(found)

    for name, first, last, group in topology.STRINGS:
        count = int(value(sizing, group, "pieces"))
        if count < 1:
            raise BlockError(f"string {name} has {count} pieces")
        length = float(value(sizing, group, "piece_l"))
        nets = [first] + [f"{name}_{index}" for index in range(1, count)] + [last]
        for index in range(count):
            yield {
                "name": f"{name}{index}", "string": name, "group": group,
                "a": nets[index], "b": nets[index + 1], "l": length,
                "w": width(group), "dummy": False,
            }
    for name, group, count in getattr(topology, "DUMMIES", []):
        length = float(value(sizing, group, "piece_l"))
        for index in range(count):
            yield {
                "name": f"{name}{index}", "string": name, "group": group,
                "a": topology.RESISTOR_BODY, "b": topology.RESISTOR_BODY,
                "l": length, "w": width(group), "dummy": True,
            }
