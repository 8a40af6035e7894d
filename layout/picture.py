# ---------------------------------------------------------------------------
# picture.py    renders the drawn slice to PNG for the README
# ---------------------------------------------------------------------------

import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
OUTPUT = os.path.join(ROOT, "doc", "slice_layout.png")

# row 0 abutted to the column's left edge, as in the macro
layout = pya.Layout()
for name in ("andret_column", "andret_row"):
    layout.read(os.path.join(ROOT, "build", "layout", name + ".gds"))
column = layout.cell("andret_column")
row = layout.cell("andret_row")
slice_cell = layout.create_cell("slice")
slice_cell.insert(pya.DCellInstArray(column.cell_index(), pya.DTrans()))
slice_cell.insert(pya.DCellInstArray(row.cell_index(), pya.DTrans(pya.DVector(-row.dbbox().width(), 0))))

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.active_cellview().set_cell_name("slice")
view.max_hier()
view.zoom_fit()
view.save_image(OUTPUT, 700, 1400)
print("wrote", OUTPUT)
