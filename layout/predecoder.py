# ---------------------------------------------------------------------------
# predecoder.py    andret_predecoder layout: 2-to-4 address predecoder
# ---------------------------------------------------------------------------

import pya

from row import Canvas, Group, on_grid

# ---------------------------------------------------------------------------
# floorplan (um)
# ---------------------------------------------------------------------------

RAIL         = 0.40
NMOS_BOTTOM  = 0.75
NMOS_FINGER  = 0.84    # widest NMOS finger
PMOS_FINGER  = 1.00    # widest PMOS finger
PMOS_CLEAR   = 0.62
TRACK_CLEAR  = 0.35    # NMOS diffusion to the first track
PMOS_TRACK   = 0.42    # last track to the PMOS diffusion, past the strips' ends
TRACK_PITCH  = 0.56    # Metal2 tracks with Via1 pads between them
GROUP_GAP    = 0.70
FIRST_GROUP  = 2.00    # room for the inputs and the well tie at the left
LAST_MARGIN  = 2.90    # room for the well tie at the right
LV           = 0.13

# gates of each NAND2, (VSS side, output side), as in the schematic
NAND_INPUTS = [("a1b", "a0b"), ("a1b", "A0"), ("A1", "a0b"), ("A1", "A0")]

# track order from the NMOS row up; "n" is local to each output stage
TRACKS = ["n", "A0", "A1", "a0b", "a1b"]


# ---------------------------------------------------------------------------
# andret_predecoder
# ---------------------------------------------------------------------------

def draw_predecoder(layout):
    top = layout.create_cell("andret_predecoder")
    canvas = Canvas(layout, top)

    first = on_grid(NMOS_BOTTOM + NMOS_FINGER + TRACK_CLEAR)
    track = {name: round(first + index * TRACK_PITCH, 3) for index, name in enumerate(TRACKS)}
    pmos = on_grid(track[TRACKS[-1]] + PMOS_TRACK)
    height = on_grid(pmos + PMOS_FINGER + PMOS_CLEAR)
    nmos = NMOS_BOTTOM

    # ---------------------------------------------------------------------
    # devices
    # ---------------------------------------------------------------------

    x = FIRST_GROUP
    inverters = []
    for address in ("A0", "A1"):
        net = address.lower() + "b"
        lower = Group(canvas, "nmos", 0.42, LV, [address], ["VSS", net], x, nmos)
        upper = Group(canvas, "pmos", 0.84, LV, [address], ["VDD", net], x, pmos)
        inverters.append((lower, upper, address, net))
        x = max(lower.right, upper.right) + GROUP_GAP

    stages = []
    for index, (bottom_gate, output_gate) in enumerate(NAND_INPUTS):
        nand_n = Group(canvas, "nmos", 0.84, LV, [bottom_gate, output_gate], ["VSS", "s", "n"], x, nmos)
        nand_p = Group(canvas, "pmos", 0.84, LV, [bottom_gate, output_gate], ["VDD", "n", "VDD"], x, pmos)
        x = max(nand_n.right, nand_p.right) + GROUP_GAP
        drive_n = Group(canvas, "nmos", 0.50, LV, ["n", "n"], ["P", "VSS", "P"], x, nmos)
        drive_p = Group(canvas, "pmos", 1.00, LV, ["n", "n"], ["P", "VDD", "P"], x, pmos)
        x = max(drive_n.right, drive_p.right) + GROUP_GAP
        stages.append((nand_n, nand_p, drive_n, drive_p, "P%d" % index))

    width = on_grid(x - GROUP_GAP + LAST_MARGIN)
    groups = [group for lower, upper, _, _ in inverters for group in (lower, upper)]
    groups += [group for stage in stages for group in stage[:4]]

    # ---------------------------------------------------------------------
    # well, taps, rails
    # ---------------------------------------------------------------------

    canvas.rect("NWell", 0.0, pmos - 0.31, width, height)
    canvas.rect("Metal1", 0.0, 0.0, width, RAIL)
    canvas.rect("Metal1", 0.0, height - RAIL, width, height)

    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "0.6u"})
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "0.3u"})
    # The right tie stands 1.6 um in, so that its buried layer keeps 1.5 um
    # from the left tie of a predecoder abutted on that side (NBL.b).
    for tap_x in (0.4, width - 2.6):
        top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(pya.DVector(tap_x, height - 0.84))))
        canvas.rect("Metal1", tap_x + 0.08, height - 0.67, tap_x + 0.92, height - 0.1)
    tie_x = [0.4, width - 1.4] + [stage[2].left for stage in stages]
    for tap_x in tie_x:
        top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(pya.DVector(tap_x, 0.05))))

    for group in groups:
        for x in group.strip("VSS"):
            canvas.rect("Metal1", x - 0.08, RAIL / 2, x + 0.08, group.bottom + 0.1)
        for x in group.strip("VDD"):
            canvas.rect("Metal1", x - 0.08, group.top - 0.1, x + 0.08, height - RAIL / 2)

    # ---------------------------------------------------------------------
    # gates and address tracks
    # ---------------------------------------------------------------------

    lowers = [lower for lower, _, _, _ in inverters] + [group for stage in stages for group in stage[0:3:2]]
    for lower in lowers:
        for x in lower.gate_x:
            canvas.rect("GatPoly", x - LV / 2, lower.top, x + LV / 2, pmos)

    ends = {name: [] for name in TRACKS[1:]}
    for lower, _, address, _ in inverters:
        ends[address].append(lower.gate_x[0])
    for stage in stages:
        nand_n = stage[0]
        for net, x in zip(nand_n.gates, nand_n.gate_x):
            ends[net].append(x)
    for net, xs in ends.items():
        for x in xs:
            canvas.gate_contact(x, track[net])
        if net in ("A0", "A1"):
            start = 0.6
        else:
            start = min(xs + [lower.strip(net)[0] for lower, _, _, name in inverters if name == net])
        canvas.wire("Metal2", start, track[net], max(xs), track[net])

    # address inputs from the bottom edge
    for address, x in (("A0", 0.6), ("A1", 1.1)):
        canvas.rect("Metal3", x - 0.1, 0.0, x + 0.1, track[address] + 0.15)
        canvas.via("Metal2", "Metal3", x, track[address])
        canvas.label("Metal3", address, x, 0.1)

    # ---------------------------------------------------------------------
    # drains
    # ---------------------------------------------------------------------

    def riser(x, lower, upper_y, taps):
        y = lower.via_y()
        canvas.via("Metal1", "Metal3", x, y)
        canvas.wire("Metal3", x, y, x, upper_y)
        for tap_y in taps:
            canvas.via("Metal2", "Metal3", x, tap_y)

    # address complements onto their tracks
    for lower, upper, _, net in inverters:
        y = canvas.join(upper, net, pad=(0.13, 0.29))
        riser(lower.strip(net)[0], lower, y, [y, track[net]])

    for nand_n, nand_p, drive_n, drive_p, output in stages:
        # NAND output to the driver gates on the local track
        y = canvas.join(nand_p, "n", pad=(0.13, 0.29))
        x = nand_n.strip("n")[0]
        canvas.wire("Metal2", nand_p.strip("n")[0], y, x, y)
        riser(x, nand_n, y, [y, track["n"]])
        gate = drive_n.gate_x
        canvas.wire("Metal2", x, track["n"], gate[0], track["n"])
        canvas.gate_contact(gate[0], track["n"])
        canvas.rect("GatPoly", gate[0] - 0.15, track["n"] - 0.15, gate[-1] + LV / 2, track["n"] + 0.15)

        # driver output up to the top edge
        canvas.join(drive_n, "P", pad=(0.13, 0.29))
        y = canvas.join(drive_p, "P", pad=(0.13, 0.29))
        x = drive_n.strip("P")[0]
        riser(x, drive_n, height - 0.15, [y])
        canvas.label("Metal3", output, x, height - 0.1)

    # ---------------------------------------------------------------------
    # labels
    # ---------------------------------------------------------------------

    canvas.label("Metal1", "VSS", 0.3, RAIL / 2)
    canvas.label("Metal1", "VDD", 0.3, height - RAIL / 2)
    return top
