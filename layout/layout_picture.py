# ------------------------------------------------------------------------------
# layout_picture.py : picture of the drawn blocks
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS   = ["bodpga_input", "bodpga_output", "bodpga_matrix", "bodpga_cmfb",
           "bodpga_bias", "bodpga_dac", "bodpga_cmp"]
GAP     = 10.0                 # um between blocks
WIDTH   = 1400                 # pixels
HEIGHT  = 560
NOTE    = (255, 0)             # names and scale bar, not a kit layer
TEXT_UM = 4.0                  # height of a block name
SCALE   = 20.0                 # um of the scale bar
STYLE   = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A", "libs.tech", "klayout", "tech",
                       "sky130A.lyp")

# Label, pin and marker layers only clutter a small picture
HIDDEN  = {(66, 13), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (68, 16),
           (69, 16), (86, 20), (93, 44), (94, 20), (95, 20), (125, 44)}


def joined_layout(folder):
    """The blocks side by side under one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top    = layout.create_cell("bodpga_blocks")
    note   = layout.layer(*NOTE)
    x      = 0.0
    for name in CELLS:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            raise SystemExit(f"error: {path} not found, run make layout")
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(),
                                     db.DTrans(x - box.left, -box.bottom)))
        name_text = db.DText(name, db.DTrans(x, -1.5 * TEXT_UM))
        name_text.size = TEXT_UM
        top.shapes(note).insert(name_text)
        x += box.width() + GAP

    # Scale bar under the first block's name
    y = -3.5 * TEXT_UM
    top.shapes(note).insert(db.DBox(0, y - 0.6, SCALE, y))
    scale_text = db.DText(f"{SCALE:g} um", db.DTrans(SCALE + 2, y - 2.5))
    scale_text.size = TEXT_UM
    top.shapes(note).insert(scale_text)
    return layout, top


def main(folder, picture):
    layout, top = joined_layout(folder)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(STYLE)
    view.add_missing_layers()
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        if source in HIDDEN:
            layer.visible = False
        if source == NOTE:
            layer.fill_color  = 0x000000
            layer.frame_color = 0x000000
            layer.dither_pattern = 0
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, WIDTH, HEIGHT)
    print(f"{picture}: {', '.join(CELLS)} from {folder}, cellview {index}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_picture.py GDS_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
