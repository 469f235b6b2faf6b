# ------------------------------------------------------------------------------
# layout_picture.py : picture of the three drawn blocks
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS   = ["bodpga_input", "bodpga_output", "bodpga_matrix"]
GAP     = 10.0                 # um between blocks
WIDTH   = 1200                 # pixels
HEIGHT  = 520
STYLE   = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A", "libs.tech", "klayout", "tech",
                       "sky130A.lyp")

# Label, pin and marker layers only clutter a small picture
HIDDEN  = {(66, 13), (67, 5), (68, 5), (69, 5), (70, 5), (68, 16), (69, 16),
           (86, 20), (93, 44), (94, 20), (95, 20), (125, 44)}


def joined_layout(folder):
    """The three blocks side by side under one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top    = layout.create_cell("bodpga_blocks")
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
        x += box.width() + GAP
    return layout, top


def main(folder, picture):
    layout, top = joined_layout(folder)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(STYLE)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, WIDTH, HEIGHT)
    print(f"{picture}: {', '.join(CELLS)} from {folder}, cellview {index}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_picture.py GDS_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
