#!/usr/bin/env python3
"""Draws the core (startup and currgen) as one flat cell on sky130."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import shapes  # noqa: E402
from shapes import TEXT, snap  # noqa: E402

# unit of the trim dac (xpgu, xiuu) and its cascode (xpgc, xiuc)
UNIT_W, UNIT_L = 0.42, 16
CASCODE_W, CASCODE_L = 0.5, 1
UNITS_PG, UNITS_IU = 250, 200
UNITS_PER_ROW = 4

# resistor segments, xra and xrb in series, w=1
RES_W = 1
RA_SEGMENTS, RA_L = 5, 155
RB_SEGMENTS, RB_L = 23, 706

SD = 0.36           # contacted source or drain between gates
GAP = 0.6           # between diffusion islands
HEAD = 0.3          # diffusion to gate contact
TRACK = 0.6         # met2 track pitch
BUS = 1.0           # met3 bus pitch
RING_MARGIN = 1.2   # guard ring to anything inside

cell = gdstk.Cell("core")
tracks = {}         # (net, y) -> [xmin, xmax]


def rect(layer, x0, y0, x1, y1):
    shapes.rect(cell, layer, x0, y0, x1, y1)


def square(layer, x, y, half):
    shapes.square(cell, layer, x, y, half)


def contacts(x, y0, y1, base):
    return shapes.contacts(cell, x, y0, y1, base)


def nearest(net, y):
    found = [track for (name, track) in tracks if name == net]
    if not found:
        raise SystemExit(f"no track for {net} near y={y:.2f}")
    return min(found, key=lambda track: (abs(track - y), -track))


def connect(net, x, y0, y1):
    """met1 from a column's contacts to the nearest track of its net, and a via"""
    track = nearest(net, (y0 + y1) / 2)
    rect("met1", x - 0.13, min(y0, track - 0.16), x + 0.13, max(y1, track + 0.16))
    square("via1", x, track, 0.075)
    span = tracks[(net, track)] or [x, x]
    tracks[(net, track)] = [min(span[0], x - 0.3), max(span[1], x + 0.3)]


def mos(x, y, kind, islands):
    """a row of diffusion islands with shared source and drain; returns its right edge"""
    plus = "nsdm" if kind[0] == "n" else "psdm"
    left = x
    for width, items in islands:
        start = x
        for item in items:
            if item == "":
                x += SD
                continue
            if isinstance(item, str):
                low, high = contacts(x + SD / 2, y, y + width, "diff")
                connect(item, x + SD / 2, low, high)
                x += SD
                continue
            gate, length = item
            centre = x + length / 2
            # only a neck as wide as the contact leaves the gate, which keeps the long gates' poly off the well
            rect("poly", x, y - 0.15, x + length, y + width + 0.15)
            if nearest(gate, y + width / 2) > y + width / 2:
                head = y + width + HEAD + 0.085
                rect("poly", centre - 0.165, y + width, centre + 0.165, head + 0.165)
            else:
                head = y - HEAD - 0.085
                rect("poly", centre - 0.165, head - 0.165, centre + 0.165, y)
            low, high = contacts(centre, head - 0.085, head + 0.085, "poly")
            connect(gate, centre, low, high)
            x += length
        rect("diff", start, y, x, y + width)
        x += GAP
    x -= GAP
    tallest = max(width for width, _ in islands)
    rect(plus, left - 0.125, y - 0.125, x + 0.125, y + tallest + 0.125)
    if "lvt" in kind:
        rect("lvtn", left - 0.18, y - 0.18, x + 0.18, y + tallest + 0.18)
    return x


def resistor(x, y, length):
    return shapes.resistor(cell, x, y, length, RES_W)


def ring(x0, y0, x1, y1, kind, net):
    """tap ring tied to the net's tracks where they cross it"""
    shapes.ring(cell, x0, y0, x1, y1, kind)
    for (name, y), span in tracks.items():
        if name == net and y0 < y < y1 and span:
            square("via1", x0 + 0.17, y, 0.075)
            span[0] = min(span[0], x0)


def taps(x0, y, x1, kind):
    shapes.taps(cell, x0, y, x1, kind)


def group(x, y, plan, kind, net):
    """rows and track bands stacked upwards inside a guard ring; returns the ring's top"""
    # columns of the rows above and below a band both run into it, so only rows drawn alike may share one
    inner = y + RING_MARGIN + 0.34
    placed, stripes = [], []
    top = inner
    for item in plan:
        if item[0] == "tracks":
            stripes.append(top + 0.2)
            top += 0.74
            for index, name in enumerate(item[1]):
                tracks[(name, snap(top + 0.3 + index * TRACK))] = None
            top += 0.3 + (len(item[1]) - 1) * TRACK + 0.3
        else:
            tallest = max(width for width, _ in item[2])
            placed.append((top + HEAD + 0.35, item))
            top += 2 * (HEAD + 0.35) + tallest
    right = x
    for row_y, (_, row_kind, islands) in placed:
        right = max(right, mos(x + RING_MARGIN + 0.34, row_y, row_kind, islands))
    ring(x, y, right + RING_MARGIN + 0.34, top + RING_MARGIN + 0.34, kind, net)
    for stripe in stripes:
        taps(x, stripe, right + RING_MARGIN + 0.34, kind)
    return top + RING_MARGIN + 0.34, right + RING_MARGIN + 0.34


def buses(x, names, joined=(), last=()):
    """a met3 bus for every net with more than one track, tracks extended to it, ports labelled"""
    for key in [key for key, span in tracks.items() if not span]:
        del tracks[key]
    order = sorted({name for name, _ in tracks if sum(1 for other, _ in tracks if other == name) > 1} | set(joined),
                   key=lambda name: (name in last, last.index(name) if name in last else 0, name))
    lows, highs, columns = {}, {}, {}
    for index, name in enumerate(order):
        column = x + index * BUS
        for (other, y), span in tracks.items():
            if other == name:
                span[0] = min(span[0], column - 0.2)
                square("via2", column, y, 0.1)
                lows[name] = min(lows.get(name, y), y)
                highs[name] = max(highs.get(name, y), y)
        columns[name] = [column, lows[name] - 0.3, highs[name] + 0.3]
    for (name, y), (x0, x1) in tracks.items():
        rect("met2", x0, y - 0.15, x1, y + 0.15)
    for name in names:
        if name in order:
            column = x + order.index(name) * BUS
            cell.add(gdstk.Label(name, (column, (lows[name] + highs[name]) / 2), layer=TEXT["met3"], texttype=5))
        else:
            (x0, x1), y = next((span, y) for (other, y), span in tracks.items() if other == name)
            cell.add(gdstk.Label(name, ((x0 + x1) / 2, y), layer=TEXT["met2"], texttype=5))
    return columns


def strap(left, right, y):
    """met4 from a bus column of one bank to the same net's column in the other"""
    for column in (left, right):
        column[1], column[2] = min(column[1], y - 0.4), max(column[2], y + 0.4)
        square("via3", column[0], y, 0.1)
    rect("met4", left[0] - 0.3, y - 0.3, right[0] + 0.3, y + 0.3)


def draw_columns(columns):
    for column, low, high in columns.values():
        rect("met3", column - 0.2, low, column + 0.2, high)


def dummy(net, length, width):
    return (width, [net, (net, length), net])


def units():
    """pg and iu units with their cascodes, periods of two interleaved along each row, each on its own diffusion"""
    # rows on either side of a pgn and iun band must be drawn alike, so rows go in identical pairs
    periods = UNITS_PG // 2 + UNITS_IU // 2
    per_row = UNITS_PER_ROW
    count = -(-periods // per_row)
    sizes = [per_row] * (count - 1) + [periods - per_row * (count - 1)]
    patterns, weight, placed = [], 0, 0
    for index in range(0, count, 2):
        copies = 2 if index + 1 < count else 1
        pattern = []
        for _ in range(sizes[index]):
            weight += copies
            if placed + copies <= round(weight * (UNITS_PG // 2) / periods):
                pattern.append(("pgn", "pg"))
                placed += copies
            else:
                pattern.append(("iun", "iu"))
        patterns += [pattern] * copies
    if placed != UNITS_PG // 2:
        raise SystemExit(f"{placed} pg periods placed instead of {UNITS_PG // 2}")
    rows = []
    for pattern in patterns:
        islands = [dummy("vdd", UNIT_L, UNIT_W)]
        for middle, out in pattern:
            islands += [(UNIT_W, [middle, ("pg", UNIT_L), "vdd", ("pg", UNIT_L), middle]),
                        (CASCODE_W, [middle, ("pc", CASCODE_L), out, ("pc", CASCODE_L), middle])]
        rows.append(("row", "p", islands + [dummy("vdd", UNIT_L, UNIT_W)]))
    plan = [("row", "p", [(0.5, ["vdd", ("vdd", 8), "vdd", ("pc", 8), "pc", ("pc", 8), "vdd", ("pc", 8), "pc",
                                 ("pc", 8), "vdd", ("vdd", 8), "vdd"])]), ("tracks", ["pc", "vdd"])]
    bands = [["pc", "vdd", "iu"], ["pg", "pgn", "iun"]]
    for index, row in enumerate(rows):
        plan += [("tracks", bands[index % 2]), row]
    plan.append(("tracks", bands[len(rows) % 2]))
    return plan


def mirrors():
    """pmos mirrors of both loops with their cascodes, and the cascode bias"""
    a = [(8, ["vdd", ("vdd", 16), "vdd"]),
         (8, ["pa", ("vcp", 1), "pad", ("pa", 16), "vdd", ("pa", 16), "pan", ("vcp", 1), "na"]),
         (8, ["out", ("vcp", 1), "pon", ("pa", 16), "vdd", ("vdd", 16), "vdd"])]
    b = [(2, ["vdd", ("vdd", 16), "vdd"]),
         (2, ["pb", ("vcp", 1), "pbd", ("pb", 16), "vdd", ("pb", 16), "pbn", ("vcp", 1), "nbd"]),
         (2, ["vcn", ("pa", 16), "vdd", ("vdd", 16), "vdd"])]
    c = [dummy("vdd", 16, 0.84), (0.84, ["vdd", ("vcp", 16), "vcp"]), dummy("vdd", 16, 0.84)]
    return [("tracks", ["vdd", "pa", "pad", "pan", "pon"]), ("row", "plvt", a),
            ("tracks", ["pa", "vcp", "na", "out", "vdd"]),
            ("tracks", ["vdd", "pb", "pa", "pbd", "pbn"]), ("row", "plvt", b),
            ("tracks", ["vcp", "nbd", "vcn", "vdd"]),
            ("tracks", ["vdd", "vcp"]), ("row", "plvt", c)]


def loop_a():
    """xma1 and xma3 between the halves of xma2, dummies at both ends"""
    half = ["sa"] + [net for _ in range(4) for net in (("na", 4), "ka", ("na", 4), "sa")]
    one = [dummy("vss", 4, 5), (5, half), (5, ["na", ("na", 4), "vss", ("na", 4), "na"]), (5, half), dummy("vss", 4, 5)]
    two = [dummy("vss", 4, 5), (5, ["vss", ("na", 4), "vcp"]), (5, half),
           (5, ["na", ("na", 4), "vss", ("na", 4), "na"]), (5, half), dummy("vss", 4, 5)]
    return [("tracks", ["vss", "sa", "ka"]), ("row", "n", one), ("tracks", ["na", "vss", "sa", "ka"]),
            ("tracks", ["vss", "vcp", "sa", "ka"]), ("row", "n", two), ("tracks", ["na", "sa", "ka", "vss"])]


def loop_b():
    """xmb1 and xmb5 units in common centroid, between two rows of xmb2 on each side"""
    fingers = ["sb"] + [net for _ in range(16) for net in (("nbd", 4), "kb", ("nbd", 4), "sb")]
    side = ("row", "n", [dummy("vss", 4, 2.5), (2.5, fingers), dummy("vss", 4, 2.5)])
    b1, b5 = (5, ["vss", ("nbd", 16), "nbd"]), (5, ["out", ("nbd", 16), "vss"])
    centre = ("row", "nlvt", [dummy("vss", 16, 5), b5, b1, b5, b1, b5, dummy("vss", 16, 5)])
    band = ["vss", "nbd", "sb", "kb"]
    return [("tracks", band), side, ("tracks", band), side, ("tracks", band),
            ("tracks", ["out", "nbd", "vss"]), centre, ("tracks", ["vss", "nbd", "out"]),
            ("tracks", band), side, ("tracks", band), side, ("tracks", band)]


def output():
    """out mirror, pg cascodes, pc sinks, the cascode bias diode and the loop cascodes"""
    mirror = [dummy("vss", 16, 2), (2, ["vss", ("out", 16), "pgk", ("out", 16), "vss", ("out", 16), "out",
                                        ("out", 16), "vss", ("out", 16), "pgk", ("out", 16), "vss", ("out", 16), "pgk"]),
              dummy("vss", 16, 2)]
    cascode = [(2, ["pgk", ("vcn", 1), "pg", ("vcn", 1), "pgk", ("vcn", 1), "pg", ("vcn", 1), "pgk", ("vcn", 1), "pg"]),
               (5, ["ka", ("vcn", 1), "pa"]), (2.5, ["kb", ("vcn", 1), "pb"])]
    sinks = [dummy("vss", 16, 0.42), (0.42, ["vss", ("out", 16), "pc", ("out", 16), "vss", ("out", 16), "pc",
                                             ("out", 16), "vss", ("vcn", 8), "vcn"]), dummy("vss", 16, 0.42)]
    return [("tracks", ["vss", "out", "pgk"]), ("row", "n", mirror), ("tracks", ["out", "pgk", "vss"]),
            ("tracks", ["pgk", "vcn", "ka", "kb"]), ("row", "nlvt", cascode), ("tracks", ["pg", "pa", "pb", "vcn"]),
            ("tracks", ["vss", "pc", "vcn", "out"]), ("row", "n", sinks), ("tracks", ["vss", "out"])]


def resistors(x, y):
    """xrb in two halves around xra, one dummy at each end, inside a p+ ring"""
    order = ["vss"] + ["b"] * (RB_SEGMENTS // 2) + ["a"] * RA_SEGMENTS + ["b"] * (RB_SEGMENTS - RB_SEGMENTS // 2) + ["vss"]
    # magic extracts the length of the 66/13 marker, which is the body drawn here
    body = {"a": snap(RA_L / RA_SEGMENTS), "b": snap(RB_L / RB_SEGMENTS), "vss": snap(RA_L / RA_SEGMENTS)}
    inner_x, pitch = x + 2.5, RES_W + 1.0
    low = y + 2.5 + 3 * TRACK + 0.3
    tallest = max(body.values())
    for index, name in enumerate(["vss", "sa", "sb"]):
        tracks[(name, snap(y + 2.5 + index * TRACK))] = None
        tracks[(name, snap(low + tallest + 2.08 * 2 + 2.0 + index * TRACK))] = None
    segments = {}
    for index, name in enumerate(order):
        pads = resistor(inner_x + index * pitch, low + 2.08 + 1.0, body[name])
        segments.setdefault(name, []).append((index, pads))
    for index, (top, bottom) in segments["vss"]:
        for pad in (top, bottom):
            connect("vss", pad[0], pad[1] - 0.9, pad[1] + 0.9)
    ends = {"a": ("sa", "vss"), "b": ("sb", "vss")}
    for name, chain in (("a", segments["a"]), ("b", segments["b"])):
        side = 1
        first = chain[0][1][side]
        connect(ends[name][0], first[0], first[1] - 0.9, first[1] + 0.9)
        for (index, pads), (following, next_pads) in zip(chain, chain[1:]):
            side = 1 - side
            here, there = pads[side], next_pads[side]
            if following == index + 1:
                rect("met1", here[0], here[1] - 0.4, there[0], there[1] + 0.4)
            else:
                for pad in (here, there):
                    square("via1", pad[0], pad[1], 0.075)
                rect("met2", here[0] - 0.2, here[1] - 0.2, there[0] + 0.2, there[1] + 0.2)
        last = chain[-1][1][1 - side]
        connect(ends[name][1], last[0], last[1] - 0.9, last[1] + 0.9)
    rect("rpm", inner_x - RES_W / 2 - 0.29, low + 0.8, inner_x + (len(order) - 1) * pitch + RES_W / 2 + 0.29,
         low + 5.36 + tallest)
    right = inner_x + (len(order) - 1) * pitch + 2.5
    top = low + tallest + 2.08 * 2 + 2.0 + 2 * TRACK + 1.5
    ring(x, y, right, top, "p", "vss")
    return top, right


def capacitor(x, y, side, top_net, bottom_net):
    """mim cap, met3 bottom plate taken down to a track below, met4 top plate up to a track above"""
    left = x + 2.5
    rect("capm", left, y + 1.5, left + side, y + 1.5 + side)
    rect("met3", left - 0.2, y, left + side + 0.2, y + 1.7 + side)
    rect("met4", left + 0.2, y + 1.7, left + side - 0.2, y + 4.0 + side)
    rect("met3", left + 0.3, y + 3.1 + side, left + side - 0.3, y + 3.9 + side)
    count = int((side - 0.8) / 0.4) + 1
    for row in range(count):
        for column in range(count):
            square("via3", left + 0.5 + column * 0.4, y + 2.0 + row * 0.4, 0.1)
    tracks[(bottom_net, snap(y + 0.6))] = [left - 0.2, left + side + 0.2]
    tracks[(top_net, snap(y + 3.5 + side))] = [left + 0.3, left + side - 0.3]
    for index in range(int(side / 2) + 1):
        square("via2", left + 0.5 + index * 1.0, y + 0.6, 0.1)
    for index in range(int(side / 4)):
        square("via3", left + 1.0 + index * 0.6, y + 3.5 + side, 0.1)
        square("via2", left + side - 1.0 - index * 0.6, y + 3.5 + side, 0.1)
    return y + 4.5 + side


def startup():
    """threshold pilot and sink, st inverter and injection switches"""
    row = [(1, ["thd", ("thd", 4), "vss"]), (0.42, ["on", ("thd", 16), "vss", ("thd", 16), "onh", ("st", 1), "on"]),
           (0.42, ["st", ("on", 2), "vss"]), (0.42, ["na", ("st", 1), "vsu", ("st", 1), "nbd"]),
           (0.42, ["vcn", ("st", 1), "vsu"]), (1, ["vsu", ("st", 0.5), "out"])]
    return [("tracks", ["vss", "thd", "onh", "na", "nbd", "vcn"]), ("row", "n", row), ("tracks", ["on", "st", "vsu", "out"])]


def sense():
    """loop sense pair and the threshold pilot chain"""
    pair = [(4, ["vdd", ("pa", 16), "", ("pb", 16), "on"])]
    pilot = [(0.42, ["vdd"] + [item for _ in range(5) for item in (("vss", 20), "")][:-1] + ["thd"])]
    return [("tracks", ["vdd", "pa"]), ("row", "plvt", pair), ("tracks", ["pb", "on"]),
            ("tracks", ["vdd", "vss"]), ("row", "p", pilot), ("tracks", ["thd"])]


def main(path):
    global tracks

    # smaller groups in a column, their bus at the left
    x0 = 40.0
    y = 0.0
    right = x0
    for plan, kind, net in ((loop_a(), "p", "vss"), (loop_b(), "p", "vss"), (output(), "p", "vss")):
        y, edge = group(x0, y, plan, kind, net)
        right = max(right, edge)
        y += 3.0
    y, edge = resistors(x0, y)
    right = max(right, edge)
    y += 3.0
    y, _ = group(x0, y, startup(), "p", "vss")
    cap_low = y
    y = capacitor(x0, y + 1.0, 7, "on", "vss")
    cap_high = y
    y, _ = group(x0, y + 3.0, [("tracks", ["vsu"]), ("row", "p", [(0.42, ["vsu", ("on", 2), "st"])]), ("tracks", ["on", "st"])],
                 "n", "vsu")
    y += 3.0
    y, edge = group(x0, y, sense() + mirrors(), "n", "vdd")
    right = max(right, edge)
    shared = ["pc", "pg", "vdd"]
    small = buses(2.0, ["vdd", "vsu", "vss", "pg", "pc", "pa", "na", "pb", "nbd", "sb"], joined=shared)

    # unit array to the right, its own bus between the two, pg nearest the array
    tracks = {}
    bank = right + 2.0
    group(bank + 7 * BUS, 0.0, units(), "n", "vdd")
    array = buses(bank, ["iu"], joined=shared, last=["pg"])

    for name in shared:
        low = max(small[name][1], array[name][1])
        high = min(small[name][2], array[name][2])
        y = (low + high) / 2 if high > low + 1.0 else small[name][2] + 0.5
        if cap_low - 1.0 < y < cap_high + 1.0:
            raise SystemExit(f"the {name} strap crosses the mim cap")
        strap(small[name], array[name], y)
    draw_columns(small)
    draw_columns(array)
    shapes.write(cell, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
