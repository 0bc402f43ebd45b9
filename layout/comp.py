#!/usr/bin/env python3
"""Draws the comparator (preamp, strongarm latch and sr latch) as one flat cell on sky130."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).parent))
import shapes  # noqa: E402

# load segments, xload_n1..4 and xload_p1..4
LOAD_W, LOAD_L = 0.35, 110
LOAD_PITCH = 1.5

# bias units
UNIT_W, UNIT_L = 0.42, 16
CASCODE_W, CASCODE_L = 0.5, 1

SD = 0.36           # contacted source or drain between long gates
SERIES = 0.45       # uncontacted diffusion between two gates in series
GAP = 0.6           # between diffusion islands
HEAD = 0.3          # diffusion to gate contact
TRACK = 0.6         # met2 track pitch
BUS = 1.0           # met3 bus pitch
RING_MARGIN = 1.2   # guard ring to anything inside

# differential nets in bus order from the far side, and the inputs, which are joined between their rows
PAIRS = [("set", "reset"), ("drain_n", "drain_p"), ("pre_n", "pre_p"), ("set_drain", "reset_drain"), ("set_b", "reset_b")]
INPUTS = ("inp", "inn")
SWAP = {name: partner for first, second in PAIRS + [INPUTS] for name, partner in ((first, second), (second, first))}

cell = gdstk.Cell("comp")
tracks = {}         # (net, y) -> [xmin, xmax]
rows = []           # (x0, x1, y0, y1) of every drawn row, to catch a column that crosses one


def rect(layer, x0, y0, x1, y1):
    shapes.rect(cell, layer, x0, y0, x1, y1)


def square(layer, x, y, half):
    shapes.square(cell, layer, x, y, half)


def nearest(net, y):
    found = [track for (name, track) in tracks if name == net]
    if not found:
        raise SystemExit(f"no track for {net} near y={y:.2f}")
    return min(found, key=lambda track: (abs(track - y), -track))


def connect(net, x, y0, y1, track=None):
    """met1 from a column's contacts to the nearest track of its net, or the one given, and a via"""
    track = nearest(net, (y0 + y1) / 2) if track is None else track
    low, high = min(y0, track - 0.16), max(y1, track + 0.16)
    for left, right, bottom, top in rows:
        if left <= x <= right and low < top and high > bottom and not bottom <= (y0 + y1) / 2 <= top:
            raise SystemExit(f"{net} at x={x:.2f} crosses a row on its way to y={track:.2f}")
    rect("met1", x - 0.13, low, x + 0.13, high)
    square("via1", x, track, 0.075)
    span = tracks[(net, track)] or [x, x]
    tracks[(net, track)] = [min(span[0], x - 0.3), max(span[1], x + 0.3)]


def spacing(items, index):
    """diffusion width of a source or drain, wide enough that its met1 column clears a short gate's"""
    lengths = [items[other][1] for other in (index - 1, index + 1)
               if 0 <= other < len(items) and isinstance(items[other], tuple)]
    if items[index] == "":
        return SERIES if lengths and min(lengths) < 0.5 else SD
    return max(SD, 0.8 - min(lengths, default=1))


def mos(x, y, kind, islands):
    """a row of diffusion islands with shared source and drain; returns its right edge"""
    plus = "nsdm" if kind[0] == "n" else "psdm"
    left = x
    tallest = max(width for width, _ in islands)
    for width, items in islands:
        start = x
        for index, item in enumerate(items):
            if isinstance(item, str):
                step = spacing(items, index)
                if item:
                    low, high = shapes.contacts(cell, x + step / 2, y, y + width, "diff")
                    connect(item, x + step / 2, low, high)
                x += step
                continue
            gate, length = item
            centre = x + length / 2
            # a gate shorter than the contact's poly gets its neck clear of the diffusion edge
            clear = 0.2 if length < 0.33 else 0
            up = nearest(gate, y + width / 2) > y + width / 2
            rect("poly", x, y - 0.15 - (0 if up else clear), x + length, y + width + 0.15 + (clear if up else 0))
            if up:
                head = y + width + HEAD + 0.085
                rect("poly", centre - 0.165, y + width + clear, centre + 0.165, head + 0.165)
            else:
                head = y - HEAD - 0.085
                rect("poly", centre - 0.165, head - 0.165, centre + 0.165, y - clear)
            low, high = shapes.contacts(cell, centre, head - 0.085, head + 0.085, "poly")
            connect(gate, centre, low, high)
            x += length
        rect("diff", start, y, x, y + width)
        x += GAP
    x -= GAP
    rect(plus, left - 0.125, y - 0.125, x + 0.125, y + tallest + 0.125)
    return x


def ring(x0, y0, x1, y1, kind, net):
    """tap ring, tied to the net's tracks where they cross it"""
    shapes.ring(cell, x0, y0, x1, y1, kind)
    for (name, y), span in tracks.items():
        if name == net and y0 < y < y1 and span and x0 < span[1] and span[0] < x1:
            square("via1", x0 + 0.17, y, 0.075)
            span[0] = min(span[0], x0)


def taps(x0, y, x1, kind):
    shapes.taps(cell, x0, y, x1, kind)


def group(x, y, plan, kind, net):
    """rows and track bands stacked upwards inside a guard ring; returns the ring's top and right"""
    # columns of the rows above and below a band both run into it, so every row has bands of its own
    inner = y + RING_MARGIN + 0.34
    placed, stripes = [], []
    top = inner
    for item in plan:
        if item[0] in ("tracks", "tracks flipped"):
            # a flipped band has its tap stripe at the top, so a twin row sees its bands as the first twin does
            low = item[0] == "tracks"
            if low:
                stripes.append(top + 0.2)
                top += 0.74
            for index, name in enumerate(item[1]):
                tracks[(name, shapes.snap(top + 0.3 + index * TRACK))] = None
            top += 0.3 + (len(item[1]) - 1) * TRACK + 0.3
            if not low:
                stripes.append(top + 0.2)
                top += 0.74
        else:
            tallest = max(width for width, _ in item[2])
            placed.append((top + HEAD + 0.35, item))
            top += 2 * (HEAD + 0.35) + tallest
    right = x
    for row_y, (_, _, islands) in placed:
        tallest = max(width for width, _ in islands)
        rows.append((x, float("inf"), row_y - 0.15, row_y + tallest + 0.15))
    for row_y, (_, row_kind, islands) in placed:
        right = max(right, mos(x + RING_MARGIN + 0.34, row_y, row_kind, islands))
    ring(x, y, right + RING_MARGIN + 0.34, top + RING_MARGIN + 0.34, kind, net)
    for stripe in stripes:
        taps(x, stripe, right + RING_MARGIN + 0.34, kind)
    # back-to-back stripes get one implant, since two would stand closer than the implant spacing
    for low, high in zip(stripes, stripes[1:]):
        if high - low < 1.0:
            rect("psdm" if kind == "p" else "nsdm", x, low - 0.125, right + RING_MARGIN + 0.34, high + 0.465)
    return top + RING_MARGIN + 0.34, right + RING_MARGIN + 0.34


def prune():
    for key in [key for key, span in tracks.items() if not span]:
        del tracks[key]


def bus_order():
    """shared nets first, then bias_n and each differential net between two vss columns"""
    counts = {}
    for name, _ in tracks:
        counts[name] = counts.get(name, 0) + 1
    paired = {name for pair in PAIRS for name in pair}
    order = sorted(name for name, count in counts.items()
                   if count > 1 and name not in paired | set(INPUTS) | {"vss", "bias_n"})
    # bias_n holds the tail's gates at high impedance, so no clock or enable runs beside it
    order += ["vss", "bias_n"]
    for first, second in PAIRS:
        order += ["vss", first, "vss", second]
    return order + ["vss"]


def buses(x, order, names):
    """a met3 bus column for every net with more than one track, tracks extended to it, ports labelled"""
    lows, highs, columns = {}, {}, {}
    for (name, y) in tracks:
        lows[name] = min(lows.get(name, y), y)
        highs[name] = max(highs.get(name, y), y)
    # the two columns of a pair span the same height, so both carry the same metal
    for pair in PAIRS:
        low, high = min(lows[name] for name in pair), max(highs[name] for name in pair)
        for name in pair:
            lows[name], highs[name] = low, high
    for index, name in enumerate(order):
        column = x + index * BUS
        columns.setdefault(name, column)
        for (other, y), span in tracks.items():
            if other == name:
                span[0], span[1] = min(span[0], column - 0.2), max(span[1], column + 0.2)
                square("via2", column, y, 0.1)
        rect("met3", column - 0.2, lows[name] - 0.3, column + 0.2, highs[name] + 0.3)

    # each net of a pair runs on past its column as far as its partner's, so the tracks match in length;
    # pre_n and pre_p take the latch's kick through 440 kohm, where 1 fF of difference gives about 1 mV of offset
    for first, second in PAIRS:
        for (name, y), span in tracks.items():
            if name == second:
                span[0] = min(span[0], columns[first] - 0.2)
            if name == first and span[0] < x:
                span[1] = max(span[1], columns[second] + 0.2)
    for (name, y), (x0, x1) in tracks.items():
        rect("met2", x0, y - 0.15, x1, y + 0.15)
    for name in names:
        if name in columns:
            shapes.label(cell, name, columns[name], (lows[name] + highs[name]) / 2, "met3")
        else:
            (x0, x1), y = next((span, y) for (other, y), span in tracks.items() if other == name)
            shapes.label(cell, name, (x0 + x1) / 2, y, "met2")


def bridge():
    """each input's two tracks joined between the input pair's gates, every input track run across both joins"""
    # the inputs reach only their gates, because vramp's load counts in the ramp's error budget
    # each join crosses one track of the other input, which keeps inp and inn equal
    keys = [key for key in tracks if key[0] in INPUTS]
    centre = sum(sum(tracks[key]) / 2 for key in keys) / len(keys)
    joins = {net: centre + (index - 0.5) * 0.5 for index, net in enumerate(INPUTS)}
    for net, x in joins.items():
        ys = sorted(y for name, y in keys if name == net)
        rect("met1", x - 0.13, ys[0] - 0.16, x + 0.13, ys[-1] + 0.16)
        for y in ys:
            square("via1", x, y, 0.075)
    for key in keys:
        span = tracks[key]
        span[0], span[1] = min(span[0], min(joins.values()) - 0.3), max(span[1], max(joins.values()) + 0.3)


def dummy(net, length, width):
    return (width, [net, (net, length), net])


def swap(item):
    if isinstance(item, str):
        return SWAP.get(item, item)
    if isinstance(item, (list, tuple)):
        return type(item)(swap(part) for part in item)
    return item


def mirrored(below, kind, islands, above):
    """a row and its twin with every differential net exchanged, flipped about the band between them"""
    # every net then sees the same neighbours and track lengths as its partner
    return [("tracks", below), ("row", kind, islands), ("tracks", above),
            ("tracks flipped", swap(above)[::-1]), ("row", kind, swap(islands)), ("tracks flipped", swap(below)[::-1])]


def preamp():
    """regeneration, latch pair, cascodes and input pair as mirrored twins, then the tail"""
    regenerate = [dummy("vss", 0.5, 1), (1, ["set_drain", ("reset_b", 0.5), "set_b"]),
                  (1, ["latch_tail", ("strobe", 0.15), "vss"]), (0.5, ["set", ("set_b", 0.15), "vss"]),
                  dummy("vss", 0.15, 0.5)]
    latch = [dummy("vss", 1, 2), (2, ["set_drain", ("pre_p", 1), "latch_tail", ("pre_n", 1), "reset_drain"]),
             dummy("vss", 1, 2)]
    cascode = [dummy("vss", 1, 1), (1, ["pre_n", ("vdd", 1), "drain_n"]), dummy("vss", 1, 1)]
    pair = [dummy("vss", 2, 2), (2, ["drain_n", ("inp", 2), "tail", ("inn", 2), "drain_p"]), dummy("vss", 2, 2)]
    tail = [dummy("vss", 2, 1), (1, ["vss"] + [net for _ in range(5) for net in (("bias_n", 2), "tail", ("bias_n", 2), "vss")]),
            dummy("vss", 2, 1)]
    tail_diode = tail[:2] + [(1, ["bias_n", ("bias_n", 2), "vss"]), dummy("vss", 2, 1)]
    # set_b and reset_b never run side by side, where their coupling would fight the regeneration
    return (mirrored(["vss", "strobe", "set"], "n", regenerate, ["set_b", "set_drain", "reset_b", "latch_tail"])
            + mirrored(["vss", "latch_tail", "pre_p"], "n", latch, ["set_drain", "reset_drain", "pre_n"])
            + mirrored(["vss", "drain_n"], "n", cascode, ["pre_n", "vdd"])
            + mirrored(["vss", "tail", "drain_n", "drain_p"], "n", pair, ["inp", "inn"])
            + [("tracks", ["vss", "bias_n"]), ("row", "n", tail), ("tracks", ["tail"]),
               ("tracks", ["tail"]), ("row", "n", tail_diode), ("tracks", ["bias_n", "vss"])])


def logic_n():
    """nmos of the control inverters, strobe, nor latch and output"""
    control = [dummy("vss", 0.15, 0.5), (0.5, ["enable_b", ("en", 0.15), "vss", ("clk", 0.15), "clock_b"]),
               (1, ["strobe", ("clock_b", 0.15), "vss", ("enable_b", 0.15), "strobe"]), dummy("vss", 0.15, 1)]
    latch = [dummy("vss", 0.15, 0.5), (0.5, ["q", ("reset", 0.15), "vss", ("q_b", 0.15), "q", ("enable_b", 0.15), "vss"]),
             (0.5, ["q_b", ("set", 0.15), "vss", ("q", 0.15), "q_b"]), (1, ["vss", ("q_b", 0.15), "out"]),
             dummy("vss", 0.15, 1)]
    return [("tracks", ["vss", "en", "clk", "enable_b"]), ("row", "n", control),
            ("tracks", ["clock_b", "strobe", "enable_b"]),
            ("tracks", ["vss", "q_b", "enable_b", "out"]), ("row", "n", latch),
            ("tracks", ["set", "reset", "q", "q_b"])]


def logic_p():
    """control inverters, strobe, nor latch and output, then the latch pmos and precharge as mirrored twins"""
    control = [dummy("vdd", 0.25, 1), (1, ["enable_b", ("en", 0.25), "vdd", ("clk", 0.25), "clock_b"]),
               (4, ["vdd", ("clock_b", 0.25), "", ("enable_b", 0.25), "strobe"]), dummy("vdd", 0.25, 1)]
    latch = [dummy("vdd", 0.25, 1), (1, ["vdd", ("reset", 0.25), "", ("q_b", 0.25), "", ("enable_b", 0.25), "q"]),
             (1, ["vdd", ("set", 0.25), "", ("q", 0.25), "q_b"]), (2, ["vdd", ("q_b", 0.25), "out"]),
             dummy("vdd", 0.25, 1)]
    regenerate = [dummy("vdd", 0.25, 0.5), (0.5, ["set_drain", ("strobe", 0.25), "vdd", ("strobe", 0.25), "set_b"]),
                  (1, ["set_b", ("reset_b", 0.5), "vdd"]), (1, ["set", ("set_b", 0.25), "vdd"]), dummy("vdd", 0.25, 1)]
    return ([("tracks", ["vdd", "en", "clk", "clock_b", "enable_b"]), ("row", "p", control),
             ("tracks", ["clock_b", "strobe", "vdd"]),
             ("tracks", ["vdd", "enable_b", "out"]), ("row", "p", latch),
             ("tracks", ["set", "reset", "q", "q_b", "vdd"])]
            + mirrored(["vdd", "strobe", "set_drain"], "p", regenerate, ["set_b", "set", "reset_b", "vdd"]))


def bias():
    """nine switched units and the trickle unit on pg, their cascodes on pc, the switch and the dump"""
    # the units match nothing, so short dummies stand at the row ends
    end = dummy("vdd", 2, UNIT_W)
    two = [end, (UNIT_W, ["bias_mid", ("pg", UNIT_L), "vdd", ("pg", UNIT_L), "bias_mid"]), end]
    trickle = [end, (UNIT_W, ["trickle_mid", ("pg", UNIT_L), "vdd", ("pg", UNIT_L), "bias_mid"]), end]
    cascode = [dummy("vdd", CASCODE_L, CASCODE_W),
               (CASCODE_W, ["bias_drain"] + [net for _ in range(4) for net in (("pc", CASCODE_L), "bias_mid",
                                                                               ("pc", CASCODE_L), "bias_drain")]
                + [("pc", CASCODE_L), "bias_mid"]),
               (CASCODE_W, ["trickle_mid", ("pc", CASCODE_L), "bias_n"]),
               (1, ["bias_n", ("enable_b", 0.5), "bias_drain", ("en", 0.5), "vss"]), dummy("vdd", CASCODE_L, CASCODE_W)]
    plan = [("tracks", ["vdd", "en", "enable_b", "vss", "bias_n", "bias_drain"]), ("row", "p", cascode),
            ("tracks", ["pc", "trickle_mid", "bias_mid"])]
    for row in (trickle, two, two, two, two):
        plan += [("tracks", ["trickle_mid", "bias_mid"]), ("row", "p", row), ("tracks", ["pg", "vdd"])]
    return plan


def loads(x, level):
    """load segments interdigitated n, p, n, p between shorted dummies, inside a p+ ring, their tracks below"""
    order = ["vss"] + ["n", "p"] * 4 + ["vss"]
    inner = x + 2.5
    body = level + 4 * TRACK + 2.0 + 2.08

    # pre_n and pre_p each between vss and vdd
    names = ["vss", "pre_p", "vdd", "pre_n", "vss"]
    for index, name in enumerate(names):
        tracks[(name, shapes.snap(level + index * TRACK))] = None
    band = {name: shapes.snap(level + names.index(name) * TRACK) for name in ("pre_p", "vdd", "pre_n")}
    pads = [shapes.resistor(cell, inner + index * LOAD_PITCH, body, LOAD_L, LOAD_W) for index in range(len(order))]
    top = body + LOAD_L + 2.28 + 1.0

    # dummies down to the vss tracks and straight up to the ring
    for index, track in ((0, shapes.snap(level + 4 * TRACK)), (len(order) - 1, shapes.snap(level))):
        upper, lower = pads[index]
        connect("vss", lower[0], lower[1] - 0.9, lower[1] + 0.9, track)
        rect("met1", upper[0] - 0.13, upper[1], upper[0] + 0.13, top - 0.1)

    # each chain mirrors the other about the centre, from vdd inwards and out to its own end
    chains = {"pre_n": [7, 5, 3, 1], "pre_p": [2, 4, 6, 8]}
    for net, chain in chains.items():
        start = pads[chain[0]][1]
        connect("vdd", start[0], start[1] - 0.9, start[1] + 0.9, band["vdd"])
        end = pads[chain[-1]][1]
        connect(net, end[0], end[1] - 0.9, end[1] + 0.9, band[net])
        # every riser runs down past pre_p, so pre_n and pre_p are each crossed by the same risers
        for riser in (start, end):
            rect("met1", riser[0] - 0.13, band["pre_p"] - 0.16, riser[0] + 0.13, riser[1])
        for step, (here, there) in enumerate(zip(chain, chain[1:])):
            side = 0 if step % 2 == 0 else 1
            # the two chains cross each other's jumpers, so each takes its own height on the pads
            near = (net == "pre_n") == (side == 1)
            offset = (-0.5 if near else 0.5) * (1 if side == 0 else -1)
            height = pads[here][side][1] + offset
            for index in (here, there):
                square("via1", pads[index][side][0], height, 0.075)
            ends = sorted((pads[here][side][0], pads[there][side][0]))
            rect("met2", ends[0] - 0.2, height - 0.15, ends[1] + 0.2, height + 0.15)
    outputs = [("pre_n", band["pre_n"]), ("pre_p", band["pre_p"])]
    left = min(tracks[key][0] for key in outputs)
    for key in outputs:
        tracks[key][0] = left
    rect("rpm", inner - LOAD_W / 2 - 0.29, body - 2.28, inner + (len(order) - 1) * LOAD_PITCH + LOAD_W / 2 + 0.29,
         body + LOAD_L + 2.28)
    ring(x, level - 1.5, inner + (len(order) - 1) * LOAD_PITCH + 2.5, top, "p", "vss")


def main(path):
    # groups in a column, the bus at their left and the loads beyond it
    x = 0.0
    y = 0.0
    for plan, kind, net in ((logic_n(), "p", "vss"), (logic_p(), "n", "vdd")):
        y, _ = group(x, y, plan, kind, net)
        y += 3.0
    level = y
    y, _ = group(x, y + 4 * TRACK + 1.0, preamp(), "p", "vss")
    group(x, y + 3.0, bias(), "n", "vdd")
    prune()
    bridge()
    order = bus_order()
    bus = -2.0 - (len(order) - 1) * BUS

    # the loads' tracks run in the gap below the preamp, clear of every group's tracks
    width = 2 * 2.5 + 9 * LOAD_PITCH
    loads(bus - 2.0 - width, level)
    prune()
    if bus_order() != order:
        raise SystemExit("the loads changed the bus order")
    buses(bus, order, ["vdd", "vss", "pg", "pc", "inp", "inn", "clk", "en", "out"])

    shapes.write(cell, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/comp.gds")
