# Writes doc/column_tile.png and doc/column.png from the GDS under build/layout.
import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# devices and wiring only: wells, diffusion, poly, contacts, li, metals 1 to 3 and vias
SHOWN = {"64/20", "65/20", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44",
         "69/20", "69/44", "70/20"}


def plot(gds, png, pixels_per_um, height_um=None):
    if not os.path.exists(gds):
        sys.exit(f"plot: {gds} does not exist; run make layout first")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()

    # The column is 40 times taller than wide, so only its lower end (periphery and the first
    # bit cells) is drawn, turned on its side.
    if height_um is not None:
        turned = layout.create_cell("turned")
        turned.insert(db.DCellInstArray(top.cell_index(), db.DTrans(db.DTrans.R90)))
        box = top.dbbox()
        box = db.DTrans(db.DTrans.R90) * db.DBox(box.left, box.bottom, box.right, box.bottom + height_um)
        top = turned
    else:
        box = top.dbbox()

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    shown = 0
    for layer in view.each_layer():
        layer.visible = layer.source.split("@")[0] in SHOWN
        shown += layer.visible
    if shown == 0:
        sys.exit(f"plot: no layer of {gds} matched the shown list")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box)
    view.save_image(png, int(box.width() * pixels_per_um), int(box.height() * pixels_per_um))


plot("build/layout/bitcell.gds", "doc/column_tile.png", 30)
print("wrote doc/column_tile.png")
plot("build/layout/column.gds", "doc/column.png", 14, height_um=100)
print("wrote doc/column.png")
