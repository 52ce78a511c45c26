#!/usr/bin/env python3
"""Render a GDS file to a PNG with the PDK's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

WIDTH = 1200
MAX_BYTES = 200_000


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH, help="image width in pixels")
    parser.add_argument("--cell", help="top cell, if the file has more than one")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no such file {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        sys.exit(f"layout_png: no cell {args.cell or '(single top)'} in {args.gds}")
    view.select_cell(cell.cell_index(), index)

    # Layer colours
    # The PDK's property file names every drawn layer; without it KLayout picks its own colours.
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    box = cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)

    size = os.path.getsize(args.png)
    if size > MAX_BYTES:
        sys.exit(f"layout_png: {args.png} is {size} bytes, more than {MAX_BYTES}; give a smaller --width")
    print(f"{args.png}: {args.width} x {height} px, {size} bytes")


if __name__ == "__main__":
    main()
