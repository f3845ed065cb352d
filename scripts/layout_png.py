#!/usr/bin/env python3
"""Draws a small PNG of a GDS cell with the kit's layer colours.

Generates doc/qvco_layout.png from the built layout (make layout-plot).
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--layers", required=True, help="KLayout layer properties (.lyp)")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv[1:])
    for path in (arguments.gds, arguments.layers):
        if not os.path.isfile(path):
            print(f"layout_png: {path} not found", file=sys.stderr)
            return 1

    layout = db.Layout()
    layout.read(arguments.gds)
    cell = layout.cell(arguments.cell)
    if cell is None:
        print(f"layout_png: no cell {arguments.cell} in {arguments.gds}", file=sys.stderr)
        return 1
    box = cell.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, True)
    view.active_cellview().cell = cell
    view.load_layer_props(arguments.layers)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(arguments.output, arguments.width, height)
    return 0 if index >= 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
