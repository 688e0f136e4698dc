"""PNGs of a drawn block and of a close-up, from the GDS that make layout writes.

    $PYTHON_EXE layout/picture.py build/layout/brz_column.gds doc/brz_column.png doc/brz_column_cells.png
    $PYTHON_EXE layout/picture.py build/layout/brz_core.gds doc/brz_core.png doc/brz_core_slices.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 2400
LAYERS = ("nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")

CLOSE_WIDTH = 1400
WHOLE_WIDTH = 1000
CLOSE_LAYERS = ("nwell", "diff", "tap", "poly", "hvtp", "licon1", "li1", "mcon", "met1", "via", "met2")
CLOSE_STYLE = {"met1": (1, 2), "met2": (1, 2), "li1": (3, 2), "licon1": (0, 1)}
BACKGROUND = "#000000"
INK = 0xffffff
LEGEND = db.LayerInfo("legend")
TEXT_SIZE = 0.32
SWATCH = 0.5
SCALE_BAR = 2.0


def open_view(gds, layers, background):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    for node in view.each_layer():
        layer, _, purpose = node.name.partition(" ")[0].partition(".")
        node.visible = layer in layers and purpose == "drawing"

    view.set_config("background-color", background)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view


def whole(gds, png):
    view = open_view(gds, LAYERS, "#ffffff")
    top = view.cellview(0).layout().top_cell()
    view.cellview(0).cell = top
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(png, WHOLE_WIDTH, int(WHOLE_WIDTH * box.height() / box.width()) + 20)


def column(gds, png):
    view = open_view(gds, LAYERS, "#ffffff")
    layout = view.cellview(0).layout()
    top = layout.cell("brz_column")

    # The column is 17 times taller than wide, so it is drawn lying down, senses on the right.
    turned = layout.create_cell("brz_column_turned")
    turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    view.cellview(0).cell = turned
    view.max_hier()
    view.zoom_fit()

    box = turned.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 20
    view.save_image(png, WIDTH, height)


def cells_window(top):
    """Box round the read sense next to the bit cells and the mirrored pair of bit cells beside it."""
    senses = [inst for inst in top.each_inst() if inst.cell.name == "brz_sense"]
    bits = [inst for inst in top.each_inst() if inst.cell.name == "brz_bitcell"]

    def gap(a, b):
        return a.bbox().center().distance(b.bbox().center())

    sense = min(senses, key=lambda inst: min(gap(inst, bit) for bit in bits))
    pair = sorted(bits, key=lambda bit: gap(sense, bit))[:2]
    if pair[0].trans.is_mirror() == pair[1].trans.is_mirror():
        raise SystemExit("brz_column: the two bit cells next to the sense are not a mirrored pair")

    return sense.bbox() + pair[0].bbox() + pair[1].bbox()


def slices_window(top):
    """Box round two mirrored row slices and the bit cells of the first column beside them."""
    rows = sorted((inst for inst in top.each_inst() if inst.cell.name == "brz_row"),
                  key=lambda inst: inst.bbox().bottom)
    first = min((inst for inst in top.each_inst() if inst.cell.name == "brz_column"),
                key=lambda inst: inst.bbox().left)
    pair = rows[2:4]
    if pair[0].trans.is_mirror() == pair[1].trans.is_mirror():
        raise SystemExit("brz_core: slices 2 and 3 are not a mirrored pair")
    box = pair[0].bbox() + pair[1].bbox()
    return db.Box(box.left, box.bottom, first.bbox().right, box.top)


def label(text, x, y, halign, valign):
    shape = db.DText(text, db.DTrans(db.DVector(x, y)), TEXT_SIZE, -1)
    shape.halign = halign
    shape.valign = valign
    return shape


def close_up(gds, png):
    view = open_view(gds, CLOSE_LAYERS, BACKGROUND)
    layout = view.cellview(0).layout()
    top = layout.top_cell()

    # window, clipped, and turned for the column
    if top.name == "brz_core":
        window = slices_window(top)
        turn = db.Trans()
    else:
        window = cells_window(top)
        turn = db.Trans(db.Trans.R90, 0, 0)
    clipped = layout.clip(top.cell_index(), window)
    picture = layout.create_cell(top.name + "_close_up")
    picture.insert(db.CellInstArray(clipped, turn))
    field = window.transformed(turn).to_dtype(layout.dbu)

    # The kit's fills for the metals and li1 hide the devices and the licon1 cuts under them.
    for node in view.each_layer():
        layer, _, purpose = node.name.partition(" ")[0].partition(".")
        if purpose == "drawing" and layer in CLOSE_STYLE:
            node.dither_pattern, node.width = CLOSE_STYLE[layer]

    # The port and probe labels would cover the devices, so only the legend keeps its texts.
    for index in layout.layer_indexes():
        layout.clear_layer(index, db.Shapes.STexts)

    # legend swatches in each layer's own style
    ink = picture.shapes(layout.layer(LEGEND))
    nodes = {node.name.partition(".")[0]: node for node in view.each_layer()
             if node.name.partition(" ")[0].endswith(".drawing")}
    pitch = SWATCH + TEXT_SIZE * (0.8 + 0.7 * max(len(name) for name in CLOSE_LAYERS))
    for k, name in enumerate(CLOSE_LAYERS):
        x = field.left + (k % 6) * pitch
        y = field.bottom - 0.6 - (k // 6) * TEXT_SIZE * 1.6
        node = nodes[name]
        swatch = layout.layer(node.source_layer, node.source_datatype)
        picture.shapes(swatch).insert(db.DBox(x, y - TEXT_SIZE / 2, x + SWATCH, y + TEXT_SIZE / 2))
        ink.insert(label(name, x + SWATCH + TEXT_SIZE * 0.4, y, db.DText.HAlignLeft, db.DText.VAlignCenter))

    # scale bar
    right = field.right
    bottom = field.bottom - 0.6 - TEXT_SIZE * 1.6 - TEXT_SIZE / 2
    ink.insert(db.DBox(right - SCALE_BAR, bottom, right, bottom + 0.06))
    for end in (right - SCALE_BAR, right):
        ink.insert(db.DBox(end - 0.03, bottom, end + 0.03, bottom + 0.25))
    ink.insert(label("%g um" % SCALE_BAR, right - SCALE_BAR / 2, bottom + 0.2, db.DText.HAlignCenter, db.DText.VAlignBottom))

    node = lay.LayerPropertiesNode()
    node.source = "%s@1" % LEGEND.name
    node.fill_color = node.frame_color = INK
    node.dither_pattern = 0
    # A text on a layer of width 0 is drawn without the dot that marks its origin.
    node.width = 0
    view.insert_layer(view.end_layers(), node)

    view.cellview(0).cell = picture
    view.max_hier()
    view.set_config("text-visible", "true")
    view.set_config("text-font", "2")  # scalable sans serif
    box = picture.dbbox().enlarged(0.3, 0.3)
    height = int(round(CLOSE_WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, CLOSE_WIDTH, height, 0, 2, 0, box, False)


if __name__ == "__main__":
    layout = db.Layout()
    layout.read(sys.argv[1])
    if layout.top_cell().name == "brz_column":
        column(sys.argv[1], sys.argv[2])
    else:
        whole(sys.argv[1], sys.argv[2])
    close_up(sys.argv[1], sys.argv[3])
