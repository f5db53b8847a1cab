# Picture of built layouts with the kit's layer colours, several cells side by side
# Usage: python3 scripts/layout_png.py PNG WIDTH HEIGHT GDS [GDS ...]
import os
import sys

import klayout.db as db
import klayout.lay as lay

png, width, height, sources = sys.argv[1], int(sys.argv[2]), int(sys.argv[3]), sys.argv[4:]
if not sources:
    sys.exit("usage: layout_png.py PNG WIDTH HEIGHT GDS [GDS ...]")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# one row of cells, bottoms aligned, 5 um apart
layout = db.Layout()
top = layout.create_cell("picture")
x = 0
for path in sources:
    part = db.Layout()
    part.read(path)
    cell = layout.create_cell(part.top_cell().name)
    cell.copy_tree(part.top_cell())
    box = cell.bbox()
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(5.0 / layout.dbu)

view = lay.LayoutView()
view.show_layout(layout, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
