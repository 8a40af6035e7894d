# ---------------------------------------------------------------------------
# row.py    andret_row layout: decoder, level shifter, wordline drivers
# ---------------------------------------------------------------------------

import math

import pya

from layers import LAYERS, PIN_LAYERS
from pitch import CELL_HEIGHT, RWL_Y, WORDLINE_METAL, WORDLINE_WIDTH, WWL_Y

# ---------------------------------------------------------------------------
# metal stack
# ---------------------------------------------------------------------------

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS   = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# ---------------------------------------------------------------------------
# floorplan (um)
# ---------------------------------------------------------------------------

RAIL          = 0.40    # supply rails on Metal1 along both long edges
NMOS_BOTTOM   = 0.75    # every NMOS diffusion starts here
NMOS_FINGER   = 1.50    # widest NMOS finger
PMOS_FINGER   = 1.00    # widest PMOS finger
PMOS_CLEAR    = 0.62    # PMOS diffusion top to the cell's top edge
TRACK_CLEAR   = 0.35    # diffusion edge to the nearest gate contact centre

WIRE          = 0.20    # Metal1 to Metal4 wires
CUT           = 0.19    # Via1 to Via3
CONTACT       = 0.16
GROUP_GAP     = 0.70    # diffusion gap between device groups
WELL_GAP      = 2.00    # VDD well to VPP well (1.8 um for wells on different nets)

LV_WELL_ENCLOSURE = 0.31
HV_WELL_ENCLOSURE = 0.62

OUTPUT_MARGIN = 1.20    # last device to the right edge


def row_height():
    # The thick-oxide gates reach the middle tracks from both rows and must
    # clear each other there, so the four tracks take 1.46 um and the row
    # needs just over 6 um.
    needed = (NMOS_BOTTOM + NMOS_FINGER + 2 * TRACK_CLEAR + 1.46
              + PMOS_FINGER + PMOS_CLEAR)
    return math.ceil(needed / CELL_HEIGHT - 1e-9) * CELL_HEIGHT


# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, name, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[name])
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, size):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, name, x1, y1, x2, y2, width=WIRE):
        # ends run 0.15 um past the end points, for the vias' end caps
        half = width / 2
        if y1 == y2:
            self.rect(name, min(x1, x2) - 0.15, y1 - half, max(x1, x2) + 0.15, y1 + half)
        else:
            self.rect(name, x1 - half, min(y1, y2) - 0.15, x1 + half, max(y1, y2) + 0.15)

    def via(self, bottom, top, x, y):
        # pads on the metals in between are kept to the 0.144 um2 minimum area
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for lower in levels[:-1]:
            self.square(CUTS[lower], x, y, CUT)
        for metal in levels:
            if metal in (bottom, top):
                self.rect(metal, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
            else:
                self.rect(metal, x - 0.13, y - 0.29, x + 0.13, y + 0.29)

    def join(self, group, net, pad=None):
        # Metal2 across a group's diffusions of one net. A lone diffusion
        # gets a pad of pad = (half width, half height) for the minimum area.
        xs = group.strip(net)
        y = group.via_y()
        for x in xs:
            self.via("Metal1", "Metal2", x, y)
        if len(xs) > 1:
            self.wire("Metal2", xs[0], y, xs[-1], y)
        elif pad:
            self.rect("Metal2", xs[0] - pad[0], y - pad[1], xs[0] + pad[0], y + pad[1])
        return y

    def gate_contact(self, x, y, via=True):
        self.square("GatPoly", x, y, 0.30)
        self.square("Cont", x, y, CONTACT)
        if via:
            self.rect("Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
            self.square("Via1", x, y, CUT)

    def label(self, metal, text, x, y):
        index = self.layout.layer(*PIN_LAYERS[metal])
        self.cell.shapes(index).insert(pya.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
        self.cell.shapes(index).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


class Group:
    """One multi-finger PCell whose fingers and diffusions carry named nets."""

    def __init__(self, canvas, kind, finger, length, gates, strips, x, y):
        layout = canvas.layout
        params = {"w": f"{round(finger * len(gates), 3):g}u", "l": f"{length:g}u",
                  "ng": str(len(gates))}
        pcell = layout.create_cell(kind, "SG13_dev", params)
        canvas.cell.insert(pya.DCellInstArray(pcell.cell_index(),
                                              pya.DTrans(pya.DVector(x, y))))
        metal = layout.layer(*LAYERS["Metal1"])
        poly = layout.layer(*LAYERS["GatPoly"])
        dbu = layout.dbu
        strip_x = sorted({shape.bbox().center().x for shape in pcell.shapes(metal).each()
                          if abs(shape.bbox().height() * dbu - finger) < 1e-6})
        gate_x = sorted({shape.bbox().center().x for shape in pcell.shapes(poly).each()})
        if len(strip_x) != len(strips) or len(gate_x) != len(gates):
            raise RuntimeError(f"{kind} drew {len(strip_x)} strips and {len(gate_x)} gates")

        self.gates = gates
        self.strips = strips
        self.gate_x = [x + value * dbu for value in gate_x]
        self.strip_x = [x + value * dbu for value in strip_x]
        self.bottom = y
        self.top = y + finger
        self.left = x
        self.right = x + (strip_x[-1] + 150) * dbu

    def strip(self, net):
        return [x for x, name in zip(self.strip_x, self.strips) if name == net]

    def gate(self, net):
        return [x for x, name in zip(self.gate_x, self.gates) if name == net]

    def via_y(self):
        return (self.bottom + self.top) / 2 if self.top - self.bottom < 0.8 else self.bottom + 0.4


def on_grid(value):
    return round(value * 200) / 200


def finger_pitch(length):
    # the kit's PCells space fingers by the gate length plus 0.38 um
    return length + 0.38


# ---------------------------------------------------------------------------
# andret_row
# ---------------------------------------------------------------------------

def draw_row(layout, height=None):
    top = layout.create_cell("andret_row")
    canvas = Canvas(layout, top)
    height = height or row_height()

    pmos_bottom = height - PMOS_CLEAR - PMOS_FINGER
    low = NMOS_BOTTOM + NMOS_FINGER + TRACK_CLEAR
    high = pmos_bottom - TRACK_CLEAR
    spare = (high - low - 1.46) / 3
    track = [low, low + 0.46 + spare, low + 0.96 + 2 * spare, high]
    track = [on_grid(value) for value in track]

    nmos = NMOS_BOTTOM
    pmos = pmos_bottom
    lv, hv = 0.13, 0.45

    # ---------------------------------------------------------------------
    # core devices
    # ---------------------------------------------------------------------

    x = 2.0
    read_n = Group(canvas, "nmos", 1.5, lv, ["PA", "PB", "RDEN"], ["VSS", "rs2", "rs1", "rsel"], x, nmos)
    read_p = Group(canvas, "pmos", 1.0, lv, ["PA", "PB", "RDEN"], ["VDD", "rsel", "VDD", "rsel"], x, pmos)

    x = read_n.right + GROUP_GAP
    write_n = Group(canvas, "nmos", 0.75, lv, ["PA", "PB", "WREN"], ["VSS", "ws2", "ws1", "wselb"], x, nmos)
    write_p = Group(canvas, "pmos", 0.5, lv, ["PA", "PB", "WREN"], ["VDD", "wselb", "VDD", "wselb"], x, pmos)

    x = write_n.right + GROUP_GAP
    rwl_n = Group(canvas, "nmos", 1.0, lv, ["rsel"] * 2, ["VSS", "RWL", "VSS"], x, nmos)
    rwl_p = Group(canvas, "pmos", 1.0, lv, ["rsel"] * 4, ["VDD", "RWL", "VDD", "RWL", "VDD"], x, pmos)

    x = rwl_p.right + GROUP_GAP
    wsel_n = Group(canvas, "nmos", 0.5, lv, ["wselb"], ["VSS", "wsel"], x, nmos)
    wsel_p = Group(canvas, "pmos", 1.0, lv, ["wselb"], ["VDD", "wsel"], x, pmos)

    core_well = (0.0, pmos - LV_WELL_ENCLOSURE, wsel_p.right + LV_WELL_ENCLOSURE, height)

    # ---------------------------------------------------------------------
    # thick-oxide devices
    # ---------------------------------------------------------------------

    # the shifter PMOS pair is placed so that its lvl diffusion sits over
    # the pull-down's, and one Metal3 riser serves both
    x = core_well[2] + WELL_GAP + HV_WELL_ENCLOSURE
    shifter_p = Group(canvas, "pmosHV", 0.3, 0.8, ["lvl", "lvlb"], ["lvlb", "VPP", "lvl"],
                      x, pmos)
    x = shifter_p.strip_x[2] - 0.15 - 3 * finger_pitch(hv)
    shifter_n = Group(canvas, "nmosHV", 1.5, hv, ["wsel", "wsel", "wselb", "wselb"],
                      ["VSS", "lvlb", "VSS", "lvl", "VSS"], x, nmos)

    vpp_tap_x = max(shifter_p.right, shifter_n.right) + 0.8
    x = vpp_tap_x + 1.0 + 0.8
    driver_p = Group(canvas, "pmosHV", 1.0, 0.4, ["lvlb", "lvlb"], ["WWL", "VPP", "WWL"], x, pmos)
    x = driver_p.strip_x[2] - 0.15 - finger_pitch(hv)
    driver_n = Group(canvas, "nmosHV", 1.0, hv, ["lvlb"], ["VSS", "WWL"], x, nmos)

    for lower, upper, net in ((shifter_n, shifter_p, "lvl"), (driver_n, driver_p, "WWL")):
        if abs(lower.strip(net)[-1] - upper.strip(net)[-1]) > 1e-6:
            raise RuntimeError(f"{net} diffusions are not stacked")

    hv_left = shifter_p.left - HV_WELL_ENCLOSURE
    hv_right = max(driver_p.right, driver_n.right) + HV_WELL_ENCLOSURE
    width = round(hv_right + OUTPUT_MARGIN, 2)

    # ---------------------------------------------------------------------
    # wells, thick oxide, taps
    # ---------------------------------------------------------------------

    canvas.rect("NWell", *core_well)
    canvas.rect("NWell", hv_left, pmos - HV_WELL_ENCLOSURE, hv_right, height)
    canvas.rect("ThickGateOx", hv_left - 0.2, 0.0, hv_right + 0.2, height)

    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "0.3u"})
    # Rows are stacked mirrored. The core well tie's buried layer reaches
    # the edge and joins the next row's, the VPP tie keeps its own 0.8 um
    # inside the edge (NBL.b is 1.5 um), and the substrate ties are centred
    # on the edge, where they fall onto the next row's.
    core_tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "0.6u"})
    top.insert(pya.DCellInstArray(core_tap.cell_index(), pya.DTrans(pya.DVector(0.4, height - 0.84))))
    canvas.rect("Metal1", 0.48, height - 0.67, 1.32, height - 0.1)
    vpp_tap_y = height - 1.0 - 0.80 - 0.24
    top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(vpp_tap_x, vpp_tap_y))))
    # the well reaches down to enclose the tie by 0.62 um under the thick oxide (NW.e1)
    canvas.rect("NWell", vpp_tap_x - HV_WELL_ENCLOSURE, vpp_tap_y - HV_WELL_ENCLOSURE,
                vpp_tap_x + 1.0 + HV_WELL_ENCLOSURE, height)
    canvas.rect("Metal1", vpp_tap_x + 0.08, vpp_tap_y + 0.5, vpp_tap_x + 0.92, height - 0.1)

    # Core substrate ties sit under the VSS rail. Under the thick oxide a
    # tie there would need the oxide to run 0.27 um past the cell's edge,
    # so the one tie there stands in the NMOS row between the two groups.
    for tap_x in (0.4, write_n.left, rwl_n.right + 0.2, core_well[2] + 0.5):
        top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(tap_x, -0.15))))
    top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(vpp_tap_x, nmos))))
    canvas.rect("Metal1", vpp_tap_x + 0.08, RAIL / 2, vpp_tap_x + 0.92, nmos + 0.15)

    # ---------------------------------------------------------------------
    # rails
    # ---------------------------------------------------------------------

    output_x = driver_p.strip_x[2]
    rail_top = height - RAIL
    canvas.rect("Metal1", 0.0, 0.0, width, RAIL)
    canvas.rect("Metal1", 0.0, rail_top, core_well[2], height)
    canvas.rect("Metal1", hv_left, rail_top, hv_right, height)

    for group in (read_n, write_n, rwl_n, wsel_n, shifter_n, driver_n):
        for x in group.strip("VSS"):
            canvas.rect("Metal1", x - 0.08, RAIL / 2, x + 0.08, group.bottom + 0.1)
    for group, net in ((read_p, "VDD"), (write_p, "VDD"), (rwl_p, "VDD"), (wsel_p, "VDD"),
                       (shifter_p, "VPP"), (driver_p, "VPP")):
        for x in group.strip(net):
            canvas.rect("Metal1", x - 0.08, group.top - 0.1, x + 0.08, height - RAIL / 2)

    # ---------------------------------------------------------------------
    # gates
    # ---------------------------------------------------------------------

    pa, pb, wren, rden = track
    for lower, upper in ((read_n, read_p), (write_n, write_p), (wsel_n, wsel_p)):
        for x in lower.gate_x:
            canvas.rect("GatPoly", x - lv / 2, lower.top, x + lv / 2, upper.bottom)
    for x in rwl_n.gate_x:
        canvas.rect("GatPoly", x - lv / 2, rwl_n.top, x + lv / 2, rwl_p.bottom)

    # inputs on Metal1 tracks from the left edge
    inputs = {"PA": pa, "PB": pb, "WREN": wren, "RDEN": rden}
    for net, y in inputs.items():
        ends = read_n.gate(net) + write_n.gate(net)
        for x in ends:
            canvas.gate_contact(x, y, via=False)
        canvas.rect("Metal1", 0.0, y - 0.1, max(ends) + 0.13, y + 0.1)
        canvas.label("Metal1", net, 0.1, y)

    # rsel to the RWL driver, on a poly bar
    rsel_y = track[2]
    canvas.rect("GatPoly", rwl_p.gate_x[0] - 0.15, rsel_y - 0.15, rwl_p.gate_x[-1] + lv / 2, rsel_y + 0.15)
    for x in rwl_p.gate_x[2:]:
        canvas.rect("GatPoly", x - lv / 2, rsel_y, x + lv / 2, rwl_p.bottom)
    canvas.gate_contact(rwl_p.gate_x[0], rsel_y)

    # wselb to the inverter
    wselb_y = track[1]
    canvas.gate_contact(wsel_n.gate_x[0], wselb_y)

    # shifter pull-downs, one bar for each input phase
    for net, y in (("wsel", track[0]), ("wselb", track[1])):
        xs = shifter_n.gate(net)
        for x in xs:
            canvas.rect("GatPoly", x - hv / 2, shifter_n.top, x + hv / 2, y)
        canvas.rect("GatPoly", xs[0] - hv / 2, y - 0.15, xs[-1] + hv / 2, y + 0.15)
        canvas.gate_contact(xs[0], y)

    # shifter PMOS, each gate down to its own track
    for net, y in (("lvl", track[2]), ("lvlb", track[3])):
        x = shifter_p.gate(net)[0]
        canvas.rect("GatPoly", x - 0.4, y - 0.15, x + 0.4, shifter_p.bottom)
        canvas.gate_contact(x, y)

    # WWL driver, one bar on lvlb
    bar_y = track[3]
    xs = driver_p.gate_x
    for x in xs:
        canvas.rect("GatPoly", x - 0.2, bar_y, x + 0.2, driver_p.bottom)
    x = driver_n.gate_x[0]
    canvas.rect("GatPoly", x - hv / 2, driver_n.top, x + hv / 2, bar_y)
    canvas.rect("GatPoly", xs[0] - 0.2, bar_y - 0.15, max(xs[-1] + 0.2, x + hv / 2), bar_y + 0.15)
    canvas.gate_contact(xs[0], bar_y)

    # ---------------------------------------------------------------------
    # drains
    # ---------------------------------------------------------------------

    def riser(x, lower, upper, taps):
        # Metal3 from a diffusion in each row, with Via2 down to the tracks
        y1 = lower.via_y()
        y2 = upper.via_y()
        canvas.via("Metal1", "Metal3", x, y1)
        canvas.via("Metal2", "Metal3", x, y2)
        canvas.wire("Metal3", x, y1, x, y2)
        for y in taps:
            canvas.via("Metal2", "Metal3", x, y)

    canvas.join(read_p, "rsel", pad=(0.29, 0.13))
    x = read_n.strip("rsel")[0]
    riser(x, read_n, read_p, [rsel_y])
    canvas.wire("Metal2", x, rsel_y, rwl_p.gate_x[0], rsel_y)

    canvas.join(write_p, "wselb", pad=(0.29, 0.13))
    x = write_n.strip("wselb")[0]
    riser(x, write_n, write_p, [wselb_y])
    canvas.wire("Metal2", x, wselb_y, shifter_n.gate("wselb")[0], wselb_y)

    canvas.join(wsel_p, "wsel", pad=(0.29, 0.13))
    x = wsel_n.strip("wsel")[0]
    riser(x, wsel_n, wsel_p, [track[0]])
    canvas.wire("Metal2", x, track[0], shifter_n.gate("wsel")[0], track[0])

    # lvl: one riser through both diffusions
    x = shifter_n.strip("lvl")[0]
    canvas.join(shifter_p, "lvl", pad=(0.29, 0.13))
    riser(x, shifter_n, shifter_p, [track[2]])
    canvas.wire("Metal2", shifter_p.gate("lvl")[0], track[2], x, track[2])

    # lvlb: a riser from each diffusion to its track
    y = track[3]
    x_p = shifter_p.strip("lvlb")[0]
    canvas.rect("Metal1", x_p - 0.08, y, x_p + 0.08, shifter_p.bottom + 0.1)
    canvas.via("Metal1", "Metal2", x_p, y)
    x_n = shifter_n.strip("lvlb")[0]
    canvas.via("Metal1", "Metal3", x_n, shifter_n.via_y())
    canvas.wire("Metal3", x_n, shifter_n.via_y(), x_n, y)
    canvas.via("Metal2", "Metal3", x_n, y)
    canvas.wire("Metal2", x_p, y, driver_p.gate_x[0], y)

    # ---------------------------------------------------------------------
    # wordlines
    # ---------------------------------------------------------------------

    rwl_y = RWL_Y[0]
    wwl_y = WWL_Y[0]
    if WORDLINE_METAL != "Metal3":
        raise RuntimeError(f"wordline exits are drawn on Metal3, not {WORDLINE_METAL}")

    canvas.join(rwl_p, "RWL", pad=(0.29, 0.13))
    x = rwl_n.strip("RWL")[0]
    riser(x, rwl_n, rwl_p, [])
    canvas.wire("Metal3", x, rwl_n.via_y(), x, rwl_y)
    canvas.via("Metal3", "Metal4", x, rwl_y)
    # The exit via stands 1 um inside the edge, so that the wordlines of a
    # pair's outer row can come down to Metal3 between it and the edge.
    exit_x = width - 1.0
    canvas.wire("Metal4", x, rwl_y, exit_x, rwl_y)
    canvas.via("Metal3", "Metal4", exit_x, rwl_y)
    half = WORDLINE_WIDTH / 2
    canvas.rect("Metal3", exit_x - 0.13, rwl_y - half, width, rwl_y + half)

    canvas.join(driver_p, "WWL", pad=(0.29, 0.13))
    riser(output_x, driver_n, driver_p, [])
    canvas.rect("Metal3", output_x - 0.1, wwl_y - half, width, wwl_y + half)

    # ---------------------------------------------------------------------
    # labels
    # ---------------------------------------------------------------------

    canvas.label("Metal1", "VSS", 0.3, RAIL / 2)
    canvas.label("Metal1", "VDD", 0.3, height - RAIL / 2)
    canvas.label("Metal1", "VPP", hv_left + 0.3, height - RAIL / 2)
    canvas.label("Metal3", "RWL", width - 0.1, rwl_y)
    canvas.label("Metal3", "WWL", width - 0.1, wwl_y)

    geometry = {
        "width": width, "height": height, "rail": RAIL,
        "inputs": inputs, "rwl_y": rwl_y, "wwl_y": wwl_y,
        "output_x": output_x, "exit_x": exit_x,
        "core_right": core_well[2], "hv_left": hv_left, "hv_right": hv_right,
        "vpp_tap_x": vpp_tap_x,
    }
    return top, geometry
