import os
import sys

import klayout.db as db
import klayout.lay as lay

# pump below, detector above it, both from the built GDS
folder, image = sys.argv[1], sys.argv[2]
layer_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.create_layout(True)
layout = view.cellview(index).layout()
layout.dbu = 0.001
top = layout.create_cell("pfdcp")

y = 0.0
for name in ("cp", "pfd"):
    part = db.Layout()
    part.read(os.path.join(folder, name + ".gds"))
    source = part.top_cell()
    cell = layout.create_cell(name)
    cell.copy_tree(source)
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, y - box.bottom)))
    y += box.height() + 10.0

view.select_cell(top.cell_index(), index)
view.load_layer_props(layer_file)

# device names and thermal markers only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (51, 63):
        layer.visible = False
view.max_hier()
view.zoom_fit()
extent = top.dbbox()
view.save_image(image, 2400, int(2400 * extent.height() / extent.width() * 1.1))
