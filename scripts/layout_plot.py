# ---------------------------------------------------------------------------
# layout_plot.py  PNG picture of a GDS cell
# ---------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 900

layout = db.Layout()
layout.read(gds)
if not layout.has_cell(cell):
    sys.exit(f"{gds} holds no cell {cell}")
box = layout.cell(cell).dbbox()
height = max(1, round(width * box.height() / box.width()))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.select_cell(layout.cell(cell).cell_index(), 0)
view.max_hier()
view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
view.save_image(png, width, height)
