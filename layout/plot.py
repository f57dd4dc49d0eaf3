#!/usr/bin/env python3
# Arbiter layout picture

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS file into a PNG picture with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640, help="picture width in pixels")
    chosen = parser.parse_args()

    # Load the drawing with the kit's layer properties
    view = lay.LayoutView()
    view.load_layout(chosen.gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # Frame the cell with a small margin and keep its aspect
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(db.DVector(0.5, 0.5)))
    height = round(chosen.width * (box.height() + 1) / (box.width() + 1))
    view.save_image(chosen.png, chosen.width, height)
    print(f"[layout] wrote {chosen.png}: {chosen.width} x {height} pixels", file=sys.stderr)


if __name__ == "__main__":
    main()
