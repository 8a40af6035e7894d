# ---------------------------------------------------------------------------
# draw.py    draws the macro's blocks to GDS
# ---------------------------------------------------------------------------

import importlib
import os
import sys
import traceback

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
OUTPUT = os.path.join(ROOT, "build", "layout")
sys.path.insert(0, HERE)


# block: (module, drawing function), imported only when the block is drawn
BLOCKS = {
    "andret_column":      ("column", "draw_column"),
    "andret_column_core": ("column", "draw_core"),
    "andret_core_tile":   ("column", "draw_core_tile"),
    "andret_row":         ("row", "draw_row"),
    "andret_row_pair":    ("row_pair", "draw_row_pair"),
    "andret_rows":        ("row_pair", "draw_rows"),
    "andret_predecoder":  ("predecoder", "draw_predecoder"),
    "andret_replica":     ("replica", "draw_replica"),
    "andret_sense_amp":   ("sense_amp", "draw_sense_amp"),
    "andret_sense_pair":  ("sense_tier", "draw_sense_pair"),
    "andret_array":       ("array_layout", "draw_array"),
}


def draw(name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    module, function = BLOCKS[name]
    top = getattr(importlib.import_module(module), function)(layout)
    if isinstance(top, tuple):
        top = top[0]
    if top.name != name:
        raise RuntimeError("top cell is %s, not %s" % (top.name, name))
    layout.cleanup()
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path = os.path.join(OUTPUT, name + ".gds")
    layout.write(path, options)
    print("wrote %s (%.2f x %.2f um)" % (path, top.dbbox().width(), top.dbbox().height()))


def main():
    if pya.Library.library_by_name("SG13_dev") is None:
        print("SG13_dev is missing: set KLAYOUT_PATH to the kit's libs.tech/klayout")
        return 1
    chosen = globals().get("block")
    names = [chosen] if chosen else list(BLOCKS)
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        print("unknown block %s, choose from %s" % (unknown[0], " ".join(BLOCKS)))
        return 1
    os.makedirs(OUTPUT, exist_ok=True)

    failed = []
    for name in names:
        try:
            draw(name)
        except Exception:
            traceback.print_exc()
            failed.append(name)
    if failed:
        print("failed: %s" % " ".join(failed))
        return 1
    return 0


sys.exit(main())
