# ---------------------------------------------------------------------------
# row_pair.py    two andret_row drivers per band, with address buses
# ---------------------------------------------------------------------------

import pya

from pitch import CELL_HEIGHT, ROWS, RWL_Y, WWL_Y
from row import Canvas, draw_row, on_grid

# ---------------------------------------------------------------------------
# floorplan (um)
# ---------------------------------------------------------------------------

# The buses run on Metal5 over the outer row, spread apart and clear of
# the supply straps to cut their coupling. RDEN comes first, because its
# outer tap lies beside the PB crossing and must end before the first PB
# bus, and the PB taps must end left of the outer row's RWL on Metal4.
# PA1 and PA2 feed outer rows only and stay near the taps. PA0, PA3 and
# WREN cross to inner rows, so they stand near the gap, away from RDEN.
BUS_OFFSET = {      # from the outer row's left edge
    "RDEN": 0.30,
    "PB0":  2.07,
    "PB1":  3.05,
    "PB2":  4.03,
    "PB3":  5.00,
    "PA1":  7.62,
    "PA2":  10.52,
    "PA3":  19.82,
    "WREN": 21.22,
    "PA0":  22.72,
}
TAP_X     = 1.55    # outer row's input stacks, in the row's margin
ZONE      = 1.80    # gap between the rows, for the crossings' vias
STRAP     = 0.50    # supply straps on Metal5
WIRE      = 0.20

# clearance from a Metal4 line's centre to a via stack's middle pads
STACK_CLEAR = 0.10 + 0.21 + 0.29


def band_rows(band):
    # Odd bands are mirrored, so the inner row of a band drives its lower
    # row when the band is even and its upper row when it is odd.
    lower, upper = 2 * band, 2 * band + 1
    return (lower, upper) if band % 2 == 0 else (upper, lower)


def first_band(net):
    # A PB bus starts at the lowest band of the rows that it selects.
    return 2 * int(net[2]) if net.startswith("PB") else 0


def taps(row):
    # predecoder inputs of one row, as the macro netlist connects them
    return {"PA": "PA%d" % (row % 4), "PB": "PB%d" % (row // 4), "RDEN": "RDEN", "WREN": "WREN"}


# ---------------------------------------------------------------------------
# andret_row_pair
# ---------------------------------------------------------------------------

def draw_row_pair(layout, band=0, row=None):
    """One band, drawn in the coordinates of band 0 (odd bands are placed mirrored)."""
    name = "andret_row_pair" if band == 0 else "andret_row_pair%d" % band
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    if row is None:
        row = draw_row(layout)
    row_cell, geometry = row

    band_height = 2 * CELL_HEIGHT
    if abs(geometry["height"] - band_height) > 1e-6:
        raise RuntimeError("andret_row is %.3f um tall, not one band" % geometry["height"])
    width = geometry["width"]
    inputs = geometry["inputs"]
    rail = geometry["rail"]

    # x positions of the parts
    inner_x = -width
    zone_x = inner_x - ZONE
    outer_x = zone_x - width
    bus_x = {net: round(outer_x + offset, 3) for net, offset in BUS_OFFSET.items()}
    left = outer_x

    # ---------------------------------------------------------------------
    # rows
    # ---------------------------------------------------------------------

    # the outer row is mirrored in y, so its exits land on the upper row's tracks
    top.insert(pya.DCellInstArray(row_cell.cell_index(), pya.DTrans(pya.DVector(inner_x, 0))))
    top.insert(pya.DCellInstArray(row_cell.cell_index(),
                                  pya.DTrans(0, True, pya.DVector(outer_x, band_height))))

    def mirrored(y):
        return round(band_height - y, 3)

    rwl_inner, wwl_inner = geometry["rwl_y"], geometry["wwl_y"]
    rwl_outer, wwl_outer = mirrored(rwl_inner), mirrored(wwl_inner)
    if (rwl_inner, wwl_inner, rwl_outer, wwl_outer) != (RWL_Y[0], WWL_Y[0], RWL_Y[1], WWL_Y[1]):
        raise RuntimeError("row exits are off the wordline tracks")

    # ---------------------------------------------------------------------
    # address buses
    # ---------------------------------------------------------------------

    for net, x in bus_x.items():
        if band < first_band(net):
            continue
        canvas.rect("Metal5", x - WIRE / 2, 0, x + WIRE / 2, band_height)
        canvas.label("Metal5", net, x, band_height / 2)

    inner_row, outer_row = band_rows(band)
    inner_taps, outer_taps = taps(inner_row), taps(outer_row)

    # Outer row, each input from a stack in the row's margin along its
    # track on Metal4 to its bus. The margin is the only place where the
    # track has Metal2 and Metal3 free.
    tap_x = outer_x + TAP_X
    for net, y in inputs.items():
        y = mirrored(y)
        x = bus_x[outer_taps[net]]
        canvas.via("Metal1", "Metal4", tap_x, y)
        canvas.rect("Metal4", min(x, tap_x) - 0.13, y - WIRE / 2, max(x, tap_x) + 0.13, y + WIRE / 2)
        canvas.via("Metal4", "Metal5", x, y)

    # Inner row, over the outer row on Metal4. PB and WREN would run beside
    # the upper row's wordlines, so they cross lower and higher and step
    # back to their tracks on Metal2 in the gap between the rows.
    crossing = dict(inputs)
    crossing["PB"] = on_grid(inputs["PA"] - 0.70)
    crossing["WREN"] = on_grid(inputs["RDEN"] + 0.60)
    for net, y in crossing.items():
        for wordline in (rwl_outer, wwl_outer):
            if abs(y - wordline) < STACK_CLEAR + 0.05:
                raise RuntimeError("%s crossing at %.3f meets a wordline at %.3f" % (net, y, wordline))

    drop_x = {"PB": zone_x + 0.85, "WREN": zone_x + 0.85, "PA": zone_x + 1.35, "RDEN": zone_x + 1.35}
    for net, y in crossing.items():
        x = bus_x[inner_taps[net]]
        canvas.via("Metal4", "Metal5", x, y)
        canvas.rect("Metal4", x - 0.13, y - WIRE / 2, drop_x[net] + 0.13, y + WIRE / 2)
        track = inputs[net]
        if track == y:
            canvas.via("Metal1", "Metal4", drop_x[net], y)
        else:
            canvas.via("Metal2", "Metal4", drop_x[net], y)
            canvas.rect("Metal2", drop_x[net] - WIRE / 2, min(y, track) - 0.18,
                        drop_x[net] + WIRE / 2, max(y, track) + 0.18)
            canvas.via("Metal1", "Metal2", drop_x[net], track)
        canvas.rect("Metal1", drop_x[net] - 0.13, track - 0.10, inner_x + 0.10, track + 0.10)

    # ---------------------------------------------------------------------
    # outer wordlines, over the inner row on Metal4
    # ---------------------------------------------------------------------

    # RWL already runs on Metal4 inside the outer row and goes straight on,
    # WWL climbs from its Metal3 exit in the gap. Both come down to Metal3
    # in the inner row's margin, right of its own RWL via.
    down_x = geometry["exit_x"] + 0.50 - width
    rise_x = zone_x + 0.35
    canvas.rect("Metal3", zone_x - 0.10, wwl_outer - WIRE / 2, rise_x + 0.13, wwl_outer + WIRE / 2)
    canvas.via("Metal3", "Metal4", rise_x, wwl_outer)
    canvas.rect("Metal4", outer_x + geometry["exit_x"] - 0.13, rwl_outer - WIRE / 2,
                down_x + 0.13, rwl_outer + WIRE / 2)
    canvas.rect("Metal4", rise_x - 0.13, wwl_outer - WIRE / 2, down_x + 0.13, wwl_outer + WIRE / 2)
    for y in (rwl_outer, wwl_outer):
        canvas.via("Metal3", "Metal4", down_x, y)
        canvas.rect("Metal3", down_x - 0.13, y - WIRE / 2, 0, y + WIRE / 2)

    # ---------------------------------------------------------------------
    # supplies
    # ---------------------------------------------------------------------

    # Vertical Metal5 straps that meet the next band's, each with a stack
    # onto its row's rail, centred on the band edge so that it falls onto
    # the next band's. The outer row's rails are the inner row's upside
    # down, so VSS takes both from a strap over the gap and the VDD and VPP
    # pairs are joined on Metal4 clear of the crossings.
    low, high = 0.0, band_height
    vss_x = zone_x + 0.90
    straps = [
        ("VSS", vss_x, [low, high]),
        ("VDD", outer_x + geometry["core_right"] / 2, [low]),
        ("VPP", outer_x + geometry["vpp_tap_x"] + 0.5, [low]),
        ("VDD", inner_x + geometry["core_right"] / 2, [high]),
        ("VPP", inner_x + geometry["vpp_tap_x"] + 0.5, [high]),
    ]
    canvas.rect("Metal1", vss_x - 0.13, 0, inner_x + 0.10, rail)
    canvas.rect("Metal1", zone_x - 0.10, band_height - rail, vss_x + 0.13, band_height)
    for net, x, stacks in straps:
        canvas.rect("Metal5", x - STRAP / 2, 0, x + STRAP / 2, band_height)
        for y in stacks:
            canvas.via("Metal1", "Metal5", x, y)
        canvas.label("Metal5", net, x, band_height / 2)

    joins = {"VDD": on_grid(crossing["WREN"] + 0.55), "VPP": on_grid(crossing["PB"] - 0.90)}
    if joins["VPP"] - 0.39 < low + 0.29 or joins["VDD"] + 0.39 > high - 0.29:
        raise RuntimeError("supply joins run into the rail stacks")
    for net, y in joins.items():
        xs = [x for name, x, _ in straps if name == net]
        for x in xs:
            canvas.via("Metal4", "Metal5", x, y)
        canvas.rect("Metal4", xs[0] - 0.13, y - WIRE / 2, xs[1] + 0.13, y + WIRE / 2)

    # ---------------------------------------------------------------------
    # wordline labels
    # ---------------------------------------------------------------------

    for row, rwl, wwl in ((inner_row, rwl_inner, wwl_inner), (outer_row, rwl_outer, wwl_outer)):
        canvas.label("Metal3", "RWL%d" % row, -0.10, rwl)
        canvas.label("Metal3", "WWL%d" % row, -0.10, wwl)

    return top, {"left": left, "height": band_height, "bus_x": bus_x,
                 "straps": [(net, x) for net, x, _ in straps]}


# ---------------------------------------------------------------------------
# andret_rows, every band stacked
# ---------------------------------------------------------------------------

def draw_rows(layout, bands=ROWS // 2):
    top = layout.create_cell("andret_rows")
    row = draw_row(layout)
    for band in range(bands):
        pair, geometry = draw_row_pair(layout, band, row)
        height = geometry["height"]
        if band % 2:
            trans = pya.DTrans(0, True, pya.DVector(0, (band + 1) * height))
        else:
            trans = pya.DTrans(pya.DVector(0, band * height))
        top.insert(pya.DCellInstArray(pair.cell_index(), trans))

    # ports on the top cell
    canvas = Canvas(layout, top)
    for net, x in geometry["bus_x"].items():
        canvas.label("Metal5", net, x, first_band(net) * height + 0.5)
    for net, x in geometry["straps"]:
        canvas.label("Metal5", net, x, height / 2)
    for row in range(2 * bands):
        canvas.label("Metal3", "RWL%d" % row, -0.10, RWL_Y[row])
        canvas.label("Metal3", "WWL%d" % row, -0.10, WWL_Y[row])
    return top
