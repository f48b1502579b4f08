"""Cell picture for the datasheet"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600


def layer_properties():
    """Return the kit's KLayout layer colours, or None to keep KLayout's own."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                        "klayout", "tech", "sky130A.lyp")
    return path if os.path.isfile(path) else None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wood.layout.picture")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH, help="image width in pixels")
    args = parser.parse_args(argv)

    # Check the cell before drawing it
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"picture: can't read {args.gds}: {str(error).splitlines()[0]}", file=sys.stderr)
        return 1
    if not layout.has_cell(args.cell):
        print(f"picture: {args.gds} has no cell {args.cell}", file=sys.stderr)
        return 1
    box = layout.cell(args.cell).dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        print(f"picture: cell {args.cell} is empty", file=sys.stderr)
        return 1

    # Draw the whole hierarchy on white, sized to the cell's aspect
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
    view.cellview(index).cell_name = args.cell
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = max(1, round(args.width * box.height() / box.width()))
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image(args.png, args.width, height)
    print(f"picture: wrote {args.png} ({args.width} x {height} pixels)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
