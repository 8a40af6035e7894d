# ---------------------------------------------------------------------------
# column.py    andret_column layout: cells, precharge, driver, amplifier
# ---------------------------------------------------------------------------

import pya

from layers import LAYERS, PIN_LAYERS
from pitch import CELL_HEIGHT, CELL_WIDTH, ROWS, RWL_OFFSET, RWL_Y, WWL_OFFSET, WWL_Y, WORDLINE_WIDTH

H = CELL_HEIGHT
W = CELL_WIDTH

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


# ---------------------------------------------------------------------------
# bit cell
# ---------------------------------------------------------------------------

# x of the write and read diffusions, and of the MIM's left edge
WRITE_X = 0.90
READ_X  = 2.20
MIM_X   = 0.60
MIM_Y   = 0.54

# SN climbs to its own Metal5 island in a hole of the VSS plate
ISLAND_X = 3.55
ISLAND_Y = 1.64
HOLE     = (3.00, 1.09, 4.10, 2.19)

# VSS strap and substrate tie
TIE_X = 2.90

# supply straps on Metal4 between the periphery above and below
VDD_X = 4.50
VSS_X = 3.90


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
    rect(cell, "GatPoly", 0.27, 2.64, 0.57, 2.94)
    rect(cell, "Cont", 0.34, 2.71, 0.50, 2.87)
    rect(cell, "Metal1", 0.275, 2.63, 0.565, 2.95)
    place(cell, via(layout, "Metal1", "Metal2"), 0.42, 2.79)
    rect(cell, "Metal2", 0.275, WWL_OFFSET - 0.10, 0.565, 2.89)
    place(cell, via(layout, "Metal2", "Metal3"), 0.42, WWL_OFFSET)

    # RWL gate contact, between the diffusions
    rect(cell, "GatPoly", 1.45, 2.875, 1.75, 3.175)
    rect(cell, "GatPoly", 1.45, 2.96, 1.82, 3.09)
    rect(cell, "Cont", 1.52, 2.945, 1.68, 3.105)
    rect(cell, "Metal1", 1.455, 2.865, 1.745, 3.185)
    rect(cell, "Metal2", 1.455, 2.62, 1.745, RWL_OFFSET + 0.10)
    place(cell, via(layout, "Metal1", "Metal3"), 1.60, RWL_OFFSET)

    # wordlines
    rect(cell, "Metal3", 0, WWL_OFFSET - WORDLINE_WIDTH / 2, W, WWL_OFFSET + WORDLINE_WIDTH / 2)
    rect(cell, "Metal3", 0, RWL_OFFSET - WORDLINE_WIDTH / 2, W, RWL_OFFSET + WORDLINE_WIDTH / 2)

    # bitlines, WBL over the write diffusion and RBL over the read one
    for x in (WRITE_X, READ_X):
        rect(cell, "Metal1", x - 0.145, H - 0.16, x + 0.145, H + 0.16)
        place(cell, via(layout, "Metal1", "Metal2"), x, H)
        rect(cell, "Metal2", x - 0.10, 0, x + 0.10, H)

    # storage node: MW source, MR gate and the stack up to the MIM
    rect(cell, "GatPoly", 1.45, 2.365, 1.75, 2.665)
    rect(cell, "GatPoly", 1.45, 2.45, 1.82, 2.58)
    rect(cell, "Cont", 1.52, 2.435, 1.68, 2.595)
    rect(cell, "Metal1", 0.75, 2.22, 1.73, 2.38)
    rect(cell, "Metal1", 1.355, ISLAND_Y - 0.105, 1.73, 2.60)
    rect(cell, "Metal1", READ_X - 0.20, 2.655, READ_X + 0.20, 2.885)
    place(cell, via(layout, "Metal1", "Metal4"), 1.50, ISLAND_Y)
    pads(cell, 1.50, ISLAND_Y, ("Metal2", "Metal3"))
    rect(cell, "Metal4", 1.355, ISLAND_Y - 0.10, ISLAND_X + 0.15, ISLAND_Y + 0.10)
    place(cell, via(layout, "Metal4", "Metal5"), ISLAND_X, ISLAND_Y)
    rect(cell, "Metal5", ISLAND_X - 0.31, ISLAND_Y - 0.31, ISLAND_X + 0.31, ISLAND_Y + 0.31)
    rect(cell, "TopVia1", ISLAND_X - 0.21, ISLAND_Y - 0.21, ISLAND_X + 0.21, ISLAND_Y + 0.21)

    # storage capacitor
    # The kit's top plate is 1.26 um wide, under TopMetal1's 1.64 um minimum,
    # so a wider strip covers it and runs on to the island's TopVia1.
    place(cell, device(layout, "cmim", w="1.8u", l="2.2u"), MIM_X, MIM_Y)
    rect(cell, "TopMetal1", MIM_X + 0.27, ISLAND_Y - 0.82, ISLAND_X + 0.63, ISLAND_Y + 0.82)

    # VSS: MR source to the strap, the plate and a tie on the bottom edge
    # The tie is shared with the mirrored cell below, so every pair boundary
    # carries one and no N+ area is more than a cell from a tie (LU.b).
    rect(cell, "Metal1", READ_X - 0.20, 2.18, TIE_X + 0.15, 2.34)
    rect(cell, "Metal1", TIE_X - 0.15, 0, TIE_X + 0.15, 2.34)
    place(cell, via(layout, "Metal1", "Metal5"), TIE_X, 0.75)
    pads(cell, TIE_X, 0.75, ("Metal2", "Metal3", "Metal4"))
    place(cell, device(layout, "ptap1", w="0.5u", l="0.5u"), TIE_X - 0.25, -0.25)
    return cell


def plate(cell, bottom, top):
    def box(x1, y1, x2, y2):
        return pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(cell.layout().dbu))

    region = box(0, bottom, W, top)
    for row in range(ROWS):
        x1, y1, x2, y2 = HOLE
        if row % 2:
            y1, y2 = (row + 1) * H - y2, (row + 1) * H - y1
        else:
            y1, y2 = row * H + y1, row * H + y2
        region -= box(x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), "Metal5")).insert(region)


# ---------------------------------------------------------------------------
# write driver, below the array
# ---------------------------------------------------------------------------

# PMOS diffusions rise from P_Y, NMOS ones fall from N_TOP
P_Y   = -2.85
N_TOP = -4.85
STACK_X    = 0.50
INVERTER_X = 2.03


def draw_write_driver(column):
    layout = column.layout()
    stack_p = device(layout, "pmos", w="2.0u", l="0.13u", ng=1)
    stack_n = device(layout, "nmos", w="1.0u", l="0.13u", ng=1)
    inverter_p = device(layout, "pmos", w="0.84u", l="0.13u", ng=1)
    inverter_n = device(layout, "nmos", w="0.42u", l="0.13u", ng=1)

    # tri-state stack, WBL | db | pu or pd | wdb or WDEN | supply
    # Each pair of one-finger devices overlaps on the inner node, so the
    # stack is one diffusion with no wiring between its halves.
    for x in (STACK_X, STACK_X + 0.51):
        place_row(column, stack_p, x, P_Y)
        place_row(column, stack_n, x, N_TOP - 1.0)

    # inverters, db | D | supply | WDEN | wdb
    for x in (INVERTER_X, INVERTER_X + 0.51):
        place_row(column, inverter_p, x, P_Y)
        place_row(column, inverter_n, x, N_TOP - 0.42)

    # gates shared by both rows
    db_gate = STACK_X + 0.255
    stack_gate = STACK_X + 0.765
    d_gate = INVERTER_X + 0.255
    enable_gate = INVERTER_X + 0.765
    for x in (db_gate, d_gate, enable_gate):
        rect(column, "GatPoly", x - 0.065, N_TOP + 0.18, x + 0.065, P_Y - 0.18)

    # gate contacts in the gap between the rows
    poly_contact(column, db_gate, -3.85)
    poly_contact(column, stack_gate, -3.25)
    rect(column, "GatPoly", stack_gate - 0.065, -3.25, stack_gate + 0.065, P_Y - 0.18)
    poly_contact(column, stack_gate, -4.45)
    rect(column, "GatPoly", stack_gate - 0.065, N_TOP + 0.18, stack_gate + 0.065, -4.45)
    poly_contact(column, enable_gate, -3.85)

    # D contact under the NMOS row
    poly_contact(column, d_gate, -5.75)
    rect(column, "GatPoly", d_gate - 0.065, -5.75, d_gate + 0.065, N_TOP - 0.42)

    # db: inverter outputs to the stack's shared gate
    rect(column, "Metal1", INVERTER_X - 0.08, N_TOP, INVERTER_X + 0.08, P_Y)
    rect(column, "Metal1", db_gate - 0.145, -3.93, INVERTER_X + 0.08, -3.77)

    # wdb on Metal3, from the inverter outputs to the PMOS stack gate
    wdb_x = INVERTER_X + 1.02
    for y in (P_Y + 0.42, N_TOP - 0.21):
        place(column, via(layout, "Metal1", "Metal3"), wdb_x, y)
        rect(column, "Metal2", wdb_x - 0.145, y - 0.25, wdb_x + 0.145, y + 0.25)
    place(column, via(layout, "Metal1", "Metal3"), stack_gate, -3.25)
    pads(column, stack_gate, -3.25, ("Metal2",))
    rect(column, "Metal3", wdb_x - 0.10, N_TOP - 0.31, wdb_x + 0.10, P_Y + 0.52)
    rect(column, "Metal3", stack_gate - 0.10, -3.35, wdb_x + 0.10, -3.15)

    # WDEN on Metal2, inverter gate to the NMOS stack gate
    for x, y in ((enable_gate, -3.85), (stack_gate, -4.45)):
        place(column, via(layout, "Metal1", "Metal2"), x, y)
    rect(column, "Metal2", stack_gate - 0.10, -3.95, enable_gate + 0.145, -3.75)
    rect(column, "Metal2", stack_gate - 0.10, -4.60, stack_gate + 0.10, -3.75)

    # WBL from both drains up to the array's track
    for y in (-1.20, N_TOP - 0.50):
        rect(column, "Metal1", STACK_X - 0.145, y - 0.16, STACK_X + 0.145, y + 0.16)
        place(column, via(layout, "Metal1", "Metal2"), STACK_X, y)
    rect(column, "Metal2", STACK_X - 0.10, N_TOP - 0.60, STACK_X + 0.10, -0.30)
    rect(column, "Metal2", STACK_X - 0.10, -0.50, WRITE_X + 0.10, -0.30)
    rect(column, "Metal2", WRITE_X - 0.10, -0.50, WRITE_X + 0.10, 0)

    # VDD rail, ntap and the strap to the top of the column
    vdd_y = -1.45
    rect(column, "Metal1", STACK_X + 0.94, vdd_y - 0.15, VDD_X + 0.145, vdd_y + 0.15)
    rect(column, "Metal1", INVERTER_X + 0.43, vdd_y, INVERTER_X + 0.59, P_Y + 0.84)
    place(column, device(layout, "ntap1", w="1.0u", l="0.6u"), 3.50, vdd_y - 0.30)
    place(column, via(layout, "Metal1", "Metal4"), VDD_X, vdd_y)
    pads(column, VDD_X, vdd_y, ("Metal2", "Metal3"))
    rect(column, "NWell", 0.04, P_Y - 0.31, 4.74, -0.54)

    # VSS rail with ties, and the strap up to the plate
    vss_y = -6.85
    rect(column, "Metal1", 0.30, vss_y - 0.15, 4.20, vss_y + 0.15)
    for x in (0.30, 3.00):
        place(column, device(layout, "ptap1", w="1.0u", l="0.3u"), x, vss_y - 0.15)
    rect(column, "Metal1", STACK_X + 0.94, vss_y, STACK_X + 1.10, N_TOP - 1.0)
    source = (INVERTER_X + 0.51, N_TOP - 0.21)
    rect(column, "Metal1", source[0] - 0.145, source[1] - 0.105, source[0] + 0.145, source[1] + 0.105)
    place(column, via(layout, "Metal1", "Metal2"), *source)
    rect(column, "Metal2", source[0] - 0.10, vss_y - 0.10, source[0] + 0.10, source[1] + 0.10)
    place(column, via(layout, "Metal1", "Metal2"), source[0], vss_y)
    place(column, via(layout, "Metal1", "Metal4"), VSS_X, vss_y)
    pads(column, VSS_X, vss_y, ("Metal2", "Metal3"))
    rect(column, "Metal4", VSS_X - 0.15, vss_y, VSS_X + 0.15, -0.40)
    place(column, via(layout, "Metal4", "Metal5"), VSS_X, -0.40)

    return {"D": ("Metal1", d_gate, -5.75), "WDEN": ("Metal2", 2.00, -3.85),
            "VDD": ("Metal1", 2.00, vdd_y), "VSS": ("Metal1", 2.00, vss_y),
            "wbl": ("Metal2", STACK_X, -3.00)}


# ---------------------------------------------------------------------------
# precharge, above the array
# ---------------------------------------------------------------------------

TOP = ROWS * H
PRECHARGE_Y = TOP + 0.92
PRECHARGE_VDD_Y = PRECHARGE_Y + 0.50


def draw_precharge(column):
    layout = column.layout()
    bottom = PRECHARGE_Y

    # RBL | PCHB | VDD, its drain on the RBL track
    place_row(column, device(layout, "pmos", w="1.0u", l="0.13u", ng=1), READ_X, bottom)
    rect(column, "Metal2", READ_X - 0.10, TOP, READ_X + 0.10, bottom + 0.60)
    place(column, via(layout, "Metal1", "Metal2"), READ_X, bottom + 0.50)

    gate = READ_X + 0.255
    poly_contact(column, gate, bottom + 1.50)
    rect(column, "GatPoly", gate - 0.065, bottom + 1.0, gate + 0.065, bottom + 1.50)

    # VDD rail, ntap and the top of the strap
    vdd_y = PRECHARGE_VDD_Y
    rect(column, "Metal1", READ_X + 0.43, vdd_y - 0.15, VDD_X + 0.145, vdd_y + 0.15)
    place(column, device(layout, "ntap1", w="1.0u", l="0.6u"), 3.30, vdd_y - 0.30)
    place(column, via(layout, "Metal1", "Metal4"), VDD_X, vdd_y)
    pads(column, VDD_X, vdd_y, ("Metal2", "Metal3"))
    rect(column, "Metal4", VDD_X - 0.15, -1.55, VDD_X + 0.15, vdd_y + 0.10)
    rect(column, "NWell", 1.70, TOP + 0.52, 4.80, bottom + 1.35)

    return {"PCHB": ("Metal1", gate, bottom + 1.50), "rbl": ("Metal2", READ_X, TOP + 0.30)}


# ---------------------------------------------------------------------------
# sense amplifier, above the precharge
# ---------------------------------------------------------------------------

# The amplifier is flipped so that its RBL and VREFL inputs face the array
# and its SAE, VREF and Q pins sit on the column's top edge.
AMPLIFIER_Y = TOP + 3.12


def draw_amplifier(column):
    from sense_amp import draw_sense_amp

    layout = column.layout()
    amplifier, pins = draw_sense_amp(layout)
    height = amplifier.dbbox().top
    flip = pya.DTrans(0, True, pya.DVector(0, AMPLIFIER_Y + height))
    column.insert(pya.DCellInstArray(amplifier.cell_index(), flip))
    pin = {name: (metal, flip * box) for name, (metal, box) in pins.items()}

    # RBL from the precharge drain into the amplifier's Metal3 spine
    rbl = pin["RBL"][1]
    turn = AMPLIFIER_Y - 0.50
    rect(column, "Metal2", READ_X - 0.10, TOP + 1.42, READ_X + 0.10, turn + 0.10)
    rect(column, "Metal2", rbl.center().x - 0.10, turn - 0.10, READ_X + 0.10, turn + 0.10)
    place(column, via(layout, "Metal2", "Metal3"), rbl.center().x, turn)
    rect(column, "Metal3", rbl.left, turn - 0.10, rbl.right, rbl.top)

    # VSS from the array's plate to the amplifier's near rail
    place(column, via(layout, "Metal4", "Metal5"), VSS_X, TOP + 0.42)
    place(column, via(layout, "Metal2", "Metal4"), VSS_X, AMPLIFIER_Y + 0.30)
    pads(column, VSS_X, AMPLIFIER_Y + 0.30, ("Metal3",))
    rect(column, "Metal4", VSS_X - 0.15, TOP + 0.32, VSS_X + 0.15, AMPLIFIER_Y + 0.40)

    # VDD past the amplifier's right edge into the end of its rail
    vdd = pin["VDD"][1]
    riser = vdd.right + 0.35
    rect(column, "Metal1", VDD_X, PRECHARGE_VDD_Y - 0.15, riser + 0.145, PRECHARGE_VDD_Y + 0.15)
    place(column, via(layout, "Metal1", "Metal2"), riser, PRECHARGE_VDD_Y)
    rect(column, "Metal2", riser - 0.10, PRECHARGE_VDD_Y - 0.10, riser + 0.10, vdd.top)
    rect(column, "Metal2", vdd.right - 0.10, vdd.bottom, riser + 0.10, vdd.top)

    labels = {name: (pin[port][0], pin[port][1].center().x, pin[port][1].center().y)
              for name, port in (("SAE", "SAE"), ("VREF", "VREF"), ("Q", "Q"), ("vrefl", "VREFL"))}
    return labels, riser + 0.35


# ---------------------------------------------------------------------------
# column
# ---------------------------------------------------------------------------


def draw_column(layout):
    column = layout.create_cell("andret_column")
    bitcell = draw_bitcell(layout)

    # array in mirrored pairs
    for row in range(ROWS):
        if row % 2:
            place(column, bitcell, 0, (row + 1) * H, mirror=True)
        else:
            place(column, bitcell, 0, row * H)

    # MIM bottom plates as one VSS sheet, with a hole for each SN island
    plate(column, -0.6, ROWS * H + 0.6)

    pins = draw_write_driver(column)
    pins.update(draw_precharge(column))
    labels, edge = draw_amplifier(column)
    pins.update(labels)

    # wordlines on to the right edge, where the next column abuts
    for y in WWL_Y + RWL_Y:
        rect(column, "Metal3", W, y - WORDLINE_WIDTH / 2, edge, y + WORDLINE_WIDTH / 2)

    # labels: ports, and the storage nodes that benches probe
    for row in range(ROWS):
        pins["WWL%d" % row] = ("Metal3", 0.10, WWL_Y[row])
        pins["RWL%d" % row] = ("Metal3", 0.10, RWL_Y[row])
        sn_y = (row + 1) * H - ISLAND_Y if row % 2 else row * H + ISLAND_Y
        pins["sn%d" % row] = ("Metal4", 2.50, sn_y)
    for name, (metal, x, y) in pins.items():
        label(column, metal, name, x, y)
    return column
