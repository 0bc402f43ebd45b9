#!/usr/bin/env python3
"""Draws vgen (reference diode, output filter and its 10 pF mim) as one flat cell on sky130."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
import shapes  # noqa: E402
from shapes import contacts, label, mim, rect, ring, resistor, square, via1, via2, via3  # noqa: E402

PLATE = 24.85
PLATE_GAP = 1.2
COLUMNS, ROWS = 4, 2

DIODE_W, DIODE_L = 0.7, 4
RES_W, RES_L = 0.35, 6
RES_PITCH = RES_W + 1.0

cell = gdstk.Cell("vgen")


def stack(x, y):
    via1(cell, x, y)
    via2(cell, x, y)
    via3(cell, x, y)


def plates():
    """eight plates on one met3 bottom sheet, top plates joined on met4 across the gaps"""
    pitch = PLATE + PLATE_GAP
    width, height = COLUMNS * pitch - PLATE_GAP, ROWS * pitch - PLATE_GAP
    rect(cell, "met3", -0.5, -0.5, width + 0.5, height + 0.5)
    for row in range(ROWS):
        for column in range(COLUMNS):
            mim(cell, column * pitch, row * pitch, PLATE)
    for row in range(ROWS):
        for column in range(COLUMNS - 1):
            x = column * pitch + PLATE - 0.4
            y = row * pitch + PLATE / 2
            rect(cell, "met4", x, y - 1.0, x + PLATE_GAP + 0.8, y + 1.0)
    for column in range(COLUMNS):
        x = column * pitch + PLATE / 2
        rect(cell, "met4", x - 1.0, PLATE - 0.4, x + 1.0, PLATE + PLATE_GAP + 0.4)
    return width, height


def diode(x, y):
    """xd as one lvt finger, gate and drain strapped on met1; returns the strap's height and the source column"""
    right = x + 0.36 + DIODE_L + 0.36
    rect(cell, "diff", x, y, right, y + DIODE_W)
    rect(cell, "nsdm", x - 0.125, y - 0.125, right + 0.125, y + DIODE_W + 0.125)
    head = y + DIODE_W + 0.385
    rect(cell, "poly", x + 0.36, y - 0.15, x + 0.36 + DIODE_L, head + 0.165)
    rect(cell, "lvtn", x - 0.18, y - 0.18, right + 0.18, head + 0.345)
    centre = x + 0.36 + DIODE_L / 2
    for offset in (-1.2, 0, 1.2):
        contacts(cell, centre + offset, head - 0.085, head + 0.085, "poly")
    low, _ = contacts(cell, x + 0.18, y, y + DIODE_W, "diff")
    rect(cell, "met1", x + 0.05, low, x + 0.31, head + 0.145)
    rect(cell, "met1", x + 0.05, head - 0.145, centre + 1.33, head + 0.145)
    source_low, _ = contacts(cell, right - 0.18, y, y + DIODE_W, "diff")
    return head, right - 0.18, source_low


def main(path):
    width, height = plates()

    # resistor with a shorted dummy on each side, right of the plates
    left_ring = width + 2.6
    centre = left_ring + 0.34 + 1.4 + 0.29 + RES_W / 2 + RES_PITCH
    right_ring = centre + RES_PITCH + RES_W / 2 + 0.29 + 1.4 + 0.34
    ring_bottom = 0.0
    body = ring_bottom + 0.34 + 1.4 + 2.28
    ring_top = body + RES_L + 2.28 + 1.4 + 0.34
    segments = [resistor(cell, centre + index * RES_PITCH, body, RES_L, RES_W) for index in (-1, 0, 1)]
    rect(cell, "rpm", centre - RES_PITCH - RES_W / 2 - 0.29, body - 2.28,
         centre + RES_PITCH + RES_W / 2 + 0.29, body + RES_L + 2.28)
    ring(cell, left_ring, ring_bottom, right_ring, ring_top, "p")
    for (top, bottom), edge in ((segments[0], left_ring), (segments[2], right_ring)):
        for pad in (top, bottom):
            rect(cell, "met1", edge, pad[1] - 0.2, pad[0], pad[1] + 0.2)
    top, bottom = segments[1]

    # vref over to the nearest top plate on met4
    level = ring_top + 1.0
    stack_x = width + 2.0
    via1(cell, *top)
    rect(cell, "met2", top[0] - 0.15, top[1], top[0] + 0.15, level + 0.15)
    rect(cell, "met2", stack_x, level - 0.15, top[0] + 0.15, level + 0.15)
    stack(stack_x, level)
    rect(cell, "met4", width - 1.0, level - 0.4, stack_x + 0.2, level + 0.4)
    label(cell, "vref", stack_x, level, "met4")

    # diode beyond the resistor, well clear of the plates
    diode_ring = right_ring + 1.0
    diode_x = diode_ring + 0.34 + 1.6
    diode_y = bottom[1] - DIODE_W - 0.385
    head, source_x, source_low = diode(diode_x, diode_y)
    diode_right = diode_x + DIODE_L + 0.72 + 1.6 + 0.34
    diode_bottom = diode_y - 1.6 - 0.34
    diode_top = head + 0.345 + 1.6 + 0.34
    ring(cell, diode_ring, diode_bottom, diode_right, diode_top, "p")
    rect(cell, "met1", source_x - 0.13, diode_bottom, source_x + 0.13, source_low + 0.1)
    rect(cell, "met1", right_ring - 0.34, ring_bottom + 0.2, diode_ring + 0.34, ring_bottom + 0.7)

    # iin from the resistor's lower end to the diode
    via1(cell, *bottom)
    via1(cell, diode_x + 1.0, head)
    rect(cell, "met2", bottom[0] - 0.15, head - 0.15, diode_x + 1.0, head + 0.15)
    label(cell, "iin", diode_x + 1.0, head, "met2")

    # bottom plates to the resistor's ring
    for y in (ring_bottom + 1.0, ring_top - 1.0):
        via1(cell, left_ring + 0.17, y)
        rect(cell, "met2", width + 0.25, y - 0.15, left_ring + 0.17, y + 0.15)
        square(cell, "via2", width + 0.3, y, 0.1)
        rect(cell, "met2", width + 0.1, y - 0.2, width + 0.5, y + 0.2)
    label(cell, "vss", width / 2, -0.3, "met3")

    # vdd is a port only
    rect(cell, "met2", diode_ring, diode_top + 1.0, diode_right, diode_top + 1.3)
    label(cell, "vdd", diode_ring + 1.0, diode_top + 1.15, "met2")

    shapes.write(cell, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/vgen.gds")
