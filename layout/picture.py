#!/usr/bin/env python3
"""Render the drawn core's GDS to a PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS of the core, from make gds")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    args = parser.parse_args()

    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for path in (args.gds, layers):
        if not os.path.isfile(path):
            sys.exit(f"picture: no file {path}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"picture: {args.png}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
