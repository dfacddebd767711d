#!/usr/bin/env python3
# ----------------------------------------------------------------------
# layout_png.py    Small picture of a drawn cell from its GDS
# ----------------------------------------------------------------------
"""Render build/layout/CELL.gds to a PNG with the kit's layer colours.

Usage: layout_png.py GDS PNG [WIDTH_PIXELS]
Run with a Python that has the klayout module (the kit machines' $PYTHON_EXE).
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# layers left out of the picture, because they cover the devices
HIDDEN = {"areaid", "prBoundary", "dnwell", "pwell", "nsdm", "psdm",
          "hvtp", "lvtn", "npc", "capm.pin", "text"}


def render(gds, png, width=900):
    if not os.path.exists(gds):
        raise SystemExit(f"layout_png: {gds} is missing")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if node.name.split(".")[0].split(" ")[0] in HIDDEN:
            node.visible = False
        iterator.next()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = max(100, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 900)
