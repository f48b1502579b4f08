"""Wood command line"""

import argparse
import os
import subprocess
import sys
import tomllib

from wood import block as blocks
from wood import kits, mc, seed, size
from wood.layout import draw


def has_layout(config_path, cell, shown=None):
    """Return False where the configuration gives the cell layout = "", else True."""
    shown = shown or config_path
    try:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
    except FileNotFoundError:
        raise blocks.BlockError(f"no sign-off configuration {shown}")
    except OSError as error:
        raise blocks.BlockError(f"can't read {shown}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise blocks.BlockError(f"garbled sign-off configuration {shown}: {error}")

    entries = config.get("cell", [])
    if not isinstance(entries, list):
        raise blocks.BlockError(f"{shown}: cell is not a list of [[cell]] tables")
    named = [entry for entry in entries if isinstance(entry, dict) and entry.get("name") == cell]
    if len(named) != 1:
        raise blocks.BlockError(f"{shown} has {len(named)} [[cell]] tables named {cell},"
                                f" not one")
    layout = named[0].get("layout")
    if layout is not None and not isinstance(layout, str):
        raise blocks.BlockError(f"{shown}: the layout of {cell} is {layout!r}, not a path")
    return layout != ""


def signoff(args):
    """Build netlist and layout, then run signoff with its output and status untouched."""
    kits.load(args.kit)
    blocks.block_dir(args.block)
    root = blocks.root()
    config = os.path.join("signoff", f"{args.block}_{args.kit}.toml")
    targets = ["netlist"]
    if has_layout(os.path.join(root, config), args.block, config):
        targets.append("layout")

    # Build the schematic netlist, and the GDS where the cell is drawn
    for target in targets:
        print(f"wood: make {target}", flush=True)
        done = subprocess.run(
            ["make", "--no-print-directory", target,
             f"BLOCK={args.block}", f"KIT={args.kit}"], cwd=root)
        if done.returncode:
            print(f"wood: make {target} failed", file=sys.stderr)
            return done.returncode
    if "layout" not in targets:
        print(f'wood: {config} gives {args.block} layout = "", so make layout is skipped',
              flush=True)

    # Hand over to signoff
    sys.stdout.flush()
    return subprocess.run(["signoff", "run", config], cwd=root).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wood")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("signoff", help="build, then run signoff on a block")
    run.add_argument("--block", default="twin_tia")
    run.add_argument("--kit", default="sky130")
    sizing = commands.add_parser("seed", help="size a block from the hand equations")
    seed.add_arguments(sizing)
    search = commands.add_parser("size", help="search the sizing of least area that meets the"
                                              " specification at every corner")
    size.add_arguments(search)
    drawing = commands.add_parser("layout", help="draw a sizing of a block, measure it and"
                                                 " picture it")
    draw.add_arguments(drawing)
    samples = commands.add_parser("mc", help="run mismatch samples at every corner and print"
                                             " the yield of every binding row")
    mc.add_arguments(samples)
    args = parser.parse_args(argv)
    if args.command == "seed":
        return seed.command(args)
    if args.command == "size":
        return size.command(args)
    if args.command == "layout":
        return draw.command(args)
    if args.command == "mc":
        return mc.command(args)
    try:
        return signoff(args)
    except (kits.KitError, blocks.BlockError) as error:
        print(f"wood: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
