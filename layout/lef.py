#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lef.py    LEF abstract of a drawn block from its GDS
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layers import LAYERS, PIN_LAYERS  # noqa: E402

# routing layers, drawing and pin datatypes
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PIN_DATATYPE = 2

POWER  = {"VDD", "VPP"}
GROUND = {"VSS"}


def direction(name):
    if name in POWER or name in GROUND:
        return "INOUT"
    if name[0] == "Q" or name == "DONE":
        return "OUTPUT"
    return "INPUT"


def use(name):
    if name in POWER:
        return "POWER"
    if name in GROUND:
        return "GROUND"
    if name == "VREF":
        return "ANALOG"
    return "SIGNAL"


def microns(value, dbu):
    return "%.3f" % (value * dbu)


def pins_of(layout, top):
    # Each label on a pin layer names the pin box under it.
    pins = {}
    for metal in METALS:
        if metal not in PIN_LAYERS:
            continue
        index = layout.find_layer(*PIN_LAYERS[metal])
        if index is None:
            continue
        # the top cell's own labels only, not those of its children
        boxes = db.Region(top.shapes(index)).merged()
        texts = db.Texts(top.shapes(index))
        for text in texts.each():
            point = db.Point(text.x, text.y)
            hits = [polygon.bbox() for polygon in boxes.each() if polygon.bbox().contains(point)]
            if not hits:
                raise RuntimeError("label %s on %s has no pin box" % (text.string, metal))
            pins.setdefault(text.string, []).append((metal, hits[0]))
    return pins


def obstructions(layout, top, pins):
    # Every drawn metal is obstruction except the pin boxes themselves.
    result = {}
    for metal in METALS:
        index = layout.find_layer(*LAYERS[metal])
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        for shapes in pins.values():
            for pin_metal, box in shapes:
                if pin_metal == metal:
                    region -= db.Region(box)
        if not region.is_empty():
            result[metal] = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return result


def ports_of(schematic, name):
    # port order of the block's .subckt line, with its continuations
    words = []
    with open(schematic) as source:
        lines = source.read().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            words = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            break
    if not words:
        raise RuntimeError("%s has no .subckt %s" % (schematic, name))
    return words


def write(gds, name, schematic, path):
    ports = ports_of(schematic, name)
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(name)
    if top is None:
        raise RuntimeError("%s has no cell %s" % (gds, name))
    dbu = layout.dbu
    box = top.bbox()
    # labels of inner nets, kept for probes, are no pins
    pins = {net: shapes for net, shapes in pins_of(layout, top).items() if net in ports}
    missing = [port for port in ports if port not in pins]
    if missing:
        raise RuntimeError("%s has no label for port %s" % (name, " ".join(missing)))
    blocked = obstructions(layout, top, pins)

    lines = [
        "VERSION 5.8 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        "MACRO %s" % name,
        "  CLASS BLOCK ;",
        "  ORIGIN %s %s ;" % (microns(-box.left, dbu), microns(-box.bottom, dbu)),
        "  FOREIGN %s %s %s ;" % (name, microns(box.left, dbu), microns(box.bottom, dbu)),
        "  SIZE %s BY %s ;" % (microns(box.width(), dbu), microns(box.height(), dbu)),
        "  SYMMETRY X Y ;",
    ]
    for pin in ports:
        lines += ["  PIN %s" % pin,
                  "    DIRECTION %s ;" % direction(pin),
                  "    USE %s ;" % use(pin)]
        for metal, rect in pins[pin]:
            lines += ["    PORT",
                      "      LAYER %s ;" % metal,
                      "        RECT %s %s %s %s ;" % tuple(microns(value, dbu) for value in
                                                        (rect.left, rect.bottom, rect.right, rect.top)),
                      "    END"]
        lines.append("  END %s" % pin)
    lines.append("  OBS")
    for metal, region in blocked.items():
        lines.append("    LAYER %s ;" % metal)
        for polygon in region.each():
            if not polygon.is_box():
                raise RuntimeError("%s obstruction is not Manhattan near %s" % (metal, polygon.bbox()))
            part = polygon.bbox()
            lines.append("      RECT %s %s %s %s ;" % tuple(microns(value, dbu) for value in
                                                        (part.left, part.bottom, part.right, part.top)))
    lines += ["  END", "END %s" % name, "", "END LIBRARY", ""]
    with open(path, "w") as out:
        out.write("\n".join(lines))
    print("wrote %s (%d pins, %s x %s um)" % (path, len(pins), microns(box.width(), dbu),
                                              microns(box.height(), dbu)))


def main(argv):
    if len(argv) != 5:
        print("usage: lef.py BLOCK.gds BLOCK SCHEMATIC.spice OUT.lef")
        return 2
    write(argv[1], argv[2], argv[3], argv[4])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
