"""PNG of the drawn column, turned on its side, from the GDS that make layout writes.

    $PYTHON_EXE layout/picture.py build/layout/brz_column.gds doc/brz_column.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 2400
LAYERS = ("nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    for node in view.each_layer():
        layer, _, purpose = node.name.partition(" ")[0].partition(".")
        node.visible = layer in LAYERS and purpose == "drawing"

    layout = view.cellview(0).layout()
    top = layout.cell("brz_column")

    # The column is 17 times taller than wide, so it is drawn lying down, senses on the right.
    turned = layout.create_cell("brz_column_turned")
    turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    view.cellview(0).cell = turned
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = turned.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 20
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
