# ---------------------------------------------------------------------------
# picture.py    renders the drawn array to PNG for the README
# ---------------------------------------------------------------------------

import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
OUTPUT = os.path.join(ROOT, "doc", "array_layout.png")

layout = pya.Layout()
layout.read(os.path.join(ROOT, "build", "layout", "andret_array.gds"))
box = layout.cell("andret_array").dbbox()

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.active_cellview().set_cell_name("andret_array")
view.max_hier()
view.zoom_fit()
view.save_image(OUTPUT, 560, int(560 * box.height() / box.width()))
print("wrote", OUTPUT)
