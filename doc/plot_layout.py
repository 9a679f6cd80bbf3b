#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py   PNG picture of a GDS layout for the datasheet
# ==============================================================================
"""Draws a GDS file with the kit's layer colours through KLayout.

    $PYTHON_EXE doc/plot_layout.py build/layout/puf_cell.gds doc/puf_cell_layout.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH_PX = 1400

# Drawn layers that read well in a picture (GDS layer, datatype). Implants,
# markers, pins and text are left out.
SHOWN = {
    (1, 0),    # Activ
    (5, 0),    # GatPoly
    (6, 0),    # Cont
    (8, 0),    # Metal1
    (10, 0),   # Metal2
    (19, 0),   # Via1
    (29, 0),   # Via2
    (30, 0),   # Metal3
    (31, 0),   # NWell
    (49, 0),   # Via3
    (50, 0),   # Metal4
    (66, 0),   # Via4
    (67, 0),   # Metal5
}


def layer_properties():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    return str(kit) if kit.exists() else None


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
    view.max_hier()

    layout = view.cellview(index).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    box = view.cellview(index).cell.dbbox().enlarged(0.3, 0.3)
    height = int(WIDTH_PX * box.height() / box.width()) + 1
    view.save_image_with_options(png, WIDTH_PX, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
