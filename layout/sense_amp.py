# ---------------------------------------------------------------------------
# sense_amp.py    andret_sense_amp layout, one per column
# ---------------------------------------------------------------------------

import os

import pya

from layers import LAYERS, PIN_LAYERS
from pitch import CELL_WIDTH

# ---------------------------------------------------------------------------
# device sizes (um)
# ---------------------------------------------------------------------------

PAIR_W    = 4.0     # xmia, xmib
PAIR_L    = 0.27
LATCH_N_W = 8.0     # xmna, xmnb
LATCH_N_L = 0.25
LATCH_P_W = 1.6     # xmpa, xmpb
LATCH_P_L = 0.13
RESET_W   = 0.5     # xmra to xmrd
TAIL_W    = 3.0     # xmt, two fingers
SR_W      = 0.8     # NAND latch
OUT_P_W   = 1.2
OUT_N_W   = 0.6
REF_W     = 0.3     # xmrr
REF_L     = 0.5
CAP_SIDE  = 3.0     # xcr
MIN_L     = 0.13

# ---------------------------------------------------------------------------
# floor plan (um)
# ---------------------------------------------------------------------------

# vertical Metal3 spines, as offsets from the axis
PAIR_HALF = (4 * (0.38 + PAIR_L) + 0.3) / 2
FA_X      = -max(1.90, round(PAIR_HALF + 0.45, 3))
RBL_X     = FA_X - 0.50
OUTA_X    = -1.065
TAIL_X    = 0.0
OUTB_X    = -OUTA_X
FB_X      = -FA_X
VREFL_X   = -RBL_X
VREF_X    = 1.83
Q_X       = -1.92

# SAE runs on the axis below the MIM and on two Metal3 tracks beside it
# above, VSS along both edges, so RBL and VREFL have like neighbours. The
# axis is left free on Metal4 and Metal5 for a line that passes over the
# amplifier without favouring either side. Where that line drops to Metal4
# under the MIM plate sheet, the sense tier adds VSS shields over the SAE
# tracks, so SAE leaves the axis 1.1 um either side of the sheet. The tail
# spine runs on Metal2 below it.
SAE_X     = 0.46    # tracks, under the shields and far from outa and outb
SAE_TAP   = 0.5     # drops to the reset gates, clear of the VDD strap
SAE_SPLIT = 1.1
PASS_X    = 0.0

# The amplifier spans a column pair. The VSS straps and the NWell band run
# to both side edges, so neighbours share them and no well spacing applies.
# The straps' vias stand 0.21 um in from the edge, clear of the neighbour's.
WIDTH     = round(2 * CELL_WIDTH, 3)
AXIS      = WIDTH / 2
VSS_X     = AXIS - 0.21

# xmrr's active edge, the VREF line up to it and its VSS guard, the top
# plate's TopVia1 landing, and RBL's Metal4 dummy. The dummy keeps 0.245 um
# from the VSS strap, which abutted amplifiers widen past 0.39 um.
REF_RIGHT    = AXIS - 0.34
REF_LINE_X   = 2.91
GUARD_X      = REF_LINE_X - 0.41
LANDING_X    = 1.0
DUMMY_X      = RBL_X - 0.13
DUMMY_LENGTH = 5.87

# ---------------------------------------------------------------------------
# metal stack
# ---------------------------------------------------------------------------

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS   = ["Via1", "Via2", "Via3", "Via4"]

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def pitch(length):
    return 0.38 + length


def length_of(fingers, length):
    return fingers * pitch(length) + 0.3


# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------

class Sheet:
    def __init__(self, layout, cell, origin):
        self.layout = layout
        self.cell = cell
        self.origin = origin

    def rect(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1 + self.origin), snap(x2 + self.origin)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(pya.DBox(x1, y1, x2, y2))

    def hline(self, name, x1, x2, y, width):
        self.rect(name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vline(self, name, x, y1, y2, width):
        self.rect(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def square(self, name, x, y, side):
        self.rect(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def stack(self, x, y, low, high, across=False, bottom=0.29, inner=None):
        # Inner pads are drawn long (or square with inner), so that each meets
        # the minimum metal area.
        for level in range(low, high):
            self.square(CUTS[level - 1], x, y, 0.19)
        for level in range(low, high + 1):
            if level == low:
                self.square(METALS[level - 1], x, y, bottom)
            elif level == high:
                self.square(METALS[level - 1], x, y, 0.29)
            elif inner:
                self.square(METALS[level - 1], x, y, inner)
            elif across:
                self.rect(METALS[level - 1], x - 0.25, y - 0.145, x + 0.25, y + 0.145)
            else:
                self.rect(METALS[level - 1], x - 0.145, y - 0.25, x + 0.145, y + 0.25)

    def poly_contact(self, x, y, length):
        self.rect("GatPoly", x - max(0.3, length) / 2, y - 0.15, x + max(0.3, length) / 2, y + 0.15)
        self.square("Cont", x, y, 0.16)
        self.rect("Metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)

    def place(self, kind, width, length, fingers, x, y):
        params = {"w": "%gu" % snap(width), "l": "%gu" % snap(length), "ng": str(fingers)}
        child = self.layout.create_cell(kind, "SG13_dev", params)
        trans = pya.DTrans(pya.DVector(snap(x + self.origin), snap(y)))
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))
        return Device(x, y, width / fingers, length, fingers)

    def pin(self, name, metal, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1 + self.origin), snap(x2 + self.origin)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        layer = self.layout.layer(*PIN_LAYERS[metal])
        self.cell.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))
        self.cell.shapes(layer).insert(pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))
        return (metal, pya.DBox(x1, y1, x2, y2))


class Device:
    def __init__(self, x, y, finger_width, length, fingers):
        self.x = x
        self.y = y
        self.top = y + finger_width
        self.mid = y + finger_width / 2
        self.length = length
        self.fingers = fingers
        self.right = x + length_of(fingers, length)

    def strip(self, index):
        return self.x + 0.15 + index * pitch(self.length)

    def gate(self, index):
        return self.x + 0.34 + self.length / 2 + index * pitch(self.length)


def gate_to(sheet, device, index, y):
    # extends one gate finger from its end cap to a contact centred on y
    x = device.gate(index)
    half = device.length / 2
    if y > device.top:
        sheet.rect("GatPoly", x - half, device.top, x + half, y)
    else:
        sheet.rect("GatPoly", x - half, y, x + half, device.y)
    sheet.poly_contact(x, y, device.length)


def strip_to(sheet, device, index, y):
    # extends one source or drain strip on Metal1 to y
    x = device.strip(index)
    if y > device.top:
        sheet.rect("Metal1", x - 0.08, device.top - 0.1, x + 0.08, y + 0.08)
    else:
        sheet.rect("Metal1", x - 0.08, y - 0.08, x + 0.08, device.y + 0.1)


def strip_via(sheet, device, index, y, high=2, x=None, track=False):
    # Via1 (and up to high) on one strip, with a Metal1 pad bridging to x.
    # On a track the Metal2 line itself encloses the via.
    strip = device.strip(index)
    x = strip if x is None else x
    sheet.rect("Metal1", min(strip - 0.08, x - 0.105), y - 0.145, max(strip + 0.08, x + 0.105), y + 0.145)
    if track:
        sheet.square("Via1", x, y, 0.19)
    else:
        sheet.stack(x, y, 1, high)


def dummy_bar(sheet, device, left, y):
    # joins strips left and left + 1 and the dummy gate between them at y
    gate_to(sheet, device, left, y)
    strip_to(sheet, device, left, y)
    strip_to(sheet, device, left + 1, y)
    sheet.hline("Metal1", device.strip(left) - 0.08, device.strip(left + 1) + 0.08, y, 0.16)


def dummy_poly(sheet, device, y):
    # Dummy gates at both ends on field, each tied at y to the strip beside it.
    # Magic gives a shorted dummy transistor the diffusion of its whole net,
    # split by the way the dummy faces, so mirrored dummy transistors on outa
    # and outb, or on fa and fb beside the pair's own, would load the two
    # sides unequally.
    half = device.length / 2
    for x, index in ((device.x - 0.07 - half, 0), (device.right + 0.07 + half, device.fingers)):
        sheet.rect("GatPoly", x - half, device.y - 0.18, x + half, device.top + 0.18)
        sheet.rect("GatPoly", x - half, device.top, x + half, y)
        sheet.poly_contact(x, y, device.length)
        strip_to(sheet, device, index, y)
        sheet.hline("Metal1", x, device.strip(index), y, 0.16)


# ---------------------------------------------------------------------------
# rails
# ---------------------------------------------------------------------------

def rail(sheet, y1, y2, tap):
    sheet.rect("Metal1", -AXIS, y1, AXIS, y2)
    sheet.rect("Metal2", -AXIS, y1, AXIS, y2)
    mid = (y1 + y2) / 2
    count = int((WIDTH - 0.6) / 0.6)
    for index in range(count + 1):
        sheet.square("Via1", -AXIS + 0.3 + index * (WIDTH - 0.6) / count, mid, 0.19)
    if tap == "ptap1":
        child = sheet.layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % (WIDTH - 0.4), "l": "0.3u"})
        offset = mid - 0.15
    else:
        child = sheet.layout.create_cell("ntap1", "SG13_dev", {"w": "%gu" % (WIDTH - 0.6), "l": "0.6u"})
        offset = mid - 0.3
    left = 0.2 if tap == "ptap1" else 0.3
    sheet.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(pya.DVector(left, snap(offset)))))


# ---------------------------------------------------------------------------
# sense amplifier
# ---------------------------------------------------------------------------

def draw_sense_amp(layout):
    cell = layout.create_cell("andret_sense_amp")
    sheet = Sheet(layout, cell, AXIS)
    pins = {}

    # ---------------------------------------------------------------------
    # bottom VSS rail
    # ---------------------------------------------------------------------
    bottom_rail = (0.0, 0.6)
    rail(sheet, *bottom_rail, "ptap1")

    # ---------------------------------------------------------------------
    # SR latch and output inverter
    # ---------------------------------------------------------------------
    sr_gap = 0.3
    sr_len = length_of(2, MIN_L)
    nmos_y = 0.85
    nmos_top = nmos_y + SR_W
    set_y = nmos_top + 0.26
    pad_y = set_y + 0.41
    rst_y = pad_y + 0.42
    pmos_y = rst_y + 0.33

    # left NAND drives rst (inputs outa, set), right NAND drives set
    rst_n = sheet.place("nmos", 2 * SR_W, MIN_L, 2, -sr_gap / 2 - sr_len, nmos_y)
    set_n = sheet.place("nmos", 2 * SR_W, MIN_L, 2, sr_gap / 2, nmos_y)
    rst_p = sheet.place("pmos", 2 * SR_W, MIN_L, 2, -sr_gap / 2 - sr_len, pmos_y)
    set_p = sheet.place("pmos", 2 * SR_W, MIN_L, 2, sr_gap / 2, pmos_y)
    for device in (rst_n, set_n):
        for index in range(2):
            sheet.rect("GatPoly", device.gate(index) - MIN_L / 2, device.top, device.gate(index) + MIN_L / 2, pmos_y)

    # output inverter on the left
    inverter_x = rst_n.x - 0.3 - length_of(1, MIN_L)
    out_n = sheet.place("nmos", OUT_N_W, MIN_L, 1, inverter_x, nmos_top - OUT_N_W)
    out_p = sheet.place("pmos", OUT_P_W, MIN_L, 1, inverter_x, pmos_y)
    sheet.rect("GatPoly", out_n.gate(0) - MIN_L / 2, nmos_top, out_n.gate(0) + MIN_L / 2, pmos_y)

    # supplies: VSS strips down, VDD strips up
    vdd_bottom = max(out_p.top, set_p.top) + 0.33
    for device, index in ((rst_n, 0), (set_n, 2), (out_n, 0)):
        strip_to(sheet, device, index, bottom_rail[1] - 0.1)
    for device, index in ((rst_p, 0), (rst_p, 2), (set_p, 0), (set_p, 2), (out_p, 0)):
        strip_to(sheet, device, index, vdd_bottom + 0.1)

    # gate contacts
    for device, index in ((rst_n, 0), (rst_n, 1), (set_n, 0), (set_n, 1), (out_n, 0)):
        sheet.poly_contact(device.gate(index), pad_y, MIN_L)

    # set: right NAND's NMOS drain on Metal1 to the left inner gate, PMOS drain on Metal2
    strip_to(sheet, set_n, 0, set_y)
    sheet.hline("Metal1", rst_n.gate(1) - 0.13, set_n.strip(0) + 0.08, set_y, 0.16)
    sheet.vline("Metal1", rst_n.gate(1), set_y, pad_y, 0.16)
    sheet.stack(set_n.strip(0), set_y, 1, 2)
    sheet.vline("Metal2", set_n.strip(0), set_y, set_p.y + 0.25, 0.2)
    sheet.hline("Metal2", set_n.strip(0) - 0.1, set_p.strip(1) + 0.145, set_p.y + 0.25, 0.29)
    strip_via(sheet, set_p, 1, set_p.y + 0.25)

    # rst: left NAND's PMOS drain on Metal1 to the right inner gate and the inverter
    strip_to(sheet, rst_p, 1, rst_y)
    sheet.hline("Metal1", out_n.gate(0) - 0.13, set_n.gate(0) + 0.13, rst_y, 0.16)
    sheet.vline("Metal1", set_n.gate(0), pad_y, rst_y, 0.16)
    sheet.vline("Metal1", out_n.gate(0), pad_y, rst_y, 0.16)
    sheet.stack(rst_n.strip(2), rst_y, 1, 2)
    sheet.vline("Metal2", rst_n.strip(2), rst_y, nmos_y + 0.25, 0.2)
    strip_via(sheet, rst_n, 2, nmos_y + 0.25)

    # Q: inverter drains on Metal2, then the Metal3 spine to the bottom edge
    strip_via(sheet, out_p, 1, out_p.y + 0.3)
    strip_via(sheet, out_n, 1, out_n.mid, high=3, x=Q_X)
    sheet.vline("Metal2", out_p.strip(1), out_p.y + 0.3, out_n.mid, 0.2)
    sheet.hline("Metal2", Q_X, out_n.strip(1), out_n.mid, 0.29)
    sheet.vline("Metal3", Q_X, 0.0, out_n.mid, 0.2)
    pins["Q"] = sheet.pin("Q", "Metal3", Q_X - 0.1, 0.0, Q_X + 0.1, 0.4)

    # outa and outb arrive on Metal3 at the outer gates
    sheet.stack(rst_n.gate(0), pad_y, 1, 3, bottom=0.31)
    sheet.stack(set_n.gate(1), pad_y, 1, 3, bottom=0.31)

    # VREF from the bottom edge to its line up the right side
    vref_turn = pmos_y + 0.3
    sheet.vline("Metal3", VREF_X, 0.0, vref_turn, 0.2)
    sheet.hline("Metal3", VREF_X - 0.1, REF_LINE_X + 0.1, vref_turn, 0.2)
    pins["VREF"] = sheet.pin("VREF", "Metal3", VREF_X - 0.1, 0.0, VREF_X + 0.1, 0.4)

    # ---------------------------------------------------------------------
    # VDD rail
    # ---------------------------------------------------------------------
    vdd_rail = (vdd_bottom, vdd_bottom + 0.9)
    rail(sheet, *vdd_rail, "ntap1")
    pins["VDD"] = sheet.pin("VDD", "Metal2", -AXIS, vdd_rail[0], AXIS, vdd_rail[1])

    # ---------------------------------------------------------------------
    # reset PMOS: fa | VDD | outa, mirrored for outb | VDD | fb
    # ---------------------------------------------------------------------
    reset_y = vdd_rail[1] + 0.33
    reset_len = length_of(2, MIN_L)
    reset_a = sheet.place("pmos", 2 * RESET_W, MIN_L, 2, FA_X - 0.15, reset_y)
    reset_b = sheet.place("pmos", 2 * RESET_W, MIN_L, 2, FB_X + 0.15 - reset_len, reset_y)
    strip_to(sheet, reset_a, 1, vdd_rail[1] - 0.1)
    strip_to(sheet, reset_b, 1, vdd_rail[1] - 0.1)
    strip_via(sheet, reset_a, 0, reset_a.mid, high=3)
    strip_via(sheet, reset_b, 2, reset_b.mid, high=3)
    strip_via(sheet, reset_a, 2, reset_a.mid)
    strip_via(sheet, reset_b, 0, reset_b.mid)
    sheet.hline("Metal2", reset_a.strip(2) + 0.145 - 0.5, reset_a.strip(2) + 0.145, reset_a.mid, 0.29)
    sheet.hline("Metal2", reset_b.strip(0) - 0.145 + 0.5, reset_b.strip(0) - 0.145, reset_b.mid, 0.29)
    sheet.stack(OUTA_X, reset_a.mid, 2, 3)
    sheet.stack(OUTB_X, reset_b.mid, 2, 3)

    # SAE line over the reset gates
    sae_y = reset_a.top + 0.3
    for device in (reset_a, reset_b):
        for index in range(2):
            sheet.rect("GatPoly", device.gate(index) - MIN_L / 2, device.top, device.gate(index) + MIN_L / 2, sae_y + 0.15)
        sheet.rect("GatPoly", device.gate(0) - MIN_L / 2, sae_y - 0.15, device.gate(1) + MIN_L / 2, sae_y + 0.15)
        sheet.square("Cont", device.strip(1), sae_y, 0.16)
    # no SAE across the axis, under the passing line, and the Metal2 drop
    # pads kept clear of the outa and outb stacks
    sheet.hline("Metal1", reset_a.strip(1) - 0.13, -SAE_TAP, sae_y, 0.16)
    sheet.hline("Metal1", SAE_TAP, reset_b.strip(1) + 0.13, sae_y, 0.16)
    for sign in (-1, 1):
        sheet.stack(sign * SAE_TAP, sae_y, 1, 2)
        sheet.rect("Metal2", sign * 0.35, sae_y - 0.145, sign * 0.765, sae_y + 0.21)
        sheet.square("Via2", sign * SAE_X, sae_y, 0.19)

    # ---------------------------------------------------------------------
    # latch PMOS: outa | xmpa | VDD | xmpb | outb
    # ---------------------------------------------------------------------
    latch_p_len = length_of(2, LATCH_P_L)
    latch_p = sheet.place("pmos", 2 * LATCH_P_W, LATCH_P_L, 2, -latch_p_len / 2, sae_y + 0.33)
    dummy_poly(sheet, latch_p, latch_p.top + 0.22)
    strip_via(sheet, latch_p, 0, latch_p.mid, high=3, x=OUTA_X)
    strip_via(sheet, latch_p, 2, latch_p.mid, high=3, x=OUTB_X)
    strip_via(sheet, latch_p, 1, latch_p.mid)

    # one pSD over the reset and latch PMOS, whose own implants nearly meet
    sheet.rect("pSD", reset_a.x - 0.18, reset_a.top, reset_b.right + 0.18, latch_p.y)
    sheet.vline("Metal2", 0.0, vdd_rail[1] - 0.2, latch_p.mid, 0.2)

    # ---------------------------------------------------------------------
    # latch NMOS: fa | xmna | outa, mirrored for outb | xmnb | fb
    # ---------------------------------------------------------------------
    level_c = latch_p.top + 0.63
    level_b = level_c + 0.42
    latch_n_len = length_of(1, LATCH_N_L)
    latch_na = sheet.place("nmos", LATCH_N_W, LATCH_N_L, 1, FA_X - 0.15, level_b + 0.4)
    latch_nb = sheet.place("nmos", LATCH_N_W, LATCH_N_L, 1, FB_X + 0.15 - latch_n_len, level_b + 0.4)
    dummy_poly(sheet, latch_na, latch_na.top + 0.22)
    dummy_poly(sheet, latch_nb, latch_nb.top + 0.22)

    # outb to xmna and xmpa, outa to xmnb and xmpb
    gate_to(sheet, latch_na, 0, level_b)
    gate_to(sheet, latch_p, 0, level_b)
    sheet.hline("Metal1", latch_na.gate(0) - 0.13, OUTB_X, level_b, 0.16)
    sheet.stack(OUTB_X, level_b, 1, 3)
    gate_to(sheet, latch_nb, 0, level_c)
    gate_to(sheet, latch_p, 1, level_c)
    sheet.hline("Metal1", OUTA_X, latch_nb.gate(0) + 0.13, level_c, 0.16)
    sheet.stack(OUTA_X, level_c, 1, 3)

    # sources to the fa and fb spines, drains to outa and outb
    strip_via(sheet, latch_na, 0, latch_na.mid, high=3)
    strip_via(sheet, latch_nb, 1, latch_nb.mid, high=3)
    strip_via(sheet, latch_na, 1, latch_na.mid)
    strip_via(sheet, latch_nb, 0, latch_nb.mid)
    sheet.hline("Metal2", min(latch_na.strip(1) - 0.145, OUTA_X - 0.32), OUTA_X + 0.145, latch_na.mid, 0.32)
    sheet.hline("Metal2", max(latch_nb.strip(0) + 0.145, OUTB_X + 0.32), OUTB_X - 0.145, latch_nb.mid, 0.32)
    sheet.stack(OUTA_X, latch_na.mid, 2, 3)
    sheet.stack(OUTB_X, latch_nb.mid, 2, 3)

    # outa and outb spines from the latch down to the SR gates
    sheet.vline("Metal3", OUTA_X, pad_y, latch_na.mid, 0.2)
    sheet.vline("Metal3", OUTB_X, pad_y, latch_nb.mid, 0.2)

    # NWell over the PMOS rows
    sheet.rect("NWell", -AXIS, pmos_y - 0.31, AXIS, latch_p.top + 0.31)

    # ---------------------------------------------------------------------
    # input pair, common centroid over two rows
    # Upper row fa | dummy | xmia | tail | xmib | dummy | fb, the lower row
    # mirrored, so each device has one finger in each row.
    # ---------------------------------------------------------------------
    near = 0.31
    far = near + 0.41
    lower_y = latch_na.top + 0.63 + far
    pair_len = length_of(4, PAIR_L)
    pair_lower = sheet.place("nmos", 4 * PAIR_W / 2, PAIR_L, 4, -pair_len / 2, lower_y)
    lower_bar = pair_lower.top + 0.22
    upper_bar = lower_bar + 0.48
    pair_upper = sheet.place("nmos", 4 * PAIR_W / 2, PAIR_L, 4, -pair_len / 2, upper_bar + 0.22)

    # lower row gates, xmib (VREFL) contacted near and xmia (RBL) far
    # The two lines cross between the pads and change level beyond them, so
    # each passes one drain strip of the other side near and one far.
    near_y = pair_lower.y - near
    far_y = pair_lower.y - far
    jog = pair_lower.gate(2) + 0.47
    gate_to(sheet, pair_lower, 1, near_y)
    gate_to(sheet, pair_lower, 2, far_y)
    sheet.hline("Metal1", pair_lower.gate(1), jog, near_y, 0.16)
    sheet.vline("Metal1", jog, far_y - 0.08, near_y + 0.08, 0.16)
    sheet.hline("Metal1", jog, VREFL_X, far_y, 0.16)
    sheet.hline("Metal1", pair_lower.gate(2), -jog, far_y, 0.16)
    sheet.vline("Metal1", -jog, far_y - 0.08, near_y + 0.08, 0.16)
    sheet.hline("Metal1", -jog, RBL_X, near_y, 0.16)
    sheet.stack(VREFL_X, far_y, 1, 3)
    sheet.stack(RBL_X, near_y, 1, 3)

    # upper row gates, both near, so both lines sit alike below the tail device
    for index, x in ((1, RBL_X), (2, VREFL_X)):
        gate_to(sheet, pair_upper, index, pair_upper.top + near)
        sheet.hline("Metal1", x, pair_upper.gate(index), pair_upper.top + near, 0.16)
        sheet.stack(x, pair_upper.top + near, 1, 3)

    # dummies in the middle channel, tied to their own drains
    dummy_bar(sheet, pair_upper, 0, upper_bar)
    dummy_bar(sheet, pair_upper, 3, upper_bar)
    dummy_bar(sheet, pair_lower, 0, lower_bar)
    dummy_bar(sheet, pair_lower, 3, lower_bar)

    # tail: both middle strips and the spine from the tail device
    sheet.rect("Metal1", -0.08, pair_lower.top - 0.1, 0.08, pair_upper.y + 0.1)
    tail_drop = max((lower_bar + upper_bar) / 2, pair_lower.y + 0.605 + 0.21 + 0.145)
    sheet.stack(TAIL_X, tail_drop, 1, 2)

    # drains: fa from the upper row's left and the lower row's right
    strip_via(sheet, pair_upper, 0, pair_upper.mid)
    sheet.hline("Metal2", FA_X, pair_upper.strip(0), pair_upper.mid, 0.29)
    sheet.stack(FA_X, pair_upper.mid, 2, 3)
    strip_via(sheet, pair_upper, 4, pair_upper.mid)
    sheet.hline("Metal2", FB_X, pair_upper.strip(4), pair_upper.mid, 0.29)
    sheet.stack(FB_X, pair_upper.mid, 2, 3)
    # In the lower row fb takes the track beside the gate lines. With fa there
    # the drawn trip point moved 7 mV further from the schematic's at tt.
    track_low = pair_lower.y + 0.095
    track_high = pair_lower.y + 0.505
    strip_via(sheet, pair_lower, 4, track_high, track=True)
    sheet.rect("Metal1", pair_lower.strip(4) - 0.105, track_high, pair_lower.strip(4) + 0.105, lower_bar)
    sheet.hline("Metal2", FA_X - 0.1, pair_lower.strip(4) + 0.145, track_high, 0.2)
    sheet.stack(FA_X, track_high, 2, 3)
    strip_via(sheet, pair_lower, 0, track_low, track=True)
    sheet.hline("Metal2", pair_lower.strip(0) - 0.145, FB_X + 0.1, track_low, 0.2)
    sheet.stack(FB_X, track_low, 2, 3)

    # fa and fb spines down to the reset devices
    sheet.vline("Metal3", FA_X, reset_a.mid, pair_upper.mid, 0.2)
    sheet.vline("Metal3", FB_X, reset_b.mid, pair_upper.mid, 0.2)

    # ---------------------------------------------------------------------
    # tail device and SAE
    # ---------------------------------------------------------------------
    tail_len = length_of(2, MIN_L)
    tail_y = pair_upper.top + near + 0.51
    tail = sheet.place("nmos", TAIL_W, MIN_L, 2, -tail_len / 2, tail_y)
    strip_via(sheet, tail, 1, tail.mid)
    sheet.vline("Metal2", TAIL_X, tail_drop, tail.mid, 0.2)

    sae_top = tail.top + 0.34
    for index in range(2):
        sheet.rect("GatPoly", tail.gate(index) - MIN_L / 2, tail.top, tail.gate(index) + MIN_L / 2, sae_top + 0.15)
    sheet.rect("GatPoly", tail.gate(0) - MIN_L / 2, sae_top - 0.15, tail.gate(1) + MIN_L / 2, sae_top + 0.15)
    sheet.square("Cont", 0.0, sae_top, 0.16)
    sheet.stack(0.0, sae_top, 1, 2, bottom=0.31)
    sheet.hline("Metal2", -SAE_X - 0.145, SAE_X + 0.145, sae_top, 0.29)
    for x in (-SAE_X, SAE_X):
        sheet.square("Via2", x, sae_top, 0.19)
    pins["SAE"] = sheet.pin("SAE", "Metal3", -SAE_X - 0.1, 0.0, -SAE_X + 0.1, 0.4)
    sheet.pin("SAE", "Metal3", SAE_X - 0.1, 0.0, SAE_X + 0.1, 0.4)

    # ---------------------------------------------------------------------
    # top VSS rail
    # ---------------------------------------------------------------------
    top_rail = (sae_top + 0.4, sae_top + 1.0)
    for index in (0, 2):
        strip_to(sheet, tail, index, top_rail[0] + 0.1)
    rail(sheet, *top_rail, "ptap1")
    height = top_rail[1]

    # ---------------------------------------------------------------------
    # RBL and VREFL spines, alike from the top edge to the lower pair row
    # ---------------------------------------------------------------------
    pair_landing = pair_lower.y - far
    sheet.vline("Metal3", RBL_X, pair_landing - 0.145, height, 0.2)
    sheet.vline("Metal3", VREFL_X, pair_landing - 0.145, height, 0.2)
    for x in (RBL_X, VREFL_X):
        sheet.vline("Metal3", x, pair_landing, pair_lower.y - near, 0.29)
    pins["RBL"] = sheet.pin("RBL", "Metal3", RBL_X - 0.1, height - 0.4, RBL_X + 0.1, height)
    pins["VREFL"] = sheet.pin("VREFL", "Metal3", VREFL_X - 0.1, height - 0.4, VREFL_X + 0.1, height)

    # ---------------------------------------------------------------------
    # VSS: Metal4 strap joining both rails
    # ---------------------------------------------------------------------
    for sign in (-1, 1):
        for y in (sum(bottom_rail) / 2, sum(top_rail) / 2):
            sheet.stack(sign * VSS_X, y, 2, 4)
            sheet.rect("Metal3", sign * VSS_X, y - 0.25, sign * AXIS, y + 0.25)
        sheet.rect("Metal4", sign * (VSS_X - 0.145), sum(bottom_rail) / 2 - 0.25, sign * AXIS,
                   sum(top_rail) / 2 + 0.25)
    pins["VSS"] = sheet.pin("VSS", "Metal2", -AXIS, bottom_rail[0], AXIS, bottom_rail[1])

    # ---------------------------------------------------------------------
    # xmrr beside the VREFL spine, in an NWell finger from the PMOS rows
    # ---------------------------------------------------------------------
    # xmrr sits at the pair, so VREFL has no long run to match on RBL. The
    # RBL side gets a mirrored finger, so that both latch NMOS see alike well
    # edges. Abutted amplifiers share the fingers.
    ref_y = pair_landing + 0.66
    source_y = ref_y + 0.15
    drain_y = source_y + pitch(REF_L)
    gate_y = ref_y + 0.34 + REF_L / 2
    tie_y = drain_y + 0.67
    child = layout.create_cell("pmos", "SG13_dev", {"w": "%gu" % REF_W, "l": "%gu" % REF_L, "ng": "1"})
    turned = pya.DTrans(1, False, pya.DVector(snap(AXIS + REF_RIGHT), snap(ref_y)))
    cell.insert(pya.DCellInstArray(child.cell_index(), turned))
    for sign in (-1, 1):
        sheet.rect("NWell", sign * (latch_nb.right + 0.32), latch_p.top, sign * AXIS, tie_y + 0.5)
        sheet.rect("NWell", sign * (REF_RIGHT - REF_W - 0.36), latch_nb.top + 0.3, sign * AXIS, tie_y + 0.5)

    # source to the VREF line, and a VSS line beside fa to match it
    sheet.stack(REF_LINE_X, source_y, 1, 3)
    sheet.vline("Metal3", REF_LINE_X, vref_turn - 0.1, source_y, 0.2)
    sheet.vline("Metal3", -REF_LINE_X, sum(bottom_rail) / 2, source_y, 0.2)

    # VSS shields between those lines and the fa and fb spines. Unshielded,
    # fb coupled 0.67 fF into VREF, which every amplifier of the row shares
    # and which reaches VREFL through xmrr during the decision.
    shield_low = vref_turn + 0.6
    for sign in (-1, 1):
        sheet.vline("Metal3", sign * GUARD_X, shield_low, pair_landing - 0.455, 0.2)
        sheet.square("Via3", sign * GUARD_X, shield_low + 0.15, 0.19)
        sheet.rect("Metal4", sign * (GUARD_X - 0.145), shield_low + 0.005, sign * (VSS_X - 0.145), shield_low + 0.295)

    # drain to the VREFL spine on Metal2
    sheet.stack(REF_RIGHT - REF_W / 2, drain_y, 1, 2, bottom=0.31)
    sheet.hline("Metal2", VREFL_X - 0.1, REF_RIGHT - REF_W / 2 + 0.145, drain_y, 0.29)
    sheet.square("Via2", VREFL_X, drain_y, 0.19)

    # gate poly round the drain to a contact, then to the VSS strap
    poly_x = REF_RIGHT - REF_W - 0.28
    sheet.rect("GatPoly", poly_x - 0.1, gate_y - REF_L / 2, poly_x + 0.1, tie_y + 0.15)
    sheet.poly_contact(poly_x, tie_y, 0.2)
    sheet.hline("Metal1", poly_x, VSS_X, tie_y, 0.16)
    sheet.stack(VSS_X, tie_y, 1, 4)

    # ---------------------------------------------------------------------
    # reference MIM over the core, top plate to VREFL
    # ---------------------------------------------------------------------
    plate_top = pair_landing - 0.25 - 0.31
    cap_y = plate_top - 0.6 - CAP_SIDE
    cap = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % CAP_SIDE, "l": "%gu" % CAP_SIDE})
    cell.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(pya.DVector(snap(AXIS - CAP_SIDE / 2), snap(cap_y)))))
    sheet.rect("Metal5", -AXIS, cap_y - 0.6, AXIS, plate_top)
    for x in (-VSS_X, VSS_X):
        sheet.stack(x, cap_y, 4, 5)

    # top plate up to a landing above the plate sheet, then on Metal5 to
    # the spine, mirrored on the RBL side
    sheet.rect("TopMetal1", LANDING_X - 0.82, cap_y + 0.24, LANDING_X + 0.82, pair_landing + 0.63)
    sheet.square("TopVia1", LANDING_X, pair_landing, 0.42)
    for sign, x in ((-1, RBL_X), (1, VREFL_X)):
        sheet.square("Metal5", sign * LANDING_X, pair_landing, 0.62)
        sheet.hline("Metal5", sign * LANDING_X, x, pair_landing, 0.29)
        sheet.stack(x, pair_landing, 3, 5)

    # The plate's own wiring has no mirror image, so RBL gets a Metal4 dummy
    # beside the VSS strap instead. Its length sets RBL's wiring to VREFL's,
    # within 0.01 fF in Magic's extraction.
    sheet.vline("Metal4", DUMMY_X, pair_landing, pair_landing + DUMMY_LENGTH, 0.2)

    # ---------------------------------------------------------------------
    # SAE
    # ---------------------------------------------------------------------
    # One track on the axis, split into two beside it along the MIM. Both
    # edges meet the pins of the pair of tracks, so stacked amplifiers join
    # them.
    split = (cap_y - 0.6 - SAE_SPLIT, plate_top + SAE_SPLIT)
    sheet.rect("Metal3", -SAE_X - 0.1, 0.0, SAE_X + 0.1, 0.4)
    sheet.vline("Metal3", 0.0, 0.0, split[0] + 0.1, 0.2)
    sheet.vline("Metal3", 0.0, split[1] - 0.1, sae_top + 0.145, 0.2)
    sheet.square("Via2", 0.0, sae_top, 0.19)
    for y, width in ((sae_y, 0.29), (split[0], 0.2), (split[1], 0.2)):
        sheet.hline("Metal3", -SAE_X - 0.1, SAE_X + 0.1, y, width)
    for x in (-SAE_X, SAE_X):
        sheet.vline("Metal3", x, split[0] - 0.1, split[1] + 0.1, 0.2)
        sheet.vline("Metal3", x, sae_top - 0.145, height, 0.2)

    return cell, pins


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell, pins = draw_sense_amp(layout)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = os.path.join(root, "build", "layout", "andret_sense_amp.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = cell.dbbox()
    print("wrote %s, %.2f x %.2f um" % (path, box.width(), box.height()))
    for name, (metal, box) in sorted(pins.items()):
        print("  %-6s %-7s %s" % (name, metal, box))


if __name__ == "__main__":
    main()
