"""Wood command line"""

import argparse
import os
import subprocess
import sys

from wood import block as blocks
from wood import kits


def signoff(args):
    """Build netlist and layout, then run signoff with its output and status untouched."""
    kits.load(args.kit)
    blocks.block_dir(args.block)
    root = blocks.root()
    config = os.path.join("signoff", f"{args.block}_{args.kit}.toml")
    if not os.path.exists(os.path.join(root, config)):
        raise blocks.BlockError(f"no sign-off configuration {config}")

    # Build the schematic netlist and the GDS
    for target in ("netlist", "layout"):
        print(f"wood: make {target}", flush=True)
        done = subprocess.run(
            ["make", "--no-print-directory", target,
             f"BLOCK={args.block}", f"KIT={args.kit}"], cwd=root)
        if done.returncode:
            print(f"wood: make {target} failed", file=sys.stderr)
            return done.returncode

    # Hand over to signoff
    sys.stdout.flush()
    return subprocess.run(["signoff", "run", config], cwd=root).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wood")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("signoff", help="build, then run signoff on a block")
    run.add_argument("--block", default="twin_tia")
    run.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        return signoff(args)
    except (kits.KitError, blocks.BlockError) as error:
        print(f"wood: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
