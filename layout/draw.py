# ---------------------------------------------------------------------------
# draw.py    draws the macro's blocks to GDS
# ---------------------------------------------------------------------------

import os
import sys
import traceback

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
OUTPUT = os.path.join(ROOT, "build", "layout")
sys.path.insert(0, HERE)


def column(layout):
    from column import draw_column
    return draw_column(layout)


def column_core(layout):
    from column import draw_core
    return draw_core(layout)


def core_tile(layout):
    from column import draw_core_tile
    return draw_core_tile(layout)


def row(layout):
    from row import draw_row
    return draw_row(layout)


def row_pair(layout):
    from row_pair import draw_row_pair
    return draw_row_pair(layout)


def rows(layout):
    from row_pair import draw_rows
    return draw_rows(layout)


def predecoder(layout):
    from predecoder import draw_predecoder
    return draw_predecoder(layout)


def replica(layout):
    from replica import draw_replica
    return draw_replica(layout)


def sense_amp(layout):
    from sense_amp import draw_sense_amp
    return draw_sense_amp(layout)


def sense_pair(layout):
    from sense_tier import draw_sense_pair
    return draw_sense_pair(layout)


def array(layout):
    from array_layout import draw_array
    return draw_array(layout)


BLOCKS = {
    "andret_column": column,
    "andret_column_core": column_core,
    "andret_core_tile": core_tile,
    "andret_row":    row,
    "andret_row_pair": row_pair,
    "andret_rows":   rows,
    "andret_predecoder": predecoder,
    "andret_replica": replica,
    "andret_sense_amp":  sense_amp,
    "andret_sense_pair": sense_pair,
    "andret_array":      array,
}


def draw(name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = BLOCKS[name](layout)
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
