#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py: PNG picture of a GDS cell with the kit's colours
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# markers and text layers that only clutter a small picture
HIDDEN = {(51, 0), (52, 0), (63, 0), (40, 0), (111, 0), (28, 0), (128, 0), (44, 0), (129, 0)}


def main():
    parser = argparse.ArgumentParser(description="Save a PNG picture of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        print(f"Error: no file {args.gds}")
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype not in (0,):
            layer.visible = False
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
