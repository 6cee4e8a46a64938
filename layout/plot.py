# ----------------------------------------------------------------------------
# plot.py    Generates doc/layout.png from the drawn core
# ----------------------------------------------------------------------------
"""Renders build/layout/lna_core.gds with the kit's layer colours.

Run from the project's root after layout/lna_core.py:
$PYTHON_EXE layout/plot.py [output.png] [width_px]
"""

import os
import sys

import klayout.lay as lay

GDS    = os.path.join("build", "layout", "lna_core.gds")
OUTPUT = os.path.join("doc", "layout.png")
PIXELS = 900


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.exists(path):
        raise SystemExit(f"no layer properties at {path}")
    return path


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    pixels = int(sys.argv[2]) if len(sys.argv) > 2 else PIXELS
    if not os.path.exists(GDS):
        raise SystemExit(f"no layout at {GDS}; run layout/lna_core.py first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(layer_properties())
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(round(pixels * box.height() / box.width()))
    view.save_image(output, pixels, height)


if __name__ == "__main__":
    main()
