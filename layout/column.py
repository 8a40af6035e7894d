# ---------------------------------------------------------------------------
# column.py    bit cell, column core and andret_column layout
# ---------------------------------------------------------------------------

import pya

from layers import LAYERS, PIN_LAYERS
from pitch import (CELL_HEIGHT, CELL_WIDTH, CORE_BOTTOM, CORE_TOP, DATA_X, READ_X, ROWS,
                   RWL_OFFSET, RWL_Y, WORDLINE_WIDTH, WRITE_X, WWL_OFFSET, WWL_Y)

H = CELL_HEIGHT
W = CELL_WIDTH
TOP = ROWS * H

# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)


def device(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, child, x, y, rotation=0, mirror=False):
    trans = pya.DTrans(rotation, mirror, pya.DVector(x, y))
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def place_down(cell, mos, width, x, y):
    # Rotates a one-finger MOS so that its diffusion runs down from the
    # contact centred on (x, y); the other contact lands 0.51 um (lv) or
    # 0.98 um (hv, 0.6 um gate) lower.
    place(cell, mos, x - width / 2, y + 0.15, rotation=3)


def place_row(cell, mos, x, y):
    # unrotated MOS with its first contact centred on x, diffusion from y up
    place(cell, mos, x - 0.15, y)


def via(layout, bottom, top, columns=1, rows=1):
    return layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows})


def poly_contact(cell, x, y):
    rect(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "Metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def pads(cell, x, y, metals, half=0.20):
    # widens a via stack's inner pads to the 0.144 um2 minimum area
    for metal in metals:
        rect(cell, metal, x - half, y - half, x + half, y + half)


def label(cell, metal, text, x, y, half=0.05):
    layout = cell.layout()
    pin = layout.layer(*PIN_LAYERS[metal])
    cell.shapes(pin).insert(pya.DBox(x - half, y - half, x + half, y + half))
    cell.shapes(pin).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def rail(cell, metal, y, half, x1=0.0, x2=W):
    rect(cell, metal, x1, y - half, x2, y + half)


# ---------------------------------------------------------------------------
# bit cell
# ---------------------------------------------------------------------------

# MIM centred in the cell, its Metal5 plate 0.6 um around it (MIM.c)
MIM_X = round((W - 1.8) / 2, 3)
MIM_Y = round((H - 2.2) / 2, 3)

# Islands that face each other across a cell's top or bottom edge get a
# grounded Metal5 strip between them when the gap allows one (0.24 um to
# either island), because their direct coupling lifts a held zero.
STRIP_WIDTH = round(H - 3.4 - 2 * 0.24, 3)

# SN stack from the MR gate up to Metal4, and the Via4 onto the island
SN_X      = 1.50
SN_Y      = round(H - 1.64, 3)
SN_VIA4_Y = round(MIM_Y - 0.30, 3)

# VSS strap, substrate tie and the Metal4 strap that feeds the shields
TIE_X       = 2.90
TIE_VIA_Y   = round(MIM_Y + 0.39, 3)
STRIP_VIA_X = 0.90

# Metal4 shield over both wordlines, from 0.25 um above the SN strap up to
# the shared top edge
SHIELD_Y = round(SN_Y + 0.40, 3)

# probe point on the SN strap, and the sheet's TopVia1 column
SN_LABEL_Y  = 1.40
SHEET_TAP_X = W / 2


def draw_bitcell(layout):
    cell = layout.create_cell("andret_bitcell")

    # devices
    # Bitline contacts sit on the cell's top edge, so the mirrored neighbour
    # shares them and the diffusion around them.
    write = device(layout, "nmosHV", w="0.3u", l="0.6u", ng=1)
    read = device(layout, "nmos", w="0.4u", l="0.13u", ng=1)
    place_down(cell, write, 0.30, WRITE_X, H)
    place_down(cell, read, 0.40, READ_X, H)

    # MR overlaps MS on their shared node, so the read stack is one diffusion
    place_down(cell, read, 0.40, READ_X, H - 0.51)

    # WWL gate contact, left of the write diffusion
    rect(cell, "GatPoly", 0.27, H - 0.64, 0.57, H - 0.34)
    rect(cell, "Cont", 0.34, H - 0.57, 0.50, H - 0.41)
    rect(cell, "Metal1", 0.275, H - 0.65, 0.565, H - 0.33)
    place(cell, via(layout, "Metal1", "Metal2"), 0.42, H - 0.49)
    rect(cell, "Metal2", 0.275, WWL_OFFSET - 0.10, 0.565, H - 0.39)
    place(cell, via(layout, "Metal2", "Metal3"), 0.42, WWL_OFFSET)

    # RWL gate contact, between the diffusions
    rect(cell, "GatPoly", 1.45, H - 0.405, 1.75, H - 0.105)
    rect(cell, "GatPoly", 1.45, H - 0.32, 1.82, H - 0.19)
    rect(cell, "Cont", 1.52, H - 0.335, 1.68, H - 0.175)
    rect(cell, "Metal1", 1.455, H - 0.415, 1.745, H - 0.095)
    rect(cell, "Metal2", 1.455, H - 0.66, 1.745, RWL_OFFSET + 0.10)
    place(cell, via(layout, "Metal1", "Metal3"), 1.60, RWL_OFFSET)

    # wordlines
    rail(cell, "Metal3", WWL_OFFSET, WORDLINE_WIDTH / 2)
    rail(cell, "Metal3", RWL_OFFSET, WORDLINE_WIDTH / 2)

    # bitlines, WBL over the write diffusion and RBL over the read one
    for x in (WRITE_X, READ_X):
        rect(cell, "Metal1", x - 0.145, H - 0.16, x + 0.145, H + 0.16)
        place(cell, via(layout, "Metal1", "Metal2"), x, H)
        rect(cell, "Metal2", x - 0.10, 0, x + 0.10, H)

    # storage node: MW source, MR gate and the stack down to the island's Via4
    rect(cell, "GatPoly", 1.45, H - 0.915, 1.75, H - 0.615)
    rect(cell, "GatPoly", 1.45, H - 0.83, 1.82, H - 0.70)
    rect(cell, "Cont", 1.52, H - 0.845, 1.68, H - 0.685)
    rect(cell, "Metal1", 0.75, H - 1.06, 1.73, H - 0.90)
    rect(cell, "Metal1", 1.355, SN_Y - 0.105, 1.73, H - 0.68)
    rect(cell, "Metal1", READ_X - 0.20, H - 0.625, READ_X + 0.20, H - 0.395)
    place(cell, via(layout, "Metal1", "Metal4"), SN_X, SN_Y)
    pads(cell, SN_X, SN_Y, ("Metal2", "Metal3"))
    rect(cell, "Metal4", SN_X - 0.15, SN_VIA4_Y - 0.15, SN_X + 0.15, SN_Y + 0.15)

    # Via4 in the island's margin, clear of the MIM
    place(cell, via(layout, "Metal4", "Metal5"), SN_X, SN_VIA4_Y)

    # storage capacitor, SN on the Metal5 island that the PCell draws
    place(cell, device(layout, "cmim", w="1.8u", l="2.2u"), MIM_X, MIM_Y)

    # VSS: MR source to the strap and a tie on the bottom edge
    # The tie is shared with the mirrored cell below, so every pair boundary
    # carries one and no N+ area is more than a cell from a tie (LU.b).
    rect(cell, "Metal1", READ_X - 0.20, H - 1.10, TIE_X + 0.15, H - 0.94)
    rect(cell, "Metal1", TIE_X - 0.15, 0, TIE_X + 0.15, H - 0.94)
    place(cell, via(layout, "Metal1", "Metal4"), TIE_X, TIE_VIA_Y)
    pads(cell, TIE_X, TIE_VIA_Y, ("Metal2", "Metal3"))
    place(cell, device(layout, "ptap1", w="0.5u", l="0.5u"), TIE_X - 0.25, -0.25)

    # VSS on Metal4: strap along the column and shield over the wordlines
    rect(cell, "Metal4", TIE_X - 0.15, 0, TIE_X + 0.15, H)
    rect(cell, "Metal4", 0, SHIELD_Y, W, H)

    # grounded strips, half of each on either side of the edge, tied to the
    # strap at the bottom edge and to the shield at the top one
    if STRIP_WIDTH >= 0.20:
        half = STRIP_WIDTH / 2
        rect(cell, "Metal5", 0, -half, W, half)
        rect(cell, "Metal5", 0, H - half, W, H + half)
        rect(cell, "Via4", TIE_X - 0.095, -0.095, TIE_X + 0.095, 0.095)
        rect(cell, "Via4", STRIP_VIA_X - 0.095, H - 0.095, STRIP_VIA_X + 0.095, H + 0.095)
    return cell


def sheet_tap(core, y):
    # The TopVia1 sits mid-column, 0.42 um inside the sheet's edges, and a
    # Metal5 strip brings it to the strap's Via4.
    place(core, via(core.layout(), "Metal4", "Metal5"), TIE_X, y)
    rect(core, "Metal5", SHEET_TAP_X - 0.31, y - 0.31, TIE_X + 0.31, y + 0.31)
    rect(core, "TopVia1", SHEET_TAP_X - 0.21, y - 0.21, SHEET_TAP_X + 0.21, y + 0.21)


# ---------------------------------------------------------------------------
# write driver, below the array
# ---------------------------------------------------------------------------

# PMOS diffusions rise from P_Y, NMOS ones fall from N_TOP
P_Y   = -2.85
N_TOP = -4.85
STACK_X    = 0.50
INVERTER_X = 2.03

# rails, bottom up
WDEN_Y       = -7.55
VSS_Y        = -6.95
D_Y          = -6.30
DRIVER_VDD_Y = -1.35
DRIVER_TIE_Y = -3.55


def draw_write_driver(core):
    layout = core.layout()
    stack_p = device(layout, "pmos", w="2.0u", l="0.13u", ng=1)
    stack_n = device(layout, "nmos", w="1.0u", l="0.13u", ng=1)
    inverter_p = device(layout, "pmos", w="0.84u", l="0.13u", ng=1)
    inverter_n = device(layout, "nmos", w="0.42u", l="0.13u", ng=1)

    # tri-state stack, WBL | db | pu or pd | wdb or WDEN | supply
    # Each pair of one-finger devices overlaps on the inner node, so the
    # stack is one diffusion with no wiring between its halves.
    for x in (STACK_X, STACK_X + 0.51):
        place_row(core, stack_p, x, P_Y)
        place_row(core, stack_n, x, N_TOP - 1.0)

    # inverters, db | D | supply | WDEN | wdb
    for x in (INVERTER_X, INVERTER_X + 0.51):
        place_row(core, inverter_p, x, P_Y)
        place_row(core, inverter_n, x, N_TOP - 0.42)

    # gates shared by both rows
    db_gate = STACK_X + 0.255
    stack_gate = STACK_X + 0.765
    d_gate = INVERTER_X + 0.255
    enable_gate = INVERTER_X + 0.765
    for x in (db_gate, d_gate, enable_gate):
        rect(core, "GatPoly", x - 0.065, N_TOP + 0.18, x + 0.065, P_Y - 0.18)

    # gate contacts in the gap between the rows
    poly_contact(core, db_gate, -3.85)
    poly_contact(core, stack_gate, -3.25)
    rect(core, "GatPoly", stack_gate - 0.065, -3.25, stack_gate + 0.065, P_Y - 0.18)
    poly_contact(core, stack_gate, -4.45)
    rect(core, "GatPoly", stack_gate - 0.065, N_TOP + 0.18, stack_gate + 0.065, -4.45)
    poly_contact(core, enable_gate, -3.85)

    # D contact below both NMOS rows, left of the inverters' VSS drop
    rect(core, "GatPoly", d_gate - 0.065, D_Y, d_gate + 0.065, N_TOP - 0.42)
    rect(core, "GatPoly", DATA_X, D_Y - 0.15, d_gate + 0.065, D_Y + 0.15)
    poly_contact(core, DATA_X, D_Y)
    place(core, via(layout, "Metal1", "Metal2"), DATA_X, D_Y)
    rect(core, "Metal2", DATA_X - 0.10, CORE_BOTTOM, DATA_X + 0.10, D_Y + 0.10)

    # db: inverter outputs to the stack's shared gate
    rect(core, "Metal1", INVERTER_X - 0.08, N_TOP, INVERTER_X + 0.08, P_Y)
    rect(core, "Metal1", db_gate - 0.145, -3.93, INVERTER_X + 0.08, -3.77)

    # wdb on Metal3, from the inverter outputs to the PMOS stack gate
    wdb_x = INVERTER_X + 1.02
    for y in (P_Y + 0.42, N_TOP - 0.21):
        place(core, via(layout, "Metal1", "Metal3"), wdb_x, y)
        rect(core, "Metal2", wdb_x - 0.145, y - 0.25, wdb_x + 0.145, y + 0.25)
    place(core, via(layout, "Metal1", "Metal3"), stack_gate, -3.25)
    pads(core, stack_gate, -3.25, ("Metal2",))
    rect(core, "Metal3", wdb_x - 0.10, N_TOP - 0.31, wdb_x + 0.10, P_Y + 0.52)
    rect(core, "Metal3", stack_gate - 0.10, -3.35, wdb_x + 0.10, -3.15)

    # WDEN on Metal2 from the inverter gate to the NMOS stack gate and down
    # to its rail
    for x, y in ((enable_gate, -3.85), (stack_gate, -4.45)):
        place(core, via(layout, "Metal1", "Metal2"), x, y)
    rect(core, "Metal2", stack_gate - 0.10, -3.95, enable_gate + 0.145, -3.75)
    rect(core, "Metal2", stack_gate - 0.10, WDEN_Y, stack_gate + 0.10, -3.75)
    place(core, via(layout, "Metal2", "Metal3"), stack_gate, WDEN_Y)
    rail(core, "Metal3", WDEN_Y, 0.10)

    # WBL from both drains up to the array's track
    for y in (-1.20, N_TOP - 0.50):
        rect(core, "Metal1", STACK_X - 0.145, y - 0.16, STACK_X + 0.145, y + 0.16)
        place(core, via(layout, "Metal1", "Metal2"), STACK_X, y)
    rect(core, "Metal2", STACK_X - 0.10, N_TOP - 0.60, STACK_X + 0.10, -0.30)
    rect(core, "Metal2", STACK_X - 0.10, -0.50, WRITE_X + 0.10, -0.30)
    rect(core, "Metal2", WRITE_X - 0.10, -0.50, WRITE_X + 0.10, 0)

    # VDD: ntap over the inverters, the rail and its Metal3 track
    vdd_y = DRIVER_VDD_Y
    rect(core, "Metal1", STACK_X + 0.94, vdd_y - 0.15, W - 0.20, vdd_y + 0.15)
    rect(core, "Metal1", INVERTER_X + 0.43, P_Y + 0.84, INVERTER_X + 0.59, vdd_y)
    place(core, device(layout, "ntap1", w="1.0u", l="0.6u"), 2.05, vdd_y - 0.30)
    place(core, via(layout, "Metal1", "Metal3"), 1.80, vdd_y)
    pads(core, 1.80, vdd_y, ("Metal2",))
    rail(core, "Metal3", vdd_y, 0.15)
    rect(core, "NWell", 0, P_Y - 0.31, W, -0.54)

    # The inverter's pSD ends 0.03 um short of the next core's stack, so a
    # bar across the core merges the two (pSD.b).
    rect(core, "pSD", 0, P_Y - 0.30, W, P_Y + 1.14)

    # VSS rail with ties, on Metal1 and Metal4
    rail(core, "Metal1", VSS_Y, 0.15)
    for x in (0.30, 1.90):
        place(core, device(layout, "ptap1", w="1.0u", l="0.3u"), x, VSS_Y - 0.15)
    rect(core, "Metal1", STACK_X + 0.94, VSS_Y, STACK_X + 1.10, N_TOP - 1.0)
    source = (INVERTER_X + 0.51, N_TOP - 0.21)
    rect(core, "Metal1", source[0] - 0.145, source[1] - 0.105, source[0] + 0.145, source[1] + 0.105)
    place(core, via(layout, "Metal1", "Metal2"), *source)
    rect(core, "Metal2", source[0] - 0.10, VSS_Y, source[0] + 0.10, source[1] + 0.10)
    place(core, via(layout, "Metal1", "Metal4"), source[0], VSS_Y)
    pads(core, source[0], VSS_Y, ("Metal2", "Metal3"))
    rail(core, "Metal4", VSS_Y, 0.15)

    # VSS strap up to the array, with a tap onto the TopMetal1 sheet
    rect(core, "Metal4", TIE_X - 0.15, VSS_Y, TIE_X + 0.15, 0)
    sheet_tap(core, DRIVER_TIE_Y)

    return {"D": ("Metal2", DATA_X, CORE_BOTTOM + 0.10), "WDEN": ("Metal3", 0.30, WDEN_Y),
            "VDD": ("Metal3", 0.30, vdd_y), "VSS": ("Metal4", 0.30, VSS_Y)}


# ---------------------------------------------------------------------------
# precharge, above the array
# ---------------------------------------------------------------------------

PRECHARGE_Y     = TOP + 0.92
PRECHARGE_VDD_Y = PRECHARGE_Y + 0.50
PCHB_Y          = PRECHARGE_Y + 1.50
PCHB_VIA_X      = 1.30
PRECHARGE_TAP_Y = TOP + 0.90
TOP_VSS_Y       = PCHB_Y


def draw_precharge(core):
    layout = core.layout()
    bottom = PRECHARGE_Y

    # VDD | PCHB | RBL, its drain on the RBL track
    place_row(core, device(layout, "pmos", w="1.0u", l="0.13u", ng=1), READ_X - 0.51, bottom)
    rect(core, "Metal2", READ_X - 0.10, TOP, READ_X + 0.10, CORE_TOP)
    place(core, via(layout, "Metal1", "Metal2"), READ_X, bottom + 0.50)

    # PCHB: gate contact above the diffusion, then a Metal3 rail
    gate = READ_X - 0.255
    poly_contact(core, gate, PCHB_Y)
    rect(core, "GatPoly", gate - 0.065, bottom + 1.0, gate + 0.065, PCHB_Y)
    rect(core, "Metal1", PCHB_VIA_X - 0.145, PCHB_Y - 0.16, gate, PCHB_Y + 0.16)
    place(core, via(layout, "Metal1", "Metal3"), PCHB_VIA_X, PCHB_Y)
    pads(core, PCHB_VIA_X, PCHB_Y, ("Metal2",))
    rail(core, "Metal3", PCHB_Y, 0.10)

    # VDD: ntap left of the PMOS, the rail and its Metal3 track
    vdd_y = PRECHARGE_VDD_Y
    place(core, device(layout, "ntap1", w="1.0u", l="0.6u"), 0.25, vdd_y - 0.30)
    rect(core, "Metal1", 0.33, vdd_y - 0.15, READ_X - 0.43, vdd_y + 0.15)
    place(core, via(layout, "Metal1", "Metal3"), 0.80, vdd_y)
    pads(core, 0.80, vdd_y, ("Metal2",))
    rail(core, "Metal3", vdd_y, 0.15)
    rect(core, "NWell", 0, TOP + 0.52, W, bottom + 1.35)

    # VSS strap from the array to the top rail, with a tap onto the sheet
    rect(core, "Metal4", TIE_X - 0.15, TOP, TIE_X + 0.15, TOP_VSS_Y)
    rail(core, "Metal4", TOP_VSS_Y, 0.20)
    sheet_tap(core, PRECHARGE_TAP_Y)

    return {"PCHB": ("Metal3", 0.30, PCHB_Y), "RBL": ("Metal2", READ_X, CORE_TOP - 0.10),
            "VDD_TOP": ("Metal3", 0.30, vdd_y), "VSS_TOP": ("Metal4", 0.30, TOP_VSS_Y)}


# ---------------------------------------------------------------------------
# column core
# ---------------------------------------------------------------------------


def draw_core(layout):
    core = layout.create_cell("andret_column_core")
    bitcell = draw_bitcell(layout)

    # array in mirrored pairs
    for row in range(ROWS):
        if row % 2:
            place(core, bitcell, 0, (row + 1) * H, mirror=True)
        else:
            place(core, bitcell, 0, row * H)

    # MIM top plates as one VSS sheet, tapped from the strap at both ends
    rect(core, "TopMetal1", 0, DRIVER_TIE_Y - 0.82, W, PRECHARGE_TAP_Y + 0.82)

    pins = draw_write_driver(core)
    pins.update(draw_precharge(core))
    for row in range(ROWS):
        pins["WWL%d" % row] = ("Metal3", 0.10, WWL_Y[row])
        pins["RWL%d" % row] = ("Metal3", 0.10, RWL_Y[row])
        sn_y = (row + 1) * H - SN_LABEL_Y if row % 2 else row * H + SN_LABEL_Y
        pins["sn%d" % row] = ("Metal4", SN_X, sn_y)
    return core, pins


# ---------------------------------------------------------------------------
# sense amplifier, above the core
# ---------------------------------------------------------------------------

# room between the core's top edge and the amplifier for the RBL jog
AMPLIFIER_GAP = 1.00
RISER_SPACE   = 0.60


def connect(cell, metal, x, y):
    # via stack from Metal2 to a pin's metal, if it is not Metal2
    if metal == "Metal2":
        return
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    low, high = sorted((metal, "Metal2"), key=order.index)
    place(cell, via(cell.layout(), low, high), x, y)
    pads(cell, x, y, [name for name in order[order.index(low) + 1:order.index(high)]])


def draw_amplifier(column):
    from sense_amp import draw_sense_amp

    layout = column.layout()
    amplifier, pins = draw_sense_amp(layout)
    box = amplifier.dbbox()

    # Flip the amplifier if its RBL pin is on its top edge, so that RBL
    # faces the core.
    bottom = CORE_TOP + AMPLIFIER_GAP
    if pins["RBL"][1].center().y > box.center().y:
        trans = pya.DTrans(0, True, pya.DVector(-box.left, bottom + box.top))
    else:
        trans = pya.DTrans(0, False, pya.DVector(-box.left, bottom - box.bottom))
    column.insert(pya.DCellInstArray(amplifier.cell_index(), trans))
    pin = {name: (metal, trans * area) for name, (metal, area) in pins.items()}
    placed = trans * box

    # RBL from the core's top edge into the amplifier's pin
    metal, rbl = pin["RBL"]
    turn = CORE_TOP + AMPLIFIER_GAP / 2
    x = rbl.center().x
    rect(column, "Metal2", READ_X - 0.10, CORE_TOP, READ_X + 0.10, turn + 0.10)
    rect(column, "Metal2", min(x, READ_X) - 0.10, turn - 0.10, max(x, READ_X) + 0.10, turn + 0.10)
    rect(column, "Metal2", x - 0.10, turn - 0.10, x + 0.10, turn + 0.10)
    connect(column, metal, x, turn)
    rect(column, metal, x - 0.10, turn - 0.10, x + 0.10, rbl.bottom + 0.10)

    return pin, placed


def riser(column, rail_pin, core_y, core_metal, x):
    # Metal2 riser from a core rail, extended on its own metal, to the end of
    # an amplifier rail
    metal, area = rail_pin
    y = area.center().y
    rect(column, core_metal, min(x - 0.15, 0.0), core_y - 0.15, max(x + 0.15, W), core_y + 0.15)
    connect(column, core_metal, x, core_y)
    rect(column, "Metal2", x - 0.10, min(core_y, y) - 0.10, x + 0.10, max(core_y, y) + 0.10)
    end = area.right if x > area.right else area.left
    rect(column, metal, min(x, end) - 0.10, area.bottom, max(x, end) + 0.10, area.top)
    connect(column, metal, x, y)


# ---------------------------------------------------------------------------
# column
# ---------------------------------------------------------------------------


def draw_column(layout):
    column = layout.create_cell("andret_column")
    core, pins = draw_core(layout)
    place(column, core, 0, 0)

    pin, placed = draw_amplifier(column)

    # VDD to the amplifier's right, VSS to its left
    # The risers pass outside the amplifier, so they need nothing of its
    # inside. VDD's bottom rail joins the top one on the same riser.
    right = placed.right + RISER_SPACE
    left = placed.left - RISER_SPACE
    riser(column, pin["VDD"], PRECHARGE_VDD_Y, "Metal3", right)
    rect(column, "Metal3", W, DRIVER_VDD_Y - 0.15, right + 0.15, DRIVER_VDD_Y + 0.15)
    connect(column, "Metal3", right, DRIVER_VDD_Y)
    rect(column, "Metal2", right - 0.10, DRIVER_VDD_Y - 0.10, right + 0.10, PRECHARGE_VDD_Y)
    riser(column, pin["VSS"], TOP_VSS_Y, "Metal4", left)

    # labels: ports, and the storage nodes that benches probe
    for name in ("SAE", "VREF", "Q"):
        metal, area = pin[name]
        pins[name] = (metal, area.center().x, area.center().y)
    metal, area = pin["VREFL"]
    pins["vrefl"] = (metal, area.center().x, area.center().y)
    for name in ("RBL", "VDD_TOP", "VSS_TOP"):
        del pins[name]
    for name, (metal, x, y) in pins.items():
        label(column, metal, name, x, y)
    return column


# ---------------------------------------------------------------------------
# tile of abutted cores
# ---------------------------------------------------------------------------


def draw_core_tile(layout, count=3):
    tile = layout.create_cell("andret_core_tile")
    core, pins = draw_core(layout)
    for index in range(count):
        place(tile, core, index * W, 0)

    # Rails and wordlines join across the cores, so they are labelled once.
    # The top and bottom VDD rails stay apart inside a core.
    pins["VDDP"] = pins.pop("VDD_TOP")
    del pins["VSS_TOP"]
    for name, (metal, x, y) in pins.items():
        if name in ("D", "RBL") or name.startswith("sn"):
            for index in range(count):
                text = "%s%d" % (name, index) if name in ("D", "RBL") else "c%d_%s" % (index, name)
                label(tile, metal, text, x + index * W, y)
        else:
            label(tile, metal, name, x, y)
    return tile
