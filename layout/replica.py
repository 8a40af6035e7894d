# ---------------------------------------------------------------------------
# replica.py    andret_replica layout: replica column and its periphery
# ---------------------------------------------------------------------------

import pya

from column import (CORE_TOP, PRECHARGE_VDD_Y, SHIELD_Y, SN_X, SN_Y, TIE_X, TOP_VSS_Y,
                    draw_bitcell, draw_precharge)
from layers import LAYERS
from pitch import (CELL_HEIGHT, CELL_WIDTH, READ_X, ROWS, RWL_OFFSET, RWL_Y, WORDLINE_WIDTH,
                   WRITE_X, WWL_OFFSET)
from row import Canvas, Group, on_grid

H   = CELL_HEIGHT
W   = CELL_WIDTH
TOP = ROWS * H

# ---------------------------------------------------------------------------
# floorplan (um)
# ---------------------------------------------------------------------------

# The periphery stands on the precharge, in the column's own width beside
# the sense tier, so the active band is the top one and rrwl drops through
# the precharge to it.
ACTIVE_ROWS = (ROWS - 2, ROWS - 1)
RAIL_GAP    = 0.21      # wordline rails stop this far inside the column
RISER_X     = READ_X    # rrwl drops on Metal3 and Metal4 over the RBL
DROP_Y      = round(TOP - 2.38, 3)   # rrwl from Metal4 to Metal3, above the top cell's shield
RDEN_Y      = round(TOP + 0.62, 3)   # RDEN on Metal3 between the top cell and the VDD rail

# Lanes through the precharge and up the periphery. RDEN keeps to the left
# edge, away from the RBL, because it rises while the bitline floats.
RDEN_X      = 0.25      # Metal2 through the precharge, left of its VDD pad
RDEN_LANE_X = 0.40      # Metal2 above the pad, clear of the sense tier's rails
VDD_X       = 3.05      # Metal2, right of the RBL
VSS_X       = 0.85      # Metal4, from the precharge's VSS rail
DONE_X      = 2.90      # Metal3, out at the top, away from the sense tier
DEVICE_X    = 1.10      # left edge of the devices, clear of the sense tier's wells

# The wire of half a data wordline that the replica lacks, as a MIM on the
# precharge under the extended TopMetal1 sheet. rrwl lands on its plate
# with a Via4 below the MIM.
WIRE_MIM    = (1.8, 1.7)
WIRE_MIM_X  = round((W - WIRE_MIM[0]) / 2, 3)
WIRE_MIM_Y  = round(PRECHARGE_VDD_Y + 0.70, 3)
PLATE_VIA_Y = round(WIRE_MIM_Y - 0.35, 3)

TRACK_CLEAR = 0.40      # diffusion to a gate contact's centre
TRACK_PITCH = 0.49
TIE_CLEAR   = 0.33      # substrate tie's pSD to an NMOS gate (pSD.j)
WELL_TIE    = 0.40      # PMOS diffusion to an NWell tie, past the pSD
LV          = 0.13


# ---------------------------------------------------------------------------
# cells
# ---------------------------------------------------------------------------

def variant(layout, base, name, active):
    """A bit cell whose wordlines stay inside the column, tied for the replica."""
    cell = layout.create_cell(name)
    cell.copy_shapes(base)
    cell.copy_instances(base)
    canvas = Canvas(layout, cell)
    metal2 = layout.layer(*LAYERS["Metal2"])
    metal3 = layout.layer(*LAYERS["Metal3"])
    dbu = layout.dbu

    # full-width wordline rails out, shorter ones in
    for shape in list(cell.shapes(metal3).each()):
        if abs(shape.bbox().width() * dbu - W) < 1e-6:
            cell.shapes(metal3).erase(shape)
    half = WORDLINE_WIDTH / 2
    rwl_end = RISER_X + 0.10 if active else W - RAIL_GAP
    wwl_end = RISER_X - 0.10 - 0.25 if active else W - RAIL_GAP
    canvas.rect("Metal3", RAIL_GAP, WWL_OFFSET - half, wwl_end, WWL_OFFSET + half)
    canvas.rect("Metal3", RAIL_GAP, RWL_OFFSET - half, rwl_end, RWL_OFFSET + half)

    # WWL, and RWL of a load cell, to the VSS shield above them
    tie_x = 1.00
    if SHIELD_Y > WWL_OFFSET - half:
        raise RuntimeError("the shield does not cover the write wordline")
    canvas.square("Via3", tie_x, WWL_OFFSET, 0.19)
    if not active:
        canvas.square("Via3", tie_x, RWL_OFFSET, 0.19)

    # SN to WBL on Metal2
    canvas.rect("Metal2", WRITE_X - 0.10, SN_Y - 0.10, SN_X, SN_Y + 0.10)

    if active:
        # WBL of the active band is VDD, so it stops short of the next band's
        for shape in list(cell.shapes(metal2).each()):
            box = shape.dbbox()
            if abs(box.center().x - WRITE_X) < 1e-6 and abs(box.height() - H) < 1e-6:
                cell.shapes(metal2).erase(shape)
        canvas.rect("Metal2", WRITE_X - 0.10, RAIL_GAP, WRITE_X + 0.10, H)
    else:
        # SN of a load cell to the VSS strap on Metal4
        canvas.rect("Metal4", SN_X, SN_Y - 0.10, TIE_X, SN_Y + 0.10)
    return cell


# ---------------------------------------------------------------------------
# periphery above the precharge
# ---------------------------------------------------------------------------

def draw_periphery(replica):
    layout = replica.layout()
    canvas = Canvas(layout, replica)
    x = DEVICE_X
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "0.3u"})
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "0.6u"})

    def tap(cell, y):
        replica.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))

    # ---------------------------------------------------------------------
    # devices, stacked from the precharge up
    # ---------------------------------------------------------------------

    # Read-select gates of the rest of half a wordline, three fingers of
    # twice the cell's width for its six gates. Their bar is stacked up to
    # the plate, its Metal4 pad clear of the precharge's VSS rail.
    load_bar = on_grid(TOP_VSS_Y + 0.75)
    loads = Group(canvas, "nmos", 0.80, LV, ["rrwl"] * 3, ["VSS"] * 4, x, load_bar + TRACK_CLEAR)

    rails = {}
    rails["VSS0"] = on_grid(loads.top + TIE_CLEAR + 0.18)
    tap(ptap, rails["VSS0"] - 0.15)

    # detector: skewed high with a long, weak pull-down
    detector_n = Group(canvas, "nmos", 0.30, 0.50, ["rrbl"], ["VSS", "DONE"], 0.60,
                       rails["VSS0"] + 0.18 + TIE_CLEAR)
    sense_y = on_grid(detector_n.top + TRACK_CLEAR)
    detector_p = Group(canvas, "pmos", 1.00, LV, ["rrbl", "rrbl"], ["DONE", "VDD", "DONE"], x,
                       on_grid(sense_y + TRACK_CLEAR))

    rails["VDD0"] = on_grid(detector_p.top + WELL_TIE + 0.30)
    tap(ntap, rails["VDD0"] - 0.30)

    # half of a row's RWL driver
    driver_p = Group(canvas, "pmos", 1.00, LV, ["rsel", "rsel"], ["rrwl", "VDD", "rrwl"], x,
                     on_grid(rails["VDD0"] + 0.30 + WELL_TIE))
    select_y = on_grid(driver_p.top + TRACK_CLEAR)
    driver_n = Group(canvas, "nmos", 0.50, LV, ["rsel", "rsel"], ["rrwl", "VSS", "rrwl"], x,
                     on_grid(select_y + TRACK_CLEAR))

    rails["VSS1"] = on_grid(driver_n.top + TIE_CLEAR + 0.18)
    tap(ptap, rails["VSS1"] - 0.15)

    # half of a row's read NAND3, TIMED in PB's place and a third leg on VDD
    gates = ["RDEN", "TIMED", "VDD"]
    nand_n = Group(canvas, "nmos", 0.75, LV, gates, ["rsel", "rs1", "rs2", "VSS"], x,
                   on_grid(rails["VSS1"] + 0.18 + TIE_CLEAR))
    track = {net: on_grid(nand_n.top + TRACK_CLEAR + index * TRACK_PITCH)
             for index, net in enumerate(gates)}
    nand_p = Group(canvas, "pmos", 0.50, LV, gates, ["rsel", "VDD", "rsel", "VDD"], x,
                   on_grid(track["VDD"] + 0.42))

    rails["VDD1"] = on_grid(nand_p.top + WELL_TIE + 0.30)
    tap(ntap, rails["VDD1"] - 0.30)
    top = rails["VDD1"] + 0.60

    # ---------------------------------------------------------------------
    # wells and rails
    # ---------------------------------------------------------------------

    well_left = DEVICE_X - 0.31
    canvas.rect("NWell", well_left, detector_p.bottom - 0.31, W, driver_p.top + 0.31)
    canvas.rect("NWell", well_left, nand_p.bottom - 0.31, W, top - 0.06)

    for y in rails.values():
        canvas.rect("Metal1", 0.20, y - 0.15, VDD_X + 0.05, y + 0.15)
    for group, rail in ((loads, "VSS0"), (detector_n, "VSS0"), (driver_n, "VSS1"), (nand_n, "VSS1"),
                        (detector_p, "VDD0"), (driver_p, "VDD0"), (nand_p, "VDD1")):
        net = rail[:3]
        y = rails[rail]
        for strip in group.strip(net):
            if y > group.top:
                canvas.rect("Metal1", strip - 0.08, group.top - 0.1, strip + 0.08, y)
            else:
                canvas.rect("Metal1", strip - 0.08, y, strip + 0.08, group.bottom + 0.1)

    # VDD up from the precharge's rail on Metal2
    canvas.via("Metal2", "Metal3", VDD_X, PRECHARGE_VDD_Y)
    canvas.rect("Metal2", VDD_X - 0.10, PRECHARGE_VDD_Y, VDD_X + 0.10, rails["VDD1"])
    for rail in ("VDD0", "VDD1"):
        canvas.via("Metal1", "Metal2", VDD_X, rails[rail])
        canvas.rect("Metal1", VDD_X - 0.35, rails[rail] - 0.18, VDD_X + 0.13, rails[rail] + 0.18)

    # VSS up from the precharge's rail on Metal4; the upper rail's stack
    # stands right of the rsel riser
    upper_x = 1.80
    canvas.rect("Metal4", VSS_X - 0.15, TOP_VSS_Y, VSS_X + 0.15, rails["VSS1"] + 0.15)
    canvas.rect("Metal4", VSS_X - 0.15, rails["VSS1"] - 0.15, upper_x + 0.13, rails["VSS1"] + 0.15)
    canvas.via("Metal1", "Metal4", VSS_X, rails["VSS0"])
    canvas.via("Metal1", "Metal4", upper_x, rails["VSS1"])

    # ---------------------------------------------------------------------
    # gates
    # ---------------------------------------------------------------------

    # loads, one bar under them onto the plate
    for gate in loads.gate_x:
        canvas.rect("GatPoly", gate - LV / 2, load_bar, gate + LV / 2, loads.bottom)
    canvas.rect("GatPoly", loads.gate_x[0] - 0.15, load_bar - 0.15, loads.gate_x[-1] + LV / 2, load_bar + 0.15)
    canvas.gate_contact(loads.gate_x[0], load_bar, via=False)
    canvas.via("Metal1", "Metal5", loads.gate_x[0], load_bar)

    # detector, one bar across both devices, contacted over the RBL
    gate_n = detector_n.gate_x[0]
    canvas.rect("GatPoly", gate_n - 0.25, detector_n.top, gate_n + 0.25, sense_y)
    for gate in detector_p.gate_x:
        canvas.rect("GatPoly", gate - LV / 2, sense_y, gate + LV / 2, detector_p.bottom)
    canvas.rect("GatPoly", gate_n - 0.25, sense_y - 0.15, READ_X + 0.15, sense_y + 0.15)
    canvas.gate_contact(READ_X, sense_y)

    # driver
    for gate in driver_n.gate_x:
        canvas.rect("GatPoly", gate - LV / 2, driver_p.top, gate + LV / 2, driver_n.bottom)
    canvas.rect("GatPoly", driver_n.gate_x[0] - 0.15, select_y - 0.15, driver_n.gate_x[-1] + LV / 2,
                select_y + 0.15)
    canvas.gate_contact(driver_n.gate_x[0], select_y)

    # NAND, one track for each input
    for gate in nand_n.gate_x:
        canvas.rect("GatPoly", gate - LV / 2, nand_n.top, gate + LV / 2, nand_p.bottom)
    for net in gates:
        canvas.gate_contact(nand_n.gate(net)[0], track[net], via=False)
    rden_x = nand_n.gate("RDEN")[0]
    canvas.rect("Metal1", RDEN_LANE_X - 0.13, track["RDEN"] - 0.10, rden_x + 0.13, track["RDEN"] + 0.10)
    canvas.via("Metal1", "Metal2", RDEN_LANE_X, track["RDEN"])
    vdd_x = nand_n.gate("VDD")[0]
    strip = nand_p.strip("VDD")[-1]
    canvas.rect("Metal1", vdd_x - 0.13, track["VDD"] - 0.10, strip + 0.08, track["VDD"] + 0.10)
    canvas.rect("Metal1", strip - 0.08, track["VDD"], strip + 0.08, nand_p.bottom + 0.1)

    # ---------------------------------------------------------------------
    # drains
    # ---------------------------------------------------------------------

    # rrwl: the driver's drains, and the plate on Metal5 down the RBL's side
    low = canvas.join(driver_p, "rrwl")
    high = canvas.join(driver_n, "rrwl")
    riser_x = driver_n.strip("rrwl")[-1]
    canvas.wire("Metal3", riser_x, low, riser_x, high)
    canvas.via("Metal2", "Metal3", riser_x, high)
    canvas.via("Metal2", "Metal5", riser_x, low)
    canvas.rect("Metal5", riser_x - 0.10, WIRE_MIM_Y, riser_x + 0.10, low)

    # rsel: the NAND's drains to the driver's gates
    low = nand_n.via_y()
    high = canvas.join(nand_p, "rsel")
    riser_x = nand_n.strip("rsel")[0]
    canvas.via("Metal1", "Metal3", riser_x, low)
    canvas.wire("Metal3", riser_x, select_y, riser_x, high)
    canvas.via("Metal2", "Metal3", riser_x, high)
    canvas.via("Metal2", "Metal3", riser_x, select_y)
    canvas.wire("Metal2", riser_x, select_y, driver_n.gate_x[0], select_y)

    # rrbl from the precharge up to the detector's bar
    canvas.rect("Metal2", READ_X - 0.10, CORE_TOP - 0.10, READ_X + 0.10, sense_y + 0.18)

    # DONE from both drains, then up on Metal3 at the right edge
    canvas.via("Metal1", "Metal2", detector_n.strip("DONE")[0], detector_n.via_y())
    high = canvas.join(detector_p, "DONE")
    done_x = detector_n.strip("DONE")[0]
    canvas.rect("Metal2", done_x - 0.10, detector_n.via_y(), done_x + 0.10, high)
    canvas.rect("Metal2", detector_p.strip_x[0] - 0.13, high - 0.18, done_x + 0.10, high + 0.18)
    turn_x = 2.60
    canvas.rect("Metal2", detector_p.strip("DONE")[-1] - 0.13, high - 0.18, turn_x + 0.13, high + 0.18)
    canvas.via("Metal2", "Metal3", turn_x, high)
    canvas.rect("Metal3", turn_x - 0.13, high - 0.18, DONE_X + 0.10, high + 0.18)
    canvas.rect("Metal3", DONE_X - 0.10, high, DONE_X + 0.10, top)

    # TIMED up on Metal3 from its gate
    timed_x = nand_n.gate("TIMED")[0]
    canvas.via("Metal1", "Metal3", timed_x, track["TIMED"])
    canvas.rect("Metal3", timed_x - 0.10, track["TIMED"], timed_x + 0.10, top)

    # RDEN from the Metal3 track under the precharge rail, up on Metal2
    jog_y = PRECHARGE_VDD_Y + 0.60
    canvas.rect("Metal3", 0.0, RDEN_Y - 0.10, RDEN_X + 0.65, RDEN_Y + 0.10)
    canvas.via("Metal2", "Metal3", RDEN_X, RDEN_Y)
    canvas.rect("Metal2", RDEN_X - 0.10, RDEN_Y, RDEN_X + 0.10, jog_y + 0.10)
    canvas.rect("Metal2", RDEN_X - 0.10, jog_y - 0.10, RDEN_LANE_X + 0.10, jog_y + 0.10)
    canvas.rect("Metal2", RDEN_LANE_X - 0.10, jog_y - 0.10, RDEN_LANE_X + 0.10, track["RDEN"])

    # ---------------------------------------------------------------------
    # rrwl down to the active band, and the wire load
    # ---------------------------------------------------------------------

    canvas.rect("Metal3", RISER_X - 0.10, min(RWL_Y[row] for row in ACTIVE_ROWS) - 0.10,
                RISER_X + 0.10, DROP_Y)
    canvas.via("Metal3", "Metal4", RISER_X, DROP_Y)
    canvas.rect("Metal4", RISER_X - 0.10, DROP_Y, RISER_X + 0.10, PLATE_VIA_Y)
    canvas.via("Metal4", "Metal5", RISER_X, PLATE_VIA_Y)

    mim_w, mim_l = WIRE_MIM
    mim = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % mim_w, "l": "%gu" % mim_l})
    replica.insert(pya.DCellInstArray(mim.cell_index(), pya.DTrans(pya.DVector(WIRE_MIM_X, WIRE_MIM_Y))))

    canvas.label("Metal3", "RDEN", 0.10, RDEN_Y)
    canvas.label("Metal3", "TIMED", timed_x, top - 0.10)
    canvas.label("Metal3", "DONE", DONE_X, top - 0.10)
    return top


# ---------------------------------------------------------------------------
# andret_replica
# ---------------------------------------------------------------------------

def draw_replica(layout):
    replica = layout.create_cell("andret_replica")
    canvas = Canvas(layout, replica)
    base = draw_bitcell(layout)
    active = variant(layout, base, "andret_replica_cell", True)
    load = variant(layout, base, "andret_replica_load", False)

    for row in range(ROWS):
        cell = active if row in ACTIVE_ROWS else load
        if row % 2:
            trans = pya.DTrans(0, True, pya.DVector(0, (row + 1) * H))
        else:
            trans = pya.DTrans(pya.DVector(0, row * H))
        replica.insert(pya.DCellInstArray(cell.cell_index(), trans))

    pins = draw_precharge(replica)
    draw_periphery(replica)

    # the VSS strap's end below the bottom cell, for its Via4
    canvas.rect("Metal4", TIE_X - 0.15, -0.30, TIE_X + 0.15, 0.0)

    # WBL of the active band from the precharge's VDD pad
    canvas.rect("Metal2", WRITE_X - 0.10, TOP - RAIL_GAP - 0.10, WRITE_X + 0.10, PRECHARGE_VDD_Y)

    # TopMetal1 sheet over the top plates, tapped in the precharge
    canvas.rect("TopMetal1", 0.0, 0.0, W, WIRE_MIM_Y + WIRE_MIM[1] + 0.80)

    for name, port in (("PCHB", "PCHB"), ("VDD", "VDD_TOP"), ("VSS", "VSS_TOP")):
        metal, x, y = pins[port]
        canvas.label(metal, name, x, y)
    canvas.label("Metal2", "rrbl", READ_X, 0.5 * H)
    return replica
