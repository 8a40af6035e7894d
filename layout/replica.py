# ---------------------------------------------------------------------------
# replica.py    andret_replica layout: replica column and its periphery
# ---------------------------------------------------------------------------

import pya

from column import (DRIVER_VDD_Y, P_Y, PRECHARGE_TAP_Y, PRECHARGE_VDD_Y, SHIELD_Y, SN_X, SN_Y,
                    TIE_X, VSS_Y, draw_bitcell, draw_precharge)
from layers import LAYERS
from pitch import (CELL_HEIGHT, CELL_WIDTH, CORE_BOTTOM, READ_X, ROWS, RWL_OFFSET, RWL_Y,
                   WORDLINE_WIDTH, WRITE_X, WWL_OFFSET)
from row import Canvas, Group, on_grid

H = CELL_HEIGHT
W = CELL_WIDTH

# ---------------------------------------------------------------------------
# floorplan (um)
# ---------------------------------------------------------------------------

ACTIVE_ROWS = (0, 1)    # one band, next to the driver below the array
RAIL_GAP    = 0.21      # wordline rails stop this far inside the column
RISER_X     = READ_X    # rrwl climbs on Metal3 over the RBL

# driver, detector and loads below the array, in one row of devices
# The well and the pSD bar meet the data cores' write drivers on the left.
NMOS_BOTTOM = -6.40
PMOS_BOTTOM = P_Y
WELL        = (P_Y - 0.31, -0.54)
PSD_BAR     = (P_Y - 0.30, P_Y + 1.14)
TRACK_CLEAR = 0.35
TRACK_PITCH = 0.49
JOG_Y       = -1.90     # rrwl from the driver to its riser, under the VDD rail
GROUP_GAP   = 0.70
LV          = 0.13

# The wire of half a data wordline that the replica lacks, as a MIM under
# the TopMetal1 sheet. Its Via4 sits 0.3 um above it, on the rrwl climb.
WIRE_MIM     = (1.8, 1.7)
WIRE_MIM_X   = 0.85
WIRE_MIM_TOP = -1.30
WIRE_MIM_Y   = WIRE_MIM_TOP - WIRE_MIM[1]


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
# periphery below the array
# ---------------------------------------------------------------------------

def draw_periphery(replica):
    layout = replica.layout()
    canvas = Canvas(layout, replica)
    nmos, pmos = NMOS_BOTTOM, PMOS_BOTTOM

    # detector: skewed high with a long, weak pull-down
    x = 0.30
    detector_n = Group(canvas, "nmos", 0.30, 0.50, ["rrbl"], ["VSS", "DONE"], x, nmos)
    detector_p = Group(canvas, "pmos", 1.00, LV, ["rrbl", "rrbl"], ["DONE", "VDD", "DONE"], x, pmos)

    # half of a row's read NAND3, TIMED in PB's place and a third leg on VDD
    x = on_grid(RISER_X + 0.10 + 0.21 + 0.15 + 0.05)
    gates = ["RDEN", "TIMED", "VDD"]
    nand_n = Group(canvas, "nmos", 0.75, LV, gates, ["rsel", "rs1", "rs2", "VSS"], x, nmos)
    nand_p = Group(canvas, "pmos", 0.50, LV, gates, ["rsel", "VDD", "rsel", "VDD"], x, pmos)

    # half of a row's RWL driver
    x = max(nand_n.right, nand_p.right) + GROUP_GAP
    driver_n = Group(canvas, "nmos", 0.50, LV, ["rsel", "rsel"], ["rrwl", "VSS", "rrwl"], x, nmos)
    driver_p = Group(canvas, "pmos", 1.00, LV, ["rsel", "rsel"], ["rrwl", "VDD", "rrwl"], x, pmos)

    # read-select gates of the rest of half a wordline, three fingers of
    # twice the cell's width for its six gates
    x = max(driver_n.right, driver_p.right) + GROUP_GAP
    loads = Group(canvas, "nmos", 0.80, LV, ["rrwl"] * 3, ["VSS"] * 4, x, nmos)
    right = on_grid(loads.right + 0.50)

    lowers = (detector_n, nand_n, driver_n, loads)
    uppers = (detector_p, nand_p, driver_p)
    tallest = max(group.top for group in lowers)
    names = ["RDEN", "TIMED", "select", "rrwl", "VDD"]
    track = {name: on_grid(tallest + TRACK_CLEAR + index * TRACK_PITCH) for index, name in enumerate(names)}
    if track["VDD"] + 0.42 > pmos:
        raise RuntimeError("tracks run into the PMOS row")

    # ---------------------------------------------------------------------
    # wells, rails, ties
    # ---------------------------------------------------------------------

    canvas.rect("NWell", 0.0, WELL[0], right, WELL[1])
    canvas.rect("pSD", 0.0, PSD_BAR[0], 0.50, PSD_BAR[1])

    canvas.rect("Metal1", 0.0, VSS_Y - 0.15, right, VSS_Y + 0.15)
    canvas.rect("Metal4", 0.0, VSS_Y - 0.15, right, VSS_Y + 0.15)
    canvas.rect("Metal1", 0.20, DRIVER_VDD_Y - 0.15, right, DRIVER_VDD_Y + 0.15)
    canvas.rect("Metal3", 0.0, DRIVER_VDD_Y - 0.15, right, DRIVER_VDD_Y + 0.15)

    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "0.3u"})
    for tie_x in (detector_n.left, nand_n.left + 0.5, driver_n.left, loads.left + 0.5):
        replica.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(tie_x, VSS_Y - 0.15))))
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "0.6u"})
    tap_x = loads.left + 0.4
    replica.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(tap_x, DRIVER_VDD_Y - 0.30))))
    canvas.via("Metal1", "Metal3", tap_x + 0.5, DRIVER_VDD_Y)
    canvas.via("Metal1", "Metal4", loads.right - 0.2, VSS_Y)

    # VSS strap up to the array's
    canvas.rect("Metal4", TIE_X - 0.15, VSS_Y, TIE_X + 0.15, 0.0)

    for group in lowers:
        for x in group.strip("VSS"):
            canvas.rect("Metal1", x - 0.08, VSS_Y, x + 0.08, group.bottom + 0.1)
    for group in uppers:
        for x in group.strip("VDD"):
            canvas.rect("Metal1", x - 0.08, group.top - 0.1, x + 0.08, DRIVER_VDD_Y)

    # ---------------------------------------------------------------------
    # gates
    # ---------------------------------------------------------------------

    for lower, upper in ((nand_n, nand_p), (driver_n, driver_p)):
        for x in lower.gate_x:
            canvas.rect("GatPoly", x - LV / 2, lower.top, x + LV / 2, upper.bottom)

    # NAND inputs on Metal1 to the right edge; the third leg's gate to VDD
    for net in ("RDEN", "TIMED"):
        x = nand_n.gate(net)[0]
        canvas.gate_contact(x, track[net], via=False)
        canvas.rect("Metal1", x - 0.13, track[net] - 0.10, right, track[net] + 0.10)
        canvas.label("Metal1", net, right - 0.10, track[net])
    x = nand_n.gate("VDD")[0]
    strip = nand_p.strip("VDD")[-1]
    canvas.gate_contact(x, track["VDD"], via=False)
    canvas.rect("Metal1", x - 0.13, track["VDD"] - 0.10, strip + 0.08, track["VDD"] + 0.10)
    canvas.rect("Metal1", strip - 0.08, track["VDD"], strip + 0.08, nand_p.bottom + 0.1)

    # detector gates, one poly bar across both devices
    y = track["select"]
    gate_n = detector_n.gate_x[0]
    for x in detector_p.gate_x:
        canvas.rect("GatPoly", x - LV / 2, y, x + LV / 2, pmos)
    canvas.rect("GatPoly", gate_n - 0.25, detector_n.top, gate_n + 0.25, y + 0.15)
    canvas.rect("GatPoly", gate_n - 0.25, y - 0.15, detector_p.gate_x[-1] + LV / 2, y + 0.15)
    contact_x = detector_p.gate_x[-1]
    canvas.gate_contact(contact_x, y)

    # driver gates
    canvas.rect("GatPoly", driver_n.gate_x[0] - 0.15, y - 0.15, driver_n.gate_x[-1] + LV / 2, y + 0.15)
    canvas.gate_contact(driver_n.gate_x[0], y)

    # load gates up to the rrwl track
    y = track["rrwl"]
    for x in loads.gate_x:
        canvas.rect("GatPoly", x - LV / 2, loads.top, x + LV / 2, y)
    canvas.rect("GatPoly", loads.gate_x[0] - 0.15, y - 0.15, loads.gate_x[-1] + LV / 2, y + 0.15)
    canvas.gate_contact(loads.gate_x[0], y)

    # ---------------------------------------------------------------------
    # drains
    # ---------------------------------------------------------------------

    def join(group, net):
        xs = group.strip(net)
        y = group.via_y()
        for x in xs:
            canvas.via("Metal1", "Metal2", x, y)
        if len(xs) > 1:
            canvas.wire("Metal2", xs[0], y, xs[-1], y)
        else:
            canvas.rect("Metal2", xs[0] - 0.13, y - 0.29, xs[0] + 0.13, y + 0.29)
        return y

    def riser(x, lower, upper_y, taps):
        y = lower.via_y()
        canvas.via("Metal1", "Metal3", x, y)
        canvas.wire("Metal3", x, y, x, upper_y)
        for tap_y in taps:
            canvas.via("Metal2", "Metal3", x, tap_y)

    # rsel to the driver gates
    y = join(nand_p, "rsel")
    x = nand_n.strip("rsel")[0]
    riser(x, nand_n, y, [y, track["select"]])
    canvas.wire("Metal2", x, track["select"], driver_n.gate_x[0], track["select"])

    # rrwl to the loads, and on to the array's active band
    join(driver_n, "rrwl")
    y = join(driver_p, "rrwl")
    x = driver_n.strip("rrwl")[0]
    riser(x, driver_n, JOG_Y, [y, track["rrwl"]])
    canvas.wire("Metal2", x, track["rrwl"], loads.gate_x[0], track["rrwl"])
    canvas.wire("Metal3", RISER_X, JOG_Y, x, JOG_Y)
    canvas.via("Metal3", "Metal4", RISER_X, JOG_Y)
    climb = -0.60
    canvas.rect("Metal4", RISER_X - 0.10, JOG_Y, RISER_X + 0.10, climb)
    canvas.via("Metal3", "Metal4", RISER_X, climb)
    canvas.rect("Metal3", RISER_X - 0.10, climb, RISER_X + 0.10, RWL_Y[max(ACTIVE_ROWS)] + 0.10)

    # rrbl down from the array to the detector gates
    y = track["select"]
    canvas.rect("Metal2", READ_X - 0.10, y - 0.10, READ_X + 0.10, 0.10)
    canvas.rect("Metal2", contact_x - 0.15, y - 0.10, READ_X + 0.10, y + 0.10)

    # DONE from both drains, out on Metal3 at the bottom edge
    y = join(detector_p, "DONE")
    x = detector_n.strip("DONE")[0]
    spans = detector_p.strip("DONE")
    if not spans[0] < x < spans[-1]:
        raise RuntimeError("the detector's drains are not stacked")
    riser(x, detector_n, y, [y])
    canvas.rect("Metal3", x - 0.10, CORE_BOTTOM, x + 0.10, detector_n.via_y())
    canvas.label("Metal3", "DONE", x, CORE_BOTTOM + 0.10)

    # WBL of the active band from the VDD rail
    canvas.via("Metal2", "Metal3", WRITE_X, DRIVER_VDD_Y)
    canvas.rect("Metal2", WRITE_X - 0.10, DRIVER_VDD_Y, WRITE_X + 0.10, 0.30)

    # wire load on the rrwl climb
    mim_w, mim_l = WIRE_MIM
    mim = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % mim_w, "l": "%gu" % mim_l})
    replica.insert(pya.DCellInstArray(mim.cell_index(), pya.DTrans(pya.DVector(WIRE_MIM_X, WIRE_MIM_Y))))
    via_y = WIRE_MIM_TOP + 0.30
    canvas.square("Via4", RISER_X, via_y, 0.19)

    canvas.label("Metal1", "VSS", right - 0.3, VSS_Y)
    canvas.label("Metal3", "VDD", right - 0.3, DRIVER_VDD_Y)
    return right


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

    # VDD strap past the column's right edge, from the periphery's rail to
    # the precharge's
    strap_x = W + 0.60
    canvas.rect("Metal3", strap_x - 0.15, DRIVER_VDD_Y - 0.15, strap_x + 0.15, PRECHARGE_VDD_Y + 0.15)
    canvas.rect("Metal3", W - 0.10, PRECHARGE_VDD_Y - 0.15, strap_x + 0.15, PRECHARGE_VDD_Y + 0.15)

    # TopMetal1 sheet over the top plates, tapped in the precharge
    canvas.rect("TopMetal1", 0.0, WIRE_MIM_Y - 0.2, W, PRECHARGE_TAP_Y + 0.82)

    for name, port in (("PCHB", "PCHB"), ("VDD", "VDD_TOP"), ("VSS", "VSS_TOP")):
        metal, x, y = pins[port]
        canvas.label(metal, name, x, y)
    canvas.label("Metal2", "rrbl", READ_X, 0.5 * H)
    return replica
