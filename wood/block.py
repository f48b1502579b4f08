"""Block topology and sizing loaders"""

import importlib.util
import os
import tomllib


class BlockError(Exception):
    pass


BLOCKS = ("twin_tia",)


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
    path = os.path.join(block_dir(block, base), f"sizing_{kit}.toml")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise BlockError(f"no sizing file {os.path.relpath(path, base or root())}")
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"garbled sizing file {path}: {error}")


def value(sizing, group, key):
    try:
        return sizing[group][key]
    except KeyError:
        raise BlockError(f"sizing has no {group}.{key}")


def mosfets(topology, sizing):
    """Yield each MOS device with its nets and drawn size."""
    for name, kind, drain, gate, source, body, group in topology.MOSFETS:
        width = value(sizing, group, "wn" if kind == "n" else "wp")
        yield {
            "name": name, "type": kind, "group": group,
            "drain": drain, "gate": gate, "source": source, "body": body,
            "w": float(width), "l": float(value(sizing, group, "l")),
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
