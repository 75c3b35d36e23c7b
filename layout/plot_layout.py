#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  PNG of the drawn core
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/gds/guasm_core.gds")
    png = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc/guasm_core_layout.png")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1100, 900)


if __name__ == "__main__":
    main()
