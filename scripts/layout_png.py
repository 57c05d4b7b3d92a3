#!/usr/bin/env python3
"""A picture of a drawn cell: KLayout draws the main layers of its GDS, flattened, into a small PNG.

    $PYTHON_EXE scripts/layout_png.py build/layout/cmp_pair.gds cmp_pair doc/img/cmp_pair.png [width]
"""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, fill colour, drawn in this order
LAYERS = [
    ((64, 20), 0xd8e8d8),   # nwell
    ((65, 20), 0x3fa33f),   # diffusion
    ((66, 20), 0xc03030),   # poly
    ((66, 13), 0xe08020),   # high-resistance poly (the resistors' bodies)
    ((67, 20), 0x9a7fd0),   # local interconnect
    ((68, 20), 0x3060d0),   # metal1
    ((69, 20), 0xd040d0),   # metal2
    ((70, 20), 0x30c8c8),   # metal3
]


def main(gds, cell, png, width=1000):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = layout.cell(cell).dbbox()
    height = int(round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], *(int(arg) for arg in sys.argv[4:5]))
