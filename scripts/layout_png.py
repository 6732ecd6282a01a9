#!/usr/bin/env python3
"""Picture of a drawn cell from its GDS, with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="integ1")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args(argv[1:])
    if not os.path.isfile(args.gds):
        print(f"layout_png failed: no layout at {args.gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        print(f"layout_png failed: {args.gds} has no cell {args.cell}", file=sys.stderr)
        return 1
    view.cellview(index).cell = cell
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
