"""wood layout"""

import os
import re
import subprocess
import sys
import tomllib

from wood import area
from wood import block as blocks
from wood import kits
from wood.benches import areamodel
from wood.layout import params
from wood.spice import netlist

# Magic output that marks a failed layout script
MAGIC_ERRORS = re.compile(r"error|while executing|invoked from within", re.I)

# Magic's internal grid on sky130A (um)
GRID = 0.005

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class LayoutError(Exception):
    pass


def add_arguments(parser):
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--block", default="twin_tia")
    parser.add_argument("--sizing", help="sizing file to draw (default the block's"
                        " sizing_KIT.toml)")
    parser.add_argument("--schematic", action="store_true",
                        help="also write the sizing's netlist to the schematic that"
                             " signoff's LVS reads")


def paths(block, kit_name):
    layout = os.path.join("build", "layout")
    return {
        "params": os.path.join(layout, f"{block}_{kit_name}.params.tcl"),
        "log": os.path.join(layout, f"{block}_{kit_name}.magic.log"),
        "netlist": os.path.join(layout, f"{block}_{kit_name}.spice"),
        "picture": os.path.join(layout, f"{block}_{kit_name}.png"),
        "gds": os.path.join("build", "gds", f"{block}.gds"),
    }


def script_path(block, kit_name):
    """Return the block's layout script on a kit, or refuse a kit that is not drawn yet."""
    path = os.path.join("blocks", block, "layout", f"{block}_{kit_name}.tcl")
    if not os.path.isfile(os.path.join(blocks.root(), path)):
        raise LayoutError(f"the {kit_name.upper()} cell of {block} is not laid out yet"
                          f" (there is no {path}), so there is nothing to draw")
    return path


def off_grid(number):
    return abs(number / GRID - round(number / GRID)) > 1e-6


def check_drawable(sizing, source):
    """Refuse what the checker of wood.block passes but the layout would draw wrong."""
    fingers = sizing.get(area.PAIR_GROUP, {}).get("nf")
    if fingers is not None and fingers < 2:
        raise LayoutError(f"{source}: {area.PAIR_GROUP}.nf = {fingers} cannot be drawn,"
                          f" because each CSDA pair device is split into two halves and needs"
                          f" 2 fingers or more")

    # Magic snaps every size to its grid, and LVS passes the small difference
    # within its tolerance, so an off-grid size would leave the cell and the
    # netlist apart without any failure.
    for group, table in sizing.items():
        fingers = table.get("nf", 1)
        for key, number in table.items():
            if key in ("ln", "lp", "piece_l") and off_grid(number):
                raise LayoutError(f"{source}: {group}.{key} = {number!r} is off Magic's"
                                  f" {GRID} um grid")
            if key in ("wn", "wp") and off_grid(number / fingers):
                raise LayoutError(f"{source}: {group}.{key} = {number!r} gives"
                                  f" {number / fingers:.6g} um a finger over nf = {fingers},"
                                  f" off Magic's {GRID} um grid")


def finger_widths(sizing, group):
    table = sizing.get(group, {})
    fingers = table.get("nf", 1)
    return ", ".join(f"{group}.{key} = {table[key]!r} ({table[key] / fingers:.4g} um a finger)"
                     for key in ("wn", "wp") if key in table)


def explain(log_text, sizing, topology):
    """Return a line that names the sizing values behind a known layout script error."""
    if "pair fingers are too narrow for three tracks" in log_text:
        line = (f"the CSDA pair fingers are too narrow for the three tracks routed over"
                f" them: {finger_widths(sizing, area.PAIR_GROUP)}")
        if sizing.get("csda_tail", {}).get("nf", 1) > 1:
            line += (f", and the source straps of a tail of several fingers take room"
                     f" from the tracks ({finger_widths(sizing, 'csda_tail')})")
        return line
    found = re.search(r"fingers of (\w+) are too narrow for the drain track", log_text)
    if found:
        unit = found.group(1)
        device = re.sub(r"_(left|right)$", "", unit)
        groups = [entry[6] for entry in topology.MOSFETS if entry[0] == device]
        if groups:
            return (f"the fingers of {unit} are too narrow for its drain track:"
                    f" {finger_widths(sizing, groups[0])}")
    found = re.search(r"(\w+) needs two fingers to be split", log_text)
    if found:
        return f"{found.group(1)} needs two fingers: csda_pair.nf must be 2 or more"
    return None


def schematic_path(block, kit_name):
    """Return the schematic netlist that signoff's LVS reads for the block."""
    config = os.path.join("signoff", f"{block}_{kit_name}.toml")
    try:
        with open(os.path.join(blocks.root(), config), "rb") as handle:
            entries = tomllib.load(handle).get("cell", [])
    except FileNotFoundError:
        raise LayoutError(f"no sign-off configuration {config}")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"can't read the sign-off configuration {config}: {error}")
    named = [entry for entry in entries if isinstance(entry, dict)
             and entry.get("name") == block]
    if len(named) != 1 or not isinstance(named[0].get("schematic"), str):
        raise LayoutError(f"{config} needs exactly one [[cell]] named {block} with a"
                          f" schematic path")
    return named[0]["schematic"]


def body(text):
    """Return a netlist without its title line, which names the sizing file only."""
    return text.split("\n", 1)[1] if "\n" in text else ""


def write_file(path, text):
    full = os.path.join(blocks.root(), path)
    try:
        os.makedirs(os.path.dirname(full), exist_ok=True)
        with open(full, "w") as handle:
            handle.write(text)
    except OSError as error:
        raise LayoutError(f"can't write {path}: {error.strerror}")


def remove(path):
    try:
        os.remove(os.path.join(blocks.root(), path))
    except FileNotFoundError:
        pass


def compare_schematic(text, schematic, source):
    """Say whether the schematic that LVS reads is the netlist of the drawn sizing."""
    try:
        with open(os.path.join(blocks.root(), schematic)) as handle:
            current = handle.read()
    except OSError:
        current = None
    if current is not None and body(current) == body(text):
        print(f"wood layout: LVS compares the cell with {schematic}, the netlist of {source}",
              flush=True)
        return True
    state = "is missing" if current is None else "is the netlist of another sizing"
    print(f"wood layout: {schematic}, which LVS compares the cell with, {state}; run"
          f" with --schematic to write the netlist of {source} there", file=sys.stderr)
    return False


def run_magic(script, files):
    """Run the layout script in Magic, with its output shown and kept in the log."""
    magicrc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                           "magic", "sky130A.magicrc")
    if not os.path.isfile(magicrc):
        raise LayoutError(f"no Magic start-up file {magicrc} (is PDK_ROOT set?)")
    environment = dict(os.environ, WOOD_LAYOUT_PARAMS=files["params"])
    command = ["magic", "-dnull", "-noconsole", "-rcfile", magicrc, script]
    root = blocks.root()
    os.makedirs(os.path.join(root, os.path.dirname(files["gds"])), exist_ok=True)
    try:
        with open(os.path.join(root, files["log"]), "w") as log:
            process = subprocess.Popen(command, cwd=root, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, errors="replace")
            for line in process.stdout:
                sys.stdout.write(line)
                log.write(line)
            process.wait()
    except FileNotFoundError:
        raise LayoutError("magic is not installed (it is not on PATH)")
    sys.stdout.flush()
    return process.returncode


def draw_picture(gds, cell, picture):
    """Render the cell to a PNG with KLayout in PYTHON_EXE."""
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "picture.py")
    root = blocks.root()
    remove(picture)
    try:
        done = subprocess.run([python, script, gds, cell, picture], cwd=root,
                              capture_output=True, text=True)
    except OSError as error:
        raise LayoutError(f"can't run {python} for the picture: {error.strerror}")
    if done.returncode:
        reason = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise LayoutError(f"the picture of {cell} failed: {reason}")
    try:
        with open(os.path.join(root, picture), "rb") as handle:
            signature = handle.read(len(PNG_SIGNATURE))
    except OSError:
        signature = b""
    if signature != PNG_SIGNATURE:
        raise LayoutError(f"the picture script wrote no PNG at {picture}")


def draw(args):
    kits.load(args.kit)
    blocks.block_dir(args.block)
    script = script_path(args.block, args.kit)
    topology = blocks.load_topology(args.block)
    files = paths(args.block, args.kit)

    # Clear the last build first, so that a refused or failed run leaves no GDS
    for path in files.values():
        remove(path)

    # Read and check the sizing
    if args.sizing:
        sizing = params.read_sizing(args.sizing, args.kit)
        source = args.sizing
    else:
        sizing = blocks.load_sizing(args.block, args.kit)
        source = os.path.join("blocks", args.block, f"sizing_{args.kit}.toml")
    check_drawable(sizing, source)
    print(f"wood layout: drawing {args.block} on {args.kit} from {source}", flush=True)

    # Write the parameter file and the sizing's netlist
    write_file(files["params"], params.write(args.block, args.kit, gds=files["gds"],
                                             sizing=sizing, source=source))
    text = netlist.write(args.block, args.kit, sizing=sizing, source=source)
    write_file(files["netlist"], text)
    schematic = schematic_path(args.block, args.kit)
    if args.schematic:
        write_file(schematic, text)
        print(f"wood layout: wrote {schematic}", flush=True)

    # Draw, then search the log: Magic exits 0 after a Tcl error in its script
    status = run_magic(script, files)
    with open(os.path.join(blocks.root(), files["log"]), errors="replace") as handle:
        log = handle.read()
    errors = [line for line in log.splitlines() if MAGIC_ERRORS.search(line)]
    if errors or status:
        remove(files["gds"])
        for line in errors:
            print(line, file=sys.stderr)
        reason = explain(log, sizing, topology)
        if reason:
            print(f"wood layout: {source}: {reason}", file=sys.stderr)
        print(f"wood layout: Magic reported the error above (exit {status}), log in"
              f" {files['log']}", file=sys.stderr)
        return 1
    gds = os.path.join(blocks.root(), files["gds"])
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        print(f"wood layout: Magic wrote no {files['gds']}", file=sys.stderr)
        return 1

    # Measure the cell against the area model
    width, height, drawn = areamodel.layout_area(gds, topology.NAME)
    model = area.estimate(args.block, args.kit, sizing)
    print(f"wood layout: bounding box {width:.3f} x {height:.3f} um, drawn area"
          f" {drawn:.2f} um2")
    print(f"wood layout: area model {model.width:.3f} x {model.height:.3f} um,"
          f" {model.total:.2f} um2, error {areamodel.error_pct(model.total, drawn):.3f} %")

    # Picture for the datasheet
    draw_picture(files["gds"], topology.NAME, files["picture"])
    print(f"wood layout: wrote {files['gds']}, {files['netlist']} and {files['picture']}")
    compare_schematic(text, schematic, source)
    return 0


def command(args):
    try:
        return draw(args)
    except (kits.KitError, blocks.BlockError, LayoutError, area.AreaError,
            areamodel.BenchError) as error:
        print(f"wood layout: {error}", file=sys.stderr)
        return 2
