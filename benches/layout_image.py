#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
SHOWN = {"20/0", "30/0", "40/0", "50/0", "60/0", "70/0", "100/0"}  # M2 to M7 drawing, cell boundary


def main():
    parser = argparse.ArgumentParser(description="PNG of the routed logic from the flow's final GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"layout image: no GDS {args.gds}")

    properties = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()

    # ROUTING ONLY
    # The cells' own shapes turn the picture into noise at this scale, so only the routing metals and
    # the cell boundaries are drawn.
    shown = 0
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        visible = node.source.split("@")[0] in SHOWN
        node.visible = visible
        shown += visible
        iterator.next()
    if shown == 0:
        sys.exit("layout image: none of the routing layers is in the layer properties in the layer properties")

    view.zoom_fit()
    box = view.box()
    height = max(1, round(WIDTH * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), WIDTH, height, 0, 0, 0, db.DBox(), False)
    if not args.png.is_file():
        sys.exit(f"layout image: KLayout wrote no {args.png}")


if __name__ == "__main__":
    main()
