#!/usr/bin/env python3
"""Layout snapshot"""

import argparse
import os

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PROPERTIES = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell to show (default: the file's name)")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    # load the layout with the kit's colours
    view = lay.LayoutView()
    index = view.load_layout(arguments.gds)
    cell = arguments.cell or os.path.splitext(os.path.basename(arguments.gds))[0]
    view.cellview(index).set_cell_name(cell)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # render at the requested width, keeping the aspect
    box = view.box()
    height = max(1, int(arguments.width * box.height() / box.width()))
    view.save_image(arguments.png, arguments.width, height)
    print(f"snapshot: wrote {arguments.png}", flush=True)


if __name__ == "__main__":
    main()
