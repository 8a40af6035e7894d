#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rules.py    latch-up and wide-metal spacing on drawn GDS
# ---------------------------------------------------------------------------

import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# ---------------------------------------------------------------------------
# rule values
# ---------------------------------------------------------------------------

# layer              wider than   run above   space (um)
WIDE_METAL = [
    ("Metal1",        0.30,        1.0,        0.22),
    ("Metal1",       10.0,        10.0,        0.60),
    ("Metal2",        0.39,        1.0,        0.24),
    ("Metal2",       10.0,        10.0,        0.60),
    ("Metal3",        0.39,        1.0,        0.24),
    ("Metal3",       10.0,        10.0,        0.60),
    ("Metal4",        0.39,        1.0,        0.24),
    ("Metal4",       10.0,        10.0,        0.60),
    ("Metal5",        0.39,        1.0,        0.24),
    ("Metal5",       10.0,        10.0,        0.60),
    ("TopMetal2",     5.0,        50.0,        5.00),
]

# An inscribed polygon reaches less far than a circle between its vertices,
# so the worst distance comes out high by at most r(1 - cos(pi/n)), which is
# 0.4 nm at 20 um.
CIRCLE_POINTS = 512


class RuleError(Exception):
    pass


# ---------------------------------------------------------------------------
# kit layers
# ---------------------------------------------------------------------------

def kit_layers():
    pdk_root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(pdk_root, LAYER_TABLE)
    if not pdk_root or not os.path.isfile(path):
        raise RuleError(f"kit layer table not found: {path}")
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name") or ""
        source = entry.findtext("source") or ""
        if "." not in name or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name] = (int(layer), int(datatype))
    return layers


def read_gds(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}")
    if head != b"\x00\x06\x00\x02":
        raise RuleError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: {str(error).splitlines()[0]}")
    if not layout.top_cells():
        raise RuleError(f"{path}: no top cell")
    return layout


def flat_region(layout, layers, name):
    if name not in layers:
        raise RuleError(f"layer {name} is missing from the kit layer table")
    layer, datatype = layers[name]
    region = db.Region()
    index = layout.find_layer(layer, datatype)
    if index is None:
        return region
    for top in layout.top_cells():
        region.insert(db.RecursiveShapeIterator(layout, top, index))
    return region.merged()


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

def circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)),
                               round(radius * math.sin(angle))))
    return db.Polygon(points)


def covered(area, ties, radius):
    if radius == 0:
        return (area - ties).is_empty()
    return (area - ties.minkowski_sum(circle(radius))).is_empty()


def latchup_worst(layout, layers):
    """Largest distance from any point of N+ outside a well to a substrate tie, in um."""
    activ = flat_region(layout, layers, "Activ.drawing")
    psd = flat_region(layout, layers, "pSD.drawing")
    nsd_block = flat_region(layout, layers, "nSD.block")
    wells = flat_region(layout, layers, "NWell.drawing") + \
        flat_region(layout, layers, "PWell.block")

    nplus = ((activ - psd - nsd_block) - wells).merged()
    ties = ((activ & psd) - wells).merged()
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ area outside a well but no substrate tie")

    # the distance to the nearest tie is 1-Lipschitz, so bisect on the
    # smallest grown tie region that covers every N+ point
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


# ---------------------------------------------------------------------------
# wide-metal spacing
# ---------------------------------------------------------------------------

def wide_metal_violations(layout, layers):
    """Spacing faults beside wide metal, one per merged marker and rule."""
    count = 0
    for name, width, run, space in WIDE_METAL:
        metal = flat_region(layout, layers, f"{name}.drawing")
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue

        # Shielding is off because a wide line's own edges, present in both
        # inputs, would otherwise hide its neighbour. A run of exactly the
        # limit passes, as in the kit deck.
        pairs = metal.separation_check(
            wide, round(space / layout.dbu), False, db.Region.Euclidian,
            None, round(run / layout.dbu) + 1, None, False)
        markers = pairs.polygons().merged()
        for marker in markers.each():
            print(f"  {name} {space:.2f} um at {marker.bbox()}", file=sys.stderr)
        count += markers.count()
    return count


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

# The figures belong to the blocks that a run simulates only if every top
# cell measured is a subcircuit of that run's netlist.
def netlist_cells(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such netlist")
    with open(path, errors="replace") as stream:
        return {line.split()[1].lower() for line in stream
                if line.lower().startswith(".subckt") and len(line.split()) > 1}


def main(arguments):
    netlist = None
    if arguments[:1] == ["--netlist"]:
        if len(arguments) < 2:
            print("usage: rules.py [--netlist NETLIST] LAYOUT.gds ...", file=sys.stderr)
            return 2
        netlist, arguments = arguments[1], arguments[2:]
    paths = arguments
    if not paths:
        print("usage: rules.py [--netlist NETLIST] LAYOUT.gds ...", file=sys.stderr)
        return 2
    try:
        layers = kit_layers()
        cells = netlist_cells(netlist) if netlist else None
        results = []
        for path in paths:
            layout = read_gds(path)
            if cells is not None:
                for top in layout.top_cells():
                    if top.name.lower() not in cells:
                        raise RuleError(f"{path}: top cell {top.name} is not in {netlist}")
            results.append((latchup_worst(layout, layers),
                            wide_metal_violations(layout, layers)))
    except (RuleError, ElementTree.ParseError) as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    for latchup, wide in results:
        print(f"latchup_worst_um = {latchup:.3f}")
        print(f"wide_metal_violations = {wide}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
