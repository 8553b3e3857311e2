#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 560

# ROUTING LAYERS
# The cells' own shapes turn the picture into noise at this scale, so only the routing metals (GDS
# layer, colour) and the cell boundaries are drawn, each in a solid colour of its own.
SHOWN = [("100/0", 0xb0b0b0), ("20/0", 0x4f81bd), ("30/0", 0xc0504d), ("40/0", 0x9bbb59),
         ("50/0", 0x8064a2), ("60/0", 0xf79646), ("70/0", 0x2c4d75)]


def main():
    parser = argparse.ArgumentParser(description="PNG of the routed logic from the flow's final GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"layout image: no GDS {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), False)
    view.max_hier()

    layout = view.cellview(0).layout()
    present = {f"{info.layer}/{info.datatype}" for info in layout.layer_infos()}
    shown = [(source, colour) for source, colour in SHOWN if source in present]
    if not shown:
        sys.exit("layout image: the GDS holds none of the routing layers")
    for source, colour in shown:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if source == "100/0" else 1
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    view.zoom_fit()
    box = view.box()
    height = max(1, round(WIDTH * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), WIDTH, height, 0, 0, 0, db.DBox(), False)
    if not args.png.is_file():
        sys.exit(f"layout image: KLayout wrote no {args.png}")


if __name__ == "__main__":
    main()
