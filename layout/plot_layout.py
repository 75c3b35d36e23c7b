#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  PNG of each drawn layout
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
PIXELS_PER_UM = 80
LONGEST = 1100                # pixels on the longer side at most


def plot(cell):
    gds = ROOT / "build/gds" / f"{cell}.gds"
    png = ROOT / "doc" / f"{cell}_layout.png"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # pixels from the drawn size, margin included
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = min(PIXELS_PER_UM, LONGEST / (1.1 * max(box.width(), box.height())))
    width, height = round(1.1 * box.width() * scale), round(1.1 * box.height() * scale)
    view.save_image(str(png), width, height)


def main():
    for cell in sys.argv[1:] or ["guasm_core"]:
        plot(cell)


if __name__ == "__main__":
    main()
