#!/usr/bin/env python3
"""Draw the built tile (build/layout/bittle_tile.gds, from make layout) into doc/tile_layout.png."""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "layout" / "bittle_tile.gds"
IMAGE = ROOT / "doc" / "tile_layout.png"
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# diffusion, poly, local interconnect and the two lower metals; the rest hides the cell
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}


def main():
    if not LAYOUT.exists():
        sys.exit(f"{LAYOUT} is missing: run make layout")
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(IMAGE), 1400, 460)


if __name__ == "__main__":
    main()
