#!/usr/bin/env python3
"""Draws build/layout/bitslice.gds as a small PNG with the kit's layer colours."""
import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/bitslice.gds")
    parser.add_argument("png", nargs="?", default="doc/bitslice_layout.png")
    parser.add_argument("--height", type=int, default=1800, help="image height in pixels")
    parser.add_argument("--box", help="x1,y1,x2,y2 in um, to draw part of the cell")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout at {args.gds}; run make layout first")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()

    cell = view.active_cellview().cell
    box = cell.dbbox()
    if args.box:
        import klayout.db as db
        x1, y1, x2, y2 = (float(v) for v in args.box.split(","))
        box = db.DBox(x1, y1, x2, y2)
    view.zoom_box(box)
    width = max(1, int(args.height * box.width() / box.height()))
    view.save_image(args.png, width, args.height)
    print(f"{args.png}: {box.width():.2f} x {box.height():.2f} um, {width} x {args.height} px")


if __name__ == "__main__":
    main()
