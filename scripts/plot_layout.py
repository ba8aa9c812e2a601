#!/usr/bin/env python3
import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # a margin of 2 um round the cell, at the cell's own aspect ratio
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    height = int(args.width * box.height() / box.width())
    view.zoom_box(db.DBox(box))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
