"""Area model bench"""

import argparse
import glob
import math
import os
import re
import sys
import tomllib

from wood import area
from wood import block as blocks
from wood import kits
from wood.spice import parse, trace

KIT = "sky130"
CONFIG = "signoff/twin_tia_sky130.toml"

# SPICE scale suffixes, taken to um. A bare number is in um, as the sky130
# netlists and Magic's extraction write it.
SCALES = {"t": 1e18, "g": 1e15, "meg": 1e12, "k": 1e9, "m": 1e3, "u": 1.0, "n": 1e-3,
          "p": 1e-6, "f": 1e-9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)

# Slack on a summed width (um)
TOLERANCE = 1e-6


class BenchError(Exception):
    pass


def number(text, where):
    found = NUMBER.match(text)
    if not found:
        raise BenchError(f"{where}: '{text}' is not a number")
    value = float(found.group(1)) * SCALES.get((found.group(2) or "u").lower(), 1.0)
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{text}' is not a finite number")
    return value


def parameter(item, keys, default=None):
    """Return the first of the named parameters that an instance line sets (um or a count)."""
    for word in item.words:
        name, _, text = word.partition("=")
        if name.lower() in keys and text:
            return number(text, f"{item.name} {name}")
    if default is None:
        raise BenchError(f"{item.name} ({item.model}) has no {' or '.join(keys)}")
    return default


def empty_count():
    return {"n_fingers": 0, "p_fingers": 0, "n_width": 0.0, "p_width": 0.0,
            "n_gate": 0.0, "p_gate": 0.0, "pieces": 0}


def netlist_devices(text, cell_name, kit):
    """Return the fingers, width and gate area of each MOS type and the resistor piece
    count of a cell."""
    cell = parse.read_cell(text, cell_name)
    models = {kit.NFET.lower(): "n", kit.PFET.lower(): "p"}
    resistor = trace.piece_model(kit.RESISTOR)
    found = empty_count()
    for item in cell.elements:
        if item.kind != "x":
            continue
        copies = parameter(item, ("m",), 1.0)
        if item.model in models:
            # Fingers are nf on sky130 and ng on SG13G2
            kind = models[item.model]
            width = parameter(item, ("w",))
            found[f"{kind}_fingers"] += copies * parameter(item, ("nf", "ng"), 1.0)
            found[f"{kind}_width"] += copies * width
            found[f"{kind}_gate"] += copies * width * parameter(item, ("l",))
        elif resistor.fullmatch(item.model):
            found["pieces"] += copies
    return found


def declared_devices(topology, sizing, kit):
    """Return what the sizing declares, in the form of netlist_devices."""
    found = empty_count()
    for device in blocks.mosfets(topology, sizing):
        found[f"{device['type']}_fingers"] += device["nf"]
        found[f"{device['type']}_width"] += device["w"]
        found[f"{device['type']}_gate"] += device["w"] * device["l"]
    found["pieces"] = sum(1 for _ in blocks.string_pieces(topology, sizing, kit.RESISTOR_W))
    return found


def compare(built, declared, cell_name):
    """Raise BenchError on the first figure where the netlist and the sizing disagree."""
    words = {"n_fingers": "n fingers", "p_fingers": "p fingers", "n_width": "um of n width",
             "p_width": "um of p width", "n_gate": "um2 of n gate area",
             "p_gate": "um2 of p gate area", "pieces": "resistor pieces"}
    for key, word in words.items():
        if abs(built[key] - declared[key]) > TOLERANCE:
            raise BenchError(f"the netlist's {cell_name} holds {built[key]:g} {word}, and the"
                             f" sizing declares {declared[key]:g}")


def layout_path(config_path, cell_name):
    """Return the GDS of a cell from the [[cell]] entries of a signoff configuration."""
    try:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
    except FileNotFoundError:
        raise BenchError(f"no configuration {config_path}")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"can't read the configuration {config_path}: {error}")
    entries = [entry for entry in config.get("cell", []) if entry.get("name") == cell_name]
    if len(entries) != 1 or not entries[0].get("layout"):
        raise BenchError(f"{config_path} has {len(entries)} [[cell]] entries named {cell_name},"
                         f" and needs exactly one with a layout")
    path = os.path.expandvars(entries[0]["layout"])
    if "*" in path:
        matches = glob.glob(path)
        if len(matches) != 1:
            raise BenchError(f"the layout {path} matches {len(matches)} files, not one")
        path = matches[0]
    return path


def layout_area(path, cell_name):
    """Return the bounding box width, height and area of a cell in a GDS (um)."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise BenchError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        # Drop KLayout's own note of the file and call, which repeat the path
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        reason = re.sub(r"(,? in file: .*| in Layout\.read)$", "", reason)
        reason = reason.replace(f": {path}", "").strip() or "unreadable"
        raise BenchError(f"can't read the layout {path}: {reason}")
    if not layout.has_cell(cell_name):
        raise BenchError(f"the layout {path} has no cell {cell_name}")
    box = layout.cell(cell_name).dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise BenchError(f"cell {cell_name} in {path} has an empty bounding box")
    return box.width(), box.height(), box.width() * box.height()


def inside(base, path):
    return os.path.normpath(os.path.join(base, path))


def error_pct(model, layout):
    return abs(model - layout) / layout * 100


def run(block, config_path, kit_name, base):
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise BenchError("SIGNOFF_NETLIST is not set (run this bench through signoff)")
    kit = kits.load(kit_name)
    topology = blocks.load_topology(block, base)
    sizing = blocks.load_sizing(topology.NAME, kit_name, base)

    # Hold the netlist to the sizing
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"can't read the netlist {netlist}: {error.strerror}")
    except UnicodeDecodeError as error:
        raise BenchError(f"can't read the netlist {netlist}: {error}")
    built = netlist_devices(text, topology.NAME, kit)
    compare(built, declared_devices(topology, sizing, kit), topology.NAME)
    print(f"areamodel: {topology.NAME} holds {built['n_fingers']:g} n fingers"
          f" ({built['n_width']:g} um), {built['p_fingers']:g} p fingers"
          f" ({built['p_width']:g} um) and {built['pieces']:g} resistor pieces,"
          f" as the sizing declares", flush=True)

    # Measure the layout and the model
    path = layout_path(inside(base, config_path), topology.NAME)
    width, height, layout_um2 = layout_area(inside(base, path), topology.NAME)
    model = area.estimate(block, kit_name, sizing, base)
    print(f"areamodel: layout {width:.3f} x {height:.3f} um, model {model.width:.3f} x"
          f" {model.height:.3f} um")
    print(f"model_um2 = {model.total:.2f}")
    print(f"layout_um2 = {layout_um2:.2f}")
    print(f"error_pct = {error_pct(model.total, layout_um2):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wood.benches.areamodel")
    parser.add_argument("--block", default="twin_tia")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--base", default=".", help="project root, where config and layout"
                        " paths start (default: here)")
    args = parser.parse_args(argv)
    try:
        run(args.block, args.config, args.kit, args.base)
    except (BenchError, area.AreaError, parse.NetlistError, blocks.BlockError,
            kits.KitError) as error:
        print(f"areamodel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
