#!/usr/bin/env python3
"""A picture of a drawn cell: KLayout draws the GDS with the kit's layer colours into a PNG.

    $PYTHON_EXE scripts/layout_png.py build/layout/cmp_pair.gds cmp_pair doc/img/cmp_pair.png [width]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, cell, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = int(round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), True)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], *(int(arg) for arg in sys.argv[4:5]))
