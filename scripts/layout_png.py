#!/usr/bin/env python3
"""Render a GDS file to a PNG with the PDK's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

LONGEST_SIDE = 1200
MAX_BYTES = 200_000


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=LONGEST_SIDE, help="longest side in pixels")
    parser.add_argument("--cell", help="cell to draw, needed when the file has several top cells")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no such file {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"layout_png: no cell {args.cell} in {args.gds}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        names = ", ".join(top.name for top in tops)
        sys.exit(f"layout_png: {args.gds} has top cells {names or 'none'}; name one with --cell")
    view.select_cell(cell.cell_index(), index)

    # Without the PDK's layer properties KLayout picks colours of its own.
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    box = cell.dbbox().enlarged(1.0, 1.0)
    scale = args.size / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    view.save_image_with_options(args.png, width, height, 0, 0, 0, box, False)

    size = os.path.getsize(args.png)
    if size > MAX_BYTES:
        sys.exit(f"layout_png: {args.png} is {size} bytes, more than {MAX_BYTES}; give a smaller --size")
    print(f"{args.png}: {width} x {height} px, {size} bytes")


if __name__ == "__main__":
    main()
