"""Layout pictures for the datasheet."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("layout_png: PDK_ROOT is not set, so the kit's layer colours cannot be read")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise SystemExit(f"layout_png: no layer properties at {path}")
    return path


def draw(gds, output, width):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        raise SystemExit(f"layout_png: {gds} has no drawn top cell")

    # Keep the picture's aspect ratio
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(layer_properties())
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, width, height)
    print(f"layout_png: {top.name} {box.width():.1f} x {box.height():.1f} um, {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--output", required=True, help="folder for CELL.png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)

    for gds in args.gds:
        if not os.path.isfile(gds):
            print(f"layout_png: {gds} is missing, run make layout first", file=sys.stderr)
            return 1
        name = os.path.splitext(os.path.basename(gds))[0]
        draw(gds, os.path.join(args.output, f"{name}.png"), args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
