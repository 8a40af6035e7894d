# ---------------------------------------------------------------------------
# array.py    andret_array by abutment and straps
# ---------------------------------------------------------------------------

import pya

from column import DRIVER_VDD_Y, PRECHARGE_VDD_Y, TOP_VSS_Y, VSS_Y, draw_core
from layers import PIN_LAYERS
from pitch import CELL_WIDTH, CORE_TOP, ROWS, RWL_Y, WWL_Y
from predecoder import draw_predecoder
from replica import RDEN_Y, draw_replica
from row import Canvas
from row_pair import draw_rows
from sense_tier import draw_sense_pair

W       = CELL_WIDTH
COLUMNS = 16
METALS  = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# ---------------------------------------------------------------------------
# floor plan (um)
# ---------------------------------------------------------------------------

# The row stack stands left of column 0 and the predecoders above it, in the
# corner beside the sense tier, turned so that their outputs face the row
# buses. The control block takes the rest of that corner.
STRAP         = 0.50                  # Metal5 supply straps
TRACK_PITCH   = 0.60                  # channel height per output track
CHANNEL_FLOOR = TOP_VSS_Y + 0.80      # first track over the cores' rails
PREDECODER_GAP = 0.80                 # last track to the predecoders
TIE_SHIFT     = 0.50                  # predecoders' VSS stacks right of the strap
LEFT_VDD_X    = -0.75                 # sense tier straps, left of the tier
LEFT_VSS_X    = -1.75

# The PA outputs reach their buses left of the cores' rails, so their
# tracks take the strip between RDEN and the PB tracks, and the PB tracks
# spread over the rest of the channel.
PA_LEVEL  = {"PA1": 1, "PA3": 1, "PA2": 2, "PA0": 3}
PA_PITCH  = 0.70                      # PA tracks, from RDEN up
PB_PITCH  = 1.25                      # PB tracks, from the predecoders down


# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

def place(cell, child, x, y, mirror=False):
    trans = pya.DTrans(0, mirror, pya.DVector(x, y))
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))
    return trans


def labels(cell):
    # name -> [(metal, box)] of the labelled pin shapes in a cell's own top
    found = {}
    layout = cell.layout()
    for metal, (number, datatype) in PIN_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        boxes = [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = pya.DPoint(shape.dtext.x, shape.dtext.y)
            hits = [box for box in boxes if box.contains(point)]
            box = hits[0] if hits else pya.DBox(point.x - 0.05, point.y - 0.05, point.x + 0.05, point.y + 0.05)
            found.setdefault(shape.dtext.string, []).append((metal, box))
    return found


def stack(canvas, low, high, x, y):
    low, high = sorted((low, high), key=METALS.index)
    if low != high:
        canvas.via(low, high, x, y)


def hwire(canvas, metal, x1, x2, y, width=0.30):
    canvas.rect(metal, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(canvas, metal, x, y1, y2, width=0.20):
    canvas.rect(metal, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


# ---------------------------------------------------------------------------
# array
# ---------------------------------------------------------------------------

def draw_array(layout):
    top = layout.create_cell("andret_array")
    canvas = Canvas(layout, top)

    # ---------------------------------------------------------------------
    # column cores, replica and sense tier
    # ---------------------------------------------------------------------

    core, core_pins = draw_core(layout)
    for column in range(COLUMNS):
        place(top, core, column * W, 0)
    replica = draw_replica(layout)
    place(top, replica, COLUMNS * W, 0)
    replica_pins = labels(replica)

    pair, _ = draw_sense_pair(layout)
    pair_pins = labels(pair)
    for index in range(COLUMNS // 2):
        place(top, pair, 2 * index * W, CORE_TOP)

    # ---------------------------------------------------------------------
    # rows
    # ---------------------------------------------------------------------

    rows = draw_rows(layout)
    place(top, rows, 0, 0)
    row_pins = labels(rows)
    row_top = rows.dbbox().top
    straps = {}
    for net in ("VDD", "VSS", "VPP"):
        straps[net] = sorted(box.center().x for metal, box in row_pins[net] if metal == "Metal5")
    bus = {net: row_pins[net][0][1].center().x
           for net in ("PA0", "PA1", "PA2", "PA3", "PB0", "PB1", "PB2", "PB3", "RDEN", "WREN")}

    # ---------------------------------------------------------------------
    # supplies between the cores and the row straps
    # ---------------------------------------------------------------------

    # The cores' VDD and VSS rails run on under the row stack, above and
    # below it, to the nearest row strap of their net, which is lengthened
    # to meet them.
    vdd_x = max(straps["VDD"])
    vss_x = max(straps["VSS"])
    for metal, y in (("Metal3", DRIVER_VDD_Y), ("Metal3", PRECHARGE_VDD_Y)):
        hwire(canvas, metal, vdd_x, 0.3, y)
        stack(canvas, metal, "Metal5", vdd_x, y)
        vwire(canvas, "Metal5", vdd_x, y, row_top / 2, STRAP)
    for metal, y in (("Metal4", VSS_Y), ("Metal4", TOP_VSS_Y)):
        hwire(canvas, metal, vss_x, 0.3, y)
        stack(canvas, metal, "Metal5", vss_x, y)
        vwire(canvas, "Metal5", vss_x, y, row_top / 2, STRAP)

    # Sense tier rails to straps left of the tier, and those down to the
    # cores' precharge rails, which run on under them to the row straps.
    # The replica's periphery takes the strip right of the tier.
    for net, x, rail_metal, rail_y in (("VDD", LEFT_VDD_X, "Metal3", PRECHARGE_VDD_Y),
                                       ("VSS", LEFT_VSS_X, "Metal4", TOP_VSS_Y)):
        heights = sorted(CORE_TOP + box.center().y for metal, box in pair_pins[net] if metal == "Metal2")
        for y in heights:
            hwire(canvas, "Metal2", x, 0.2, y)
            stack(canvas, "Metal2", "Metal5", x, y)
        stack(canvas, rail_metal, "Metal5", x, rail_y)
        vwire(canvas, "Metal5", x, rail_y, heights[-1], STRAP)

    # ---------------------------------------------------------------------
    # predecoders above the row stack
    # ---------------------------------------------------------------------

    predecoder = draw_predecoder(layout)
    predecoder_pins = labels(predecoder)
    height = predecoder.dbbox().top
    floor = CHANNEL_FLOOR + 8 * TRACK_PITCH + PREDECODER_GAP
    left = rows.dbbox().left
    width = predecoder.dbbox().width()
    outputs = {}
    for index, (prefix, inputs) in enumerate((("PA", ("AQ0", "AQ1")), ("PB", ("AQ2", "AQ3")))):
        x0 = left + index * width
        trans = place(top, predecoder, x0, floor + height, mirror=True)
        for name, pieces in predecoder_pins.items():
            metal, box = pieces[0]
            centre = trans * box.center()
            if name.startswith("P"):
                outputs["%s%s" % (prefix, name[1:])] = (metal, centre)
            elif name in ("A0", "A1"):
                canvas.label(metal, inputs[int(name[1])], centre.x, centre.y)
            else:
                # The VSS stack stands right of its strap, clear of the
                # second predecoder's address inputs.
                for metal, box in pieces:
                    centre = trans * box.center()
                    strap = vdd_x if name == "VDD" else vss_x
                    tie_x = strap if name == "VDD" else strap + TIE_SHIFT
                    stack(canvas, metal, "Metal5", tie_x, centre.y)
                    vwire(canvas, "Metal5", strap, row_top / 2, centre.y, STRAP)
                    if tie_x != strap:
                        hwire(canvas, "Metal5", strap, tie_x, centre.y, STRAP)

    # outputs down to their tracks, across on Metal4 and onto the buses
    pb_floor = floor - PREDECODER_GAP - 3 * PB_PITCH
    for net in sorted(outputs):
        metal, centre = outputs[net]
        if net in PA_LEVEL:
            y = round(RDEN_Y + PA_LEVEL[net] * PA_PITCH, 3)
        else:
            y = round(pb_floor + int(net[2]) * PB_PITCH, 3)
        vwire(canvas, metal, centre.x, centre.y, y)
        stack(canvas, metal, "Metal4", centre.x, y)
        hwire(canvas, "Metal4", centre.x, bus[net], y, 0.20)
        stack(canvas, "Metal4", "Metal5", bus[net], y)
        vwire(canvas, "Metal5", bus[net], row_top - 0.5, y)
        canvas.label("Metal5", net.lower(), bus[net], row_top - 0.5)

    # ---------------------------------------------------------------------
    # RDEN over the top cells to the replica
    # ---------------------------------------------------------------------

    # The track runs between the top row's wordlines and the precharge's
    # VDD rail, clear of the row straps' stacks on the stack's top edge.
    vwire(canvas, "Metal5", bus["RDEN"], row_top - 0.5, RDEN_Y)
    stack(canvas, "Metal3", "Metal5", bus["RDEN"], RDEN_Y)
    hwire(canvas, "Metal3", bus["RDEN"], COLUMNS * W + 0.1, RDEN_Y, 0.20)

    # TIMED and DONE on to the top edge, beside the sense tier
    tier_top = CORE_TOP + pair.dbbox().height()
    for name in ("TIMED", "DONE"):
        metal, box = replica_pins[name][0]
        x = COLUMNS * W + box.center().x
        vwire(canvas, metal, x, box.center().y, tier_top - 0.2)

    # ---------------------------------------------------------------------
    # ports and probed nets
    # ---------------------------------------------------------------------

    for net in ("RDEN", "WREN"):
        canvas.label("Metal5", net, bus[net], 0.5)
    for net in ("VDD", "VSS", "VPP"):
        canvas.label("Metal5", net, straps[net][0], row_top / 2)
    for name, port in (("PCHB", "PCHB"), ("WDEN", "WDEN")):
        metal, x, y = core_pins[port]
        canvas.label(metal, name, x, y)
    for name in ("TIMED", "DONE"):
        metal, box = replica_pins[name][0]
        canvas.label(metal, name, COLUMNS * W + box.center().x, tier_top - 0.2)
    for net, port in (("SAEG", "SAE"), ("VREF", "VREF")):
        metal, box = pair_pins[port][0]
        canvas.label(metal, net, box.left + 0.2, CORE_TOP + box.center().y)
    for column in range(COLUMNS):
        metal, x, y = core_pins["D"]
        canvas.label(metal, "D%d" % column, column * W + x, y)
    for index in range(COLUMNS // 2):
        for tier in (0, 1):
            metal, box = pair_pins["Q%d" % tier][0]
            canvas.label(metal, "Q%d" % (2 * index + tier), 2 * index * W + box.center().x,
                         CORE_TOP + box.center().y)
    for row in range(ROWS):
        canvas.label("Metal3", "rwl%d" % row, -0.10, RWL_Y[row])
        canvas.label("Metal3", "wwl%d" % row, -0.10, WWL_Y[row])
    return top
