"""sky130 layers and the contact, tap, resistor and mim shapes that the block scripts share."""
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}   # label layers, datatype 5


def write(cell, path):
    """the cell alone in a library, written to path"""
    library = gdstk.Library(cell.name)
    library.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def snap(value):
    return round(value * 200) / 200


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, name, x, y, layer):
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=TEXT[layer], texttype=5))


def contacts(cell, x, y0, y1, base):
    """licon, li, mcon and met1 along a column from y0 to y1 on diff, tap or poly; returns the met1 span"""
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.36) + 1)
    first = (y0 + y1) / 2 - (count - 1) * 0.18
    for index in range(count):
        y = first + index * 0.36
        square(cell, "licon", x, y, 0.085)
        square(cell, "mcon", x, y, 0.085)
    last = first + (count - 1) * 0.36
    rect(cell, "li", x - 0.085, first - 0.175, x + 0.085, last + 0.175)
    if base == "poly":
        rect(cell, "npc", x - 0.185, first - 0.185, x + 0.185, last + 0.185)
    rect(cell, "met1", x - 0.13, first - 0.145, x + 0.13, last + 0.145)
    return first - 0.145, last + 0.145


def via1(cell, x, y):
    # a 0.32 um met2 pad, since 0.3 misses m2.5 where no track continues it
    square(cell, "via1", x, y, 0.075)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(cell, x, y):
    # 0.5 um pads meet met3's minimum area where the via stands alone
    square(cell, "via2", x, y, 0.1)
    rect(cell, "met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.1)
    rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect(cell, "met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def ring(cell, x0, y0, x1, y1, kind):
    """tap ring with contacts and met1, 0.34 wide, an n+ ring in its own nwell"""
    plus = "psdm" if kind == "p" else "nsdm"
    sides = [(x0, y0, x1, y0 + 0.34), (x0, y1 - 0.34, x1, y1), (x0, y0, x0 + 0.34, y1), (x1 - 0.34, y0, x1, y1)]
    for a, b, c, d in sides:
        rect(cell, "tap", a, b, c, d)
        rect(cell, "li", a, b, c, d)
        rect(cell, "met1", a, b, c, d)
        rect(cell, plus, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    for index in range(int((x1 - x0 - 0.6) / 0.5) + 1):
        for y in (y0 + 0.17, y1 - 0.17):
            square(cell, "licon", x0 + 0.3 + index * 0.5, y, 0.085)
            square(cell, "mcon", x0 + 0.3 + index * 0.5, y, 0.085)
    for index in range(int((y1 - y0 - 1.2) / 0.5) + 1):
        for x in (x0 + 0.17, x1 - 0.17):
            square(cell, "licon", x, y0 + 0.6 + index * 0.5, 0.085)
            square(cell, "mcon", x, y0 + 0.6 + index * 0.5, 0.085)
    if kind == "n":
        rect(cell, "nwell", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


def taps(cell, x0, y, x1, kind):
    """a tap stripe 0.34 high across a group, joined to its ring by li"""
    rect(cell, "tap", x0, y, x1, y + 0.34)
    rect(cell, "li", x0, y, x1, y + 0.34)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0, y - 0.125, x1, y + 0.465)
    for index in range(int((x1 - x0 - 1.0) / 0.5)):
        square(cell, "licon", x0 + 0.75 + index * 0.5, y + 0.17, 0.085)


def resistor(cell, x, y, length, width):
    """one res_high_po segment, body from y to y + length; returns the met1 pad centres, top then bottom"""
    half = width / 2
    rect(cell, "poly", x - half, y - 2.08, x + half, y + length + 2.08)
    # magic extracts the length of the 66/13 marker, which is the body drawn here
    rect(cell, "polyres", x - half, y, x + half, y + length)
    rect(cell, "psdm", x - half - 0.11, y - 2.19, x + half + 0.11, y + length + 2.19)
    rect(cell, "npc", x - half - 0.095, y - 2.175, x + half + 0.095, y + length + 2.175)
    rect(cell, "rpm", x - half - 0.29, y - 2.28, x + half + 0.29, y + length + 2.28)
    slots = max(1, int((width + 0.1 + 0.52) / 0.71))
    pads = []
    for edge, sign in ((y + length, 1), (y, -1)):
        far = edge + sign * 2.0
        for index in range(slots):
            slot = x + (index - (slots - 1) / 2) * 0.71
            rect(cell, "licon", slot - 0.095, min(edge, far), slot + 0.095, max(edge, far))
        rect(cell, "li", x - half, min(edge - sign * 0.08, far + sign * 0.08),
             x + half, max(edge - sign * 0.08, far + sign * 0.08))
        columns = max(1, int((width - 0.37) / 0.36) + 1)
        for column in range(columns):
            for row in range(6):
                square(cell, "mcon", x + (column - (columns - 1) / 2) * 0.36, edge + sign * (0.095 + row * 0.36), 0.085)
        rect(cell, "met1", x - max(half - 0.05, 0.15), min(edge - sign * 0.055, far + sign * 0.05),
             x + max(half - 0.05, 0.15), max(edge - sign * 0.055, far + sign * 0.05))
        pads.append((x, edge + sign * 1.0))
    return pads


def mim(cell, x, y, side):
    """cap_mim_m3_1 with its capm square at (x, y); met3 bottom plate around it, met4 top plate on a via3 field"""
    rect(cell, "capm", x, y, x + side, y + side)
    rect(cell, "met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    rect(cell, "met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    count = int((side - 0.8) / 0.4) + 1
    offset = (side - (count - 1) * 0.4) / 2
    for row in range(count):
        for column in range(count):
            square(cell, "via3", x + offset + column * 0.4, y + offset + row * 0.4, 0.1)
