#!/usr/bin/env python3
"""Draws the ramp (control inverters, run steering, reset switch and its 5 pF mim) as one flat cell on sky130."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
import shapes  # noqa: E402
from shapes import contacts, label, rect, ring, snap, square  # noqa: E402

PLATE = 24.85
ROW_GAP = 1.2       # between the lower and upper plates
COLUMN_GAP = 3.0    # between the left and right plates, where vramp rises with no met3 below it

SHORT_SD = 0.7      # contacted source or drain beside gates under 0.33, so a drain column clears the next head
SD = 0.36
VRAMP_CONTACT = 0.5
INVERTER_TOP = 4.2  # inverter diffusion tops, just under the first track
GAP = 0.6           # between diffusion islands
TRACK = 0.6
RING_MARGIN = 1.2
RING_GAP = 1.5

cell = gdstk.Cell("ramp")
tracks = {}         # (net, y) -> [xmin, xmax]
vramp = []          # drain columns of the two switches


def via1(x, y):
    shapes.via1(cell, x, y)


def via2(x, y):
    shapes.via2(cell, x, y)


def via3(x, y):
    square(cell, "via3", x, y, 0.1)
    rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect(cell, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def connect(net, x, y0, y1):
    """met1 from a column to its net's track and a via"""
    track = next(y for name, y in tracks if name == net)
    rect(cell, "met1", x - 0.13, min(y0, track - 0.16), x + 0.13, max(y1, track + 0.16))
    square(cell, "via1", x, track, 0.075)
    span = tracks[(net, track)] or [x, x]
    tracks[(net, track)] = [min(span[0], x - 0.3), max(span[1], x + 0.3)]


def row(x, y, kind, islands):
    """diffusion islands with shared source and drain, bottoms at y unless given tops; returns the right edge"""
    plus = "nsdm" if kind == "n" else "psdm"
    left = x
    base = highest = y
    for width, items, *top in islands:
        y = base + top[0] - width if top else base
        highest = max(highest, y + width)
        start = x
        short = min(item[1] for item in items if not isinstance(item, str)) < 0.33
        step = SHORT_SD if short else SD
        for item in items:
            if item == "vramp":
                # vramp is contacted over its lowest half micron only, because a full column beside the run
                # switch's gate couples runb onto vramp (about 0.04 fF/um) and adds charge at both ends of the ramp
                contacts(cell, x + step / 2, y, y + min(width, VRAMP_CONTACT), "diff")
                vramp.append(x + step / 2)
                x += step
                continue
            if isinstance(item, str):
                low, high = contacts(cell, x + step / 2, y, y + width, "diff")
                connect(item, x + step / 2, low, high)
                x += step
                continue
            gate, length = item
            centre = x + length / 2
            half = max(0.165, length / 2)
            head = y + width + 0.385
            rect(cell, "poly", x, y - 0.15, x + length, y + width + 0.15)
            # a short gate widens to its head only clear of the diffusion
            rect(cell, "poly", centre - half, y + width + (0.15 if short else 0), centre + half, head + 0.165)
            low, high = contacts(cell, centre, head - 0.085, head + 0.085, "poly")
            connect(gate, centre, low, high)
            x += length
        rect(cell, "diff", start, y, x, y + width)
        x += GAP
    x -= GAP
    rect(cell, plus, left - 0.125, base - 0.125, x + 0.125, highest + 0.125)
    return x


def plates(left, bottom):
    """four plates in a square, each contacted at its corner in the centre; returns the upper arm's height"""
    right = left + 2 * PLATE + COLUMN_GAP
    top = bottom + 2 * PLATE + ROW_GAP
    centre_x, centre_y = left + PLATE + COLUMN_GAP / 2, bottom + PLATE + ROW_GAP / 2

    # bottom plates, joined across the column gap only above the centre
    rect(cell, "met3", left - 0.2, bottom - 0.2, left + PLATE + 0.2, top + 0.2)
    rect(cell, "met3", right - PLATE - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    rect(cell, "met3", left + PLATE, centre_y + 3.0, right - PLATE, top + 0.2)

    # met4 covers only a corner of each top plate: magic's extraction counts met4 over capm as wiring to the met3
    # below, about 50 fF for a fully covered plate, all of it on vramp
    arms = []
    for row_index in range(2):
        y = bottom + row_index * (PLATE + ROW_GAP)
        corner_y = y + PLATE if row_index == 0 else y
        sign_y = -1 if row_index == 0 else 1
        arm = corner_y + sign_y * 0.55
        for column in range(2):
            x = left + column * (PLATE + COLUMN_GAP)
            rect(cell, "capm", x, y, x + PLATE, y + PLATE)
            corner_x = x + PLATE if column == 0 else x
            sign_x = -1 if column == 0 else 1
            for i in range(2):
                for j in range(2):
                    square(cell, "via3", corner_x + sign_x * (0.35 + 0.4 * i), corner_y + sign_y * (0.35 + 0.4 * j), 0.1)
            rect(cell, "met4", corner_x + sign_x * 0.15, corner_y + sign_y * 0.15,
                 corner_x + sign_x * 0.95, corner_y + sign_y * 0.95)
        rect(cell, "met4", centre_x - COLUMN_GAP / 2 - 0.5, arm - 0.15, centre_x + COLUMN_GAP / 2 + 0.5, arm + 0.15)
        arms.append(arm)
    return max(arms)


def main(path):
    # nmos: rst and run inverters, then the reset switch with vramp at the right end
    # the inverters stand just under the track band to keep each gate column short beside its drain column,
    # since that coupling from input to output slows the run edges and shows as charge at the ramp's ends
    nmos = [(0.42, ["rstb", ("rst", 0.15), "vss", ("rstb", 0.15), "rstp"], INVERTER_TOP),
            (0.42, ["runb", ("run", 0.15), "vss", ("runb", 0.15), "runp"], INVERTER_TOP),
            (1.0, ["vss", ("rstp", 0.5), "vramp"])]
    # pmos: the steering pair with vramp at the left end, then the inverters
    pmos = [(4.0, ["vramp", ("runb", 0.5), "iin", ("runp", 0.5), "vss"]),
            (0.84, ["rstb", ("rst", 0.25), "vdd", ("rstb", 0.25), "rstp"], INVERTER_TOP),
            (0.84, ["runb", ("run", 0.25), "vdd", ("runb", 0.25), "runp"], INVERTER_TOP)]

    # sources fall to the band below, gates and drains rise to the band above
    # control tracks are grouped by the direction of their swing at the ramp's start, with a vss shield between
    # the groups, because a neighbour that swings the other way slows the edge and moves the start charge
    y = 0.0
    below = ["iin", "vdd", "vss"]
    above = ["runb", "rstp", "rst", "vss", "rstb", "runp", "run"]
    for index, name in enumerate(below):
        tracks[(name, snap(y - 0.6 - index * TRACK))] = None
    for index, name in enumerate(above):
        tracks[(name, snap(y + 5.1 + index * TRACK))] = None
    ring_bottom = y - 0.6 - (len(below) - 1) * TRACK - 0.5 - 0.34
    ring_top = y + 5.1 + (len(above) - 1) * TRACK + 0.5 + 0.34

    n_right = row(0.0, y, "n", nmos)
    n_ring = (-RING_MARGIN - 0.34, n_right + RING_MARGIN + 0.34)
    p_inner = n_ring[1] + RING_GAP + RING_MARGIN + 0.34
    p_right = row(p_inner, y, "p", pmos)
    p_ring = (p_inner - RING_MARGIN - 0.34, p_right + RING_MARGIN + 0.34)
    ring(cell, n_ring[0], ring_bottom, n_ring[1], ring_top, "p")
    ring(cell, p_ring[0], ring_bottom, p_ring[1], ring_top, "n")

    # rings tapped where their own net's track crosses them
    for (name, track), span in tracks.items():
        if name == "vss":
            for x in (n_ring[0] + 0.17, n_ring[1] - 0.17):
                square(cell, "via1", x, track, 0.075)
            if span is None:
                tracks[(name, track)] = [n_ring[0], p_ring[1]]
            else:
                span[0], span[1] = n_ring[0], max(span[1], n_ring[1])
        if name == "vdd":
            for x in (p_ring[0] + 0.17, p_ring[1] - 0.17):
                square(cell, "via1", x, track, 0.075)
            span[0], span[1] = min(span[0], p_ring[0]), p_ring[1]

    # plates above, their column gap over the ring gap
    centre = (n_ring[1] + p_ring[0]) / 2
    sheet = ring_top + 2.0
    arm = plates(centre - PLATE - COLUMN_GAP / 2, sheet + 0.2)

    # vramp: the switches' drains meet on met2 beside the rows and rise in the column gap
    level = y + 0.5
    for x in vramp:
        via1(x, level)
    rect(cell, "met2", vramp[0] - 0.16, level - 0.15, vramp[1] + 0.16, level + 0.15)
    via2(centre, level)
    via3(centre, level)
    rect(cell, "met4", centre - 0.15, level - 0.2, centre + 0.15, arm + 0.15)
    label(cell, "vramp", centre, ring_top + 1.0, "met4")

    # bottom plates to the nmos ring
    for x in (n_ring[0] + 0.6, n_ring[1] - 1.5):
        via1(x, ring_top - 0.17)
        rect(cell, "met2", x - 0.15, ring_top - 0.17, x + 0.15, sheet - 0.6)
        via2(x, sheet - 0.6)
        rect(cell, "met3", x - 0.25, sheet - 0.85, x + 0.25, sheet + 0.1)

    for (name, track), span in tracks.items():
        if span:
            rect(cell, "met2", span[0], track - 0.15, span[1], track + 0.15)
    for name in ("rst", "run", "iin", "vdd", "vss"):
        track = next(track for other, track in tracks if other == name)
        label(cell, name, sum(tracks[(name, track)]) / 2, track, "met2")

    shapes.write(cell, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ramp.gds")
