# ---------------------------------------------------------------------------
# sense_tier.py    andret_sense_pair, two stacked amplifiers per column pair
# ---------------------------------------------------------------------------

import pya

from pitch import CELL_WIDTH, COLUMN_MIRROR, READ_X
from layers import LAYERS
from sense_amp import (AXIS, PASS_X, Q_X, RBL_X, SAE_X, VREF_X, VSS_X, WIDTH,
                       Sheet, draw_sense_amp)

# ---------------------------------------------------------------------------
# floor plan (um)
# ---------------------------------------------------------------------------

# Both amplifiers are flipped, so each faces its RBL end down, and tier 1 is
# also mirrored in x. Tier 0 sits on the column cores and serves the left
# column, tier 1 the right. RBL1 passes tier 0 on the axis and Q0 passes
# tier 1 on the axis. With tier 1 mirrored the two lines leave the axis on
# opposite sides of the middle channel and never cross.
RBL0_X     = READ_X
RBL1_X     = 2 * CELL_WIDTH - READ_X if COLUMN_MIRROR else CELL_WIDTH + READ_X

# Metal4 offsets from the axis
STRAP_X    = 1.45           # tier 1's VREF, both sides
SHIELD_X   = SAE_X          # VSS over the SAE tracks
PLATE_X    = 0.3            # half width of the VSS plates under RBL1
EDGE_VSS   = AXIS - VSS_X + 0.145

BOTTOM     = 1.2            # RBL jogs under tier 0
JOG_Y      = 0.4

# middle channel, offsets from tier 0's top edge
RBL1_Y     = 0.4
VREF_Y     = 1.0
SAE_Y      = 1.6
Q0_Y       = 2.2
MIDDLE     = 2.6

# top channel, offsets from tier 1's top edge
UPPER_VREF = 0.55
TOP        = 1.1

RAIL       = 0.3


def absolute(x):
    return round(AXIS + x, 3)


def mirrored(x):
    return round(AXIS - x, 3)


def strap_span(amplifier):
    # y range of VREFL's TopMetal1, from the top plate to its landing
    layer = amplifier.layout().layer(*LAYERS["TopMetal1"])
    boxes = [shape.dbbox() for shape in amplifier.each_shape(layer)]
    assert len(boxes) == 1, "no single VREFL TopMetal1 in the amplifier"
    return boxes[0].bottom, boxes[0].top


def plate_span(amplifier):
    # y range of the MIM plate sheet, the only full-width Metal5
    layer = amplifier.layout().layer(*LAYERS["Metal5"])
    boxes = [shape.dbbox() for shape in amplifier.each_shape(layer)]
    sheet = [box for box in boxes if box.width() >= WIDTH - 0.01]
    assert len(sheet) == 1, "no single plate sheet in the amplifier"
    return sheet[0].bottom, sheet[0].top


# ---------------------------------------------------------------------------
# sense pair
# ---------------------------------------------------------------------------

def draw_sense_pair(layout):
    cell = layout.create_cell("andret_sense_pair")
    sheet = Sheet(layout, cell, 0.0)
    amplifier, amp_pins = draw_sense_amp(layout)
    height = amplifier.dbbox().top

    # ---------------------------------------------------------------------
    # tiers
    # ---------------------------------------------------------------------
    tier0 = BOTTOM
    middle = tier0 + height
    tier1 = middle + MIDDLE
    upper = tier1 + height
    top = upper + TOP

    tiers = []
    flips = (pya.DTrans(0, True, pya.DVector(0, tier0 + height)),
             pya.DTrans(2, False, pya.DVector(WIDTH, tier1 + height)))
    for flip in flips:
        cell.insert(pya.DCellInstArray(amplifier.cell_index(), flip))
        tiers.append({name: (metal, flip * box) for name, (metal, box) in amp_pins.items()})

    axis = absolute(PASS_X)
    spine = (absolute(RBL_X), mirrored(RBL_X))
    q_x = (absolute(Q_X), mirrored(Q_X))
    vref_x = (absolute(VREF_X), mirrored(VREF_X))
    sae = (absolute(-SAE_X), absolute(SAE_X))
    shields = (absolute(-SHIELD_X), absolute(SHIELD_X))
    straps = (absolute(-STRAP_X), absolute(STRAP_X))

    # ---------------------------------------------------------------------
    # RBL entries under tier 0
    # ---------------------------------------------------------------------
    left = sorted((RBL0_X, spine[0]))
    right = sorted((RBL1_X, axis))
    assert left[1] + 0.5 < right[0], "RBL jogs under tier 0 overlap"

    sheet.vline("Metal2", RBL0_X, 0.0, JOG_Y + 0.1, 0.2)
    sheet.hline("Metal2", left[0], left[1], JOG_Y, 0.2)
    sheet.stack(spine[0], JOG_Y, 2, 3)
    sheet.vline("Metal3", spine[0], JOG_Y, tier0 + 0.1, 0.2)

    sheet.vline("Metal2", RBL1_X, 0.0, JOG_Y + 0.1, 0.2)
    sheet.hline("Metal2", right[0], right[1], JOG_Y, 0.2)
    sheet.stack(axis, JOG_Y, 2, 5)

    # ---------------------------------------------------------------------
    # RBL1 over tier 0
    # ---------------------------------------------------------------------
    # RBL1 runs on Metal5 over a VSS Metal4 plate that covers SAE on the
    # axis, and drops to Metal4 between shields only under the MIM plate
    # sheet, where SAE runs on its two tracks below the shields.
    # It couples about 0.1 fF each to tier 0's RBL and VREFL. A fast SAE
    # edge on RBL1 would stay, whereas VREFL recovers through its 20 kohm
    # feed during the bitline's slow swing.
    plate = [tier0 + height - y for y in reversed(plate_span(amplifier))]
    below = plate[0] - 0.5
    above = plate[1] + 0.5
    sheet.vline("Metal5", axis, JOG_Y, below, 0.2)
    sheet.vline("Metal4", axis, below, above, 0.2)
    for y in (below, above):
        sheet.stack(axis, y, 4, 5)
    sheet.vline("Metal5", axis, above, middle + RBL1_Y, 0.2)

    # plates 0.25 um off the turns, past the wide-metal space, and joined to
    # the shields at their ends
    low, high = absolute(-PLATE_X), absolute(PLATE_X)
    sheet.rect("Metal4", low, tier0, high, below - 0.395)
    sheet.rect("Metal4", low, above + 0.395, high, middle)
    sheet.rect("Metal4", low, middle - 0.1, spine[1] - 0.355, middle + RBL1_Y + 0.2)
    for x in shields:
        sheet.vline("Metal4", x, below - 0.5, above + 0.5, 0.2)
    for y1, y2 in ((below - 0.595, below - 0.395), (above + 0.395, above + 0.595)):
        sheet.rect("Metal4", shields[0] - 0.1, y1, shields[1] + 0.1, y2)

    # ---------------------------------------------------------------------
    # Q0 over tier 1
    # ---------------------------------------------------------------------
    # Q0 stays on Metal4, between shields where VREFL's TopMetal1 lies
    # beside the axis, so that its edge reaches both inputs of tier 1 alike.
    strap = [tier1 + height - y for y in reversed(strap_span(amplifier))]
    for x in shields:
        sheet.vline("Metal4", x, strap[0] - 0.5, strap[1] + 0.5, 0.2)

    # every shield tied to its tier's plate sheet, in the margin below the MIM
    for base in (tier0, tier1):
        tie = base + height - plate_span(amplifier)[0] - 0.3
        for x in shields:
            sheet.square("Metal4", x, tie, 0.29)
            sheet.square("Via4", x, tie, 0.19)

    # ---------------------------------------------------------------------
    # middle channel
    # ---------------------------------------------------------------------
    # RBL1 off the axis to the right on Metal5, over the SAE and VREF rails,
    # into tier 1's spine
    y = middle + RBL1_Y
    drop = tier1 - 0.3
    sheet.hline("Metal5", axis - 0.1, spine[1] + 0.145, y, 0.2)
    sheet.vline("Metal5", spine[1], y, drop, 0.2)
    sheet.stack(spine[1], drop, 3, 5)
    sheet.vline("Metal3", spine[1], drop, tier1 + 0.1, 0.2)

    # SAE rail, tied to both tiers on the left track alone, away from RBL1
    y = middle + SAE_Y
    sheet.rect("Metal2", 0.0, y - RAIL / 2, WIDTH, y + RAIL / 2)
    sheet.vline("Metal3", sae[0], middle - 0.1, tier1 + 0.1, 0.2)
    sheet.square("Via2", sae[0], y, 0.19)

    # VREF rail, tier 0's VREF and the straps up to tier 1
    y = middle + VREF_Y
    sheet.rect("Metal2", 0.0, y - RAIL / 2, WIDTH, y + RAIL / 2)
    sheet.vline("Metal3", vref_x[0], middle - 0.1, y + 0.145, 0.2)
    sheet.rect("Metal3", straps[1] - 0.145, y - 0.25, vref_x[0] + 0.1, y + 0.25)
    for x in straps:
        sheet.stack(x, y, 2, 4)
        sheet.vline("Metal4", x, y, upper + UPPER_VREF, 0.2)

    # Q0 from the left onto the axis, up past tier 1
    y = middle + Q0_Y
    sheet.vline("Metal3", q_x[0], middle - 0.1, y, 0.2)
    sheet.stack(q_x[0], y, 2, 3)
    sheet.hline("Metal2", q_x[0], axis, y, 0.2)
    sheet.stack(axis, y, 2, 4)
    sheet.vline("Metal4", axis, y, top, 0.2)

    # VSS straps on both edges joined across the channel
    for x1, x2 in ((0.0, EDGE_VSS), (WIDTH - EDGE_VSS, WIDTH)):
        sheet.rect("Metal4", x1, middle - 0.1, x2, tier1 + 0.1)

    # ---------------------------------------------------------------------
    # top channel
    # ---------------------------------------------------------------------
    y = upper + UPPER_VREF
    sheet.rect("Metal2", 0.0, y - RAIL / 2, WIDTH, y + RAIL / 2)
    sheet.vline("Metal3", vref_x[1], upper - 0.1, y + 0.145, 0.2)
    sheet.rect("Metal3", vref_x[1] - 0.1, y - 0.25, straps[0] + 0.145, y + 0.25)
    for x in straps:
        sheet.stack(x, y, 2, 4)
    sheet.vline("Metal3", q_x[1], upper - 0.1, top, 0.2)

    # ---------------------------------------------------------------------
    # ports
    # ---------------------------------------------------------------------
    pins = {}
    pins["RBL0"] = sheet.pin("RBL0", "Metal2", RBL0_X - 0.1, 0.0, RBL0_X + 0.1, 0.4)
    pins["RBL1"] = sheet.pin("RBL1", "Metal2", RBL1_X - 0.1, 0.0, RBL1_X + 0.1, 0.4)
    pins["Q0"] = sheet.pin("Q0", "Metal4", axis - 0.1, top - 0.4, axis + 0.1, top)
    pins["Q1"] = sheet.pin("Q1", "Metal3", q_x[1] - 0.1, top - 0.4, q_x[1] + 0.1, top)
    y = middle + SAE_Y
    pins["SAE"] = sheet.pin("SAE", "Metal2", 0.0, y - RAIL / 2, WIDTH, y + RAIL / 2)
    for y in (middle + VREF_Y, upper + UPPER_VREF):
        pins["VREF"] = sheet.pin("VREF", "Metal2", 0.0, y - RAIL / 2, WIDTH, y + RAIL / 2)

    # The two tiers' VDD rails are not joined inside the pair. Each runs on
    # along a row of pairs, and the level above ties the two together.
    for tier in tiers:
        for name in ("VDD", "VSS"):
            metal, box = tier[name]
            pins[name] = sheet.pin(name, metal, box.left, box.bottom, box.right, box.top)

    return cell, pins
