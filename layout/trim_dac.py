#!/usr/bin/env python3
"""Draws the trim DAC as one flat cell on sky130."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import shapes  # noqa: E402
from shapes import LAYERS, TEXT, contacts, rect, resistor, snap, square  # noqa: E402

UNIT_W, UNIT_L = 0.42, 16
CASCODE_W, CASCODE_L = 0.5, 1
SLOTS_PER_ROW = 8
FIXED_OUT = 115
FILTER_W, FILTER_L, FILTERS = 0.35, 110, 4

SD = 0.36           # contacted source or drain between long gates
SD_SWITCH = 0.5     # between short gates, which keeps their poly heads apart
GAP = 0.6           # between diffusion islands
HEAD = 0.3          # diffusion to gate contact
TRACK = 0.6         # met2 track pitch
BUS = 1.0           # met3 column pitch
RING_MARGIN = 1.2   # guard ring to anything inside
FIXED_SPACE = 10.0  # the fixed cell's output switch to its enable inverters, whose edges would reach iout
SIDE_SPACE = 4.0    # a cell's output side to its ramp side
CELL_SPACE = 8.0    # a cell's ramp side to the next cell's output switches, out of reach of the ramp side's gate edges

cell = gdstk.Cell("trim_dac")
tracks = {}         # (net, y) -> [xmin, xmax] or None while unused


def box(layer, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1)


# slot assignment

def bit_nets(bit):
    """unit drain and cascode drain of one bit in each half, as the schematic names them"""
    if bit == "f":
        return {"out": ("fixed_out_source", "fixed_out_cascode"), "ramp": ("fixed_ramp_source", "fixed_ramp_cascode")}
    return {"out": (f"out_source{bit}", f"out_cascode{bit}"), "ramp": (f"ramp_source{bit}", f"ramp_cascode{bit}")}


def assignment():
    """the bit of every slot, row by row from the bottom: 'f' fixed, 0 to 7 a bit, 'd' dummy, 'h1' and 'h2' the
    extra fixed ramp unit with the half unit; every row pair sits symmetrically about the centre row"""
    columns = SLOTS_PER_ROW
    # whole rows of one bit, taken in pairs about the centre row, each bit's pairs spread from centre to edge
    pairs = {"f": FIXED_OUT // columns // 2, 7: 128 // columns // 2, 6: 64 // columns // 2,
             5: 32 // columns // 2, 4: 16 // columns // 2}
    total = sum(pairs.values())
    placed = {bit: 0 for bit in pairs}
    order = []
    for index in range(total):
        bit = max(pairs, key=lambda b: ((index + 1) * pairs[b] / total - placed[b], pairs[b]))
        placed[bit] += 1
        order.append(bit)
    # mixed rows at distance 2 from the centre, symmetric slot for slot: (row, c) pairs with (other row, 7 - c)
    extra_fixed = FIXED_OUT - pairs["f"] * 2 * columns
    low = ["d", "f", 2, 1, 0, 2, "h2", "h1"]
    high = ["d", "d", 2, "f", 1, 2, "f", "d"]
    if extra_fixed != 3 or columns != 8:
        raise SystemExit("the mixed rows are written for 8 slots a row and 3 extra fixed slots")
    centre = [3] * columns
    rows = [centre]
    # distance 1, then the mixed rows at distance 2, then the rest
    distances = [[order[0]] * columns, None] + [[bit] * columns for bit in order[1:]]
    below, above = [], []
    for distance, row in enumerate(distances, start=1):
        if row is None:
            below.append(low)
            above.append(high)
        else:
            below.append(row)
            above.append(row)
    rows = list(reversed(below)) + rows + above
    counts = {}
    for row in rows:
        for bit in row:
            counts[bit] = counts.get(bit, 0) + 1
    expected = {"f": FIXED_OUT, 0: 1, 1: 2, 2: 4, 3: 8, 4: 16, 5: 32, 6: 64, 7: 128}
    for bit, count in expected.items():
        if counts.get(bit) != count:
            raise SystemExit(f"bit {bit}: {counts.get(bit)} slots instead of {count}")
    return rows


# drawing engine

def connect(net, x, y0, y1, track):
    """met1 from a column's contacts to a track of its net, and a via"""
    box("met1", x - 0.13, min(y0, track - 0.16), x + 0.13, max(y1, track + 0.16))
    square(cell, "via1", x, track, 0.075)
    span = tracks[(net, track)] or [x, x]
    tracks[(net, track)] = [min(span[0], x - 0.3), max(span[1], x + 0.3)]


def target(net, below, above, gate, mode):
    """the track that a contact column goes to: in the array the one band that holds the net; in the switch rows
    gates go one way and diffusions the other"""
    if mode == "array":
        up, down = above.get(net), below.get(net)
        if up and down:
            raise SystemExit(f"{net} is in both bands of a row")
        if not up and not down:
            raise SystemExit(f"{net} is in neither band of a row")
    else:
        gates_up = mode == "gates up"
        up, down = (above.get(net), None) if gate == gates_up else (None, below.get(net))
        if not up and not down:
            raise SystemExit(f"{net} has no track {'above' if up is not None or gate == gates_up else 'below'}")
    return ("up", min(up)) if up else ("down", max(down))


def mos(x, y, islands, below, above, mode, sd):
    """a row of diffusion islands (width, items, kind, gap after[, mode of its own]); returns each island's
    extent and its diffusion contacts"""
    placed, lvt = [], []
    for island in islands:
        width, items, kind, gap = island[:4]
        own = island[4] if len(island) > 4 else mode
        start = x
        positions = []
        for item in items:
            if item is None:
                x += gap
                continue
            if item == "":
                x += sd
                continue
            if isinstance(item, str):
                low, high = contacts(cell, x + sd / 2, y, y + width, "diff")
                positions.append((item, x + sd / 2, low, high, own))
                x += sd
                continue
            gate, length = item
            centre = x + length / 2
            box("poly", x, y - 0.15, x + length, y + width + 0.15)
            side, track = target(gate, below, above, True, own)
            # a neck wider than a short gate starts clear of the diffusion
            clear = 0 if length >= 0.33 else 0.1
            if side == "up":
                head = y + width + HEAD + 0.085
                box("poly", centre - 0.165, y + width + clear, centre + 0.165, head + 0.165)
            else:
                head = y - HEAD - 0.085
                box("poly", centre - 0.165, head - 0.165, centre + 0.165, y - clear)
            low, high = contacts(cell, centre, head - 0.085, head + 0.085, "poly")
            connect(gate, centre, low, high, track)
            x += length
        box("diff", start, y, x, y + width)
        if "lvt" in kind:
            # one lvtn over neighbouring lvt islands
            if lvt and start - lvt[-1][2] < 1.0:
                lvt[-1][2], lvt[-1][3] = x, max(lvt[-1][3], width)
            else:
                lvt.append([start, y, x, width])
        placed.append((start, x, positions))
        x += gap
    for start, base, end, width in lvt:
        box("lvtn", start - 0.18, base - 0.18, end + 0.18, base + width + 0.18)
    return placed


def wire_diffusions(placed, y, below, above, mode, skip=()):
    for _, _, positions in placed:
        for net, cx, low, high, own in positions:
            if (net, round(cx, 3)) in skip:
                continue
            _, track = target(net, below, above, False, own)
            connect(net, cx, low, high, track)


def taps(x0, y, x1, kind):
    shapes.taps(cell, x0, y, x1, kind)


def ring(x0, y0, x1, y1, kind, net):
    """tap ring tied to the net's tracks where they cross it"""
    shapes.ring(cell, x0, y0, x1, y1, kind)
    for (name, y), span in tracks.items():
        # a track that reaches the ring's left side, or starts right of it and is drawn out to it
        if name == net and y0 < y < y1 and span and (span[0] <= x0 + 0.17 <= span[1] or span[0] > x0):
            square(cell, "via1", x0 + 0.17, y, 0.075)
            span[0] = min(span[0], x0)


def band(top, nets, stripes):
    """a band of met2 tracks above a tap stripe; returns its top and the tracks by net"""
    stripes.append(top + 0.2)
    top += 0.74
    found = {}
    for index, net in enumerate(nets):
        y = snap(top + 0.3 + index * TRACK)
        if net is not None:
            tracks[(net, y)] = None
            found.setdefault(net, []).append(y)
    top += 0.3 + max(len(nets) - 1, 0) * TRACK + 0.3
    return top, found


def buses(columns, labels=(), stubs=()):
    """a met3 column for every net placed in columns, via2 to each of its tracks; met2 for every used track;
    each stub (net, column, y, x) is met2 from one column alone out to x"""
    for key in [key for key, span in tracks.items() if not span]:
        del tracks[key]
    extents = {}
    for net, xs in columns.items():
        found = [(y, span) for (name, y), span in tracks.items() if name == net]
        if not found and not any(stub[0] == net for stub in stubs):
            continue
        for column in xs:
            for y, span in found:
                span[0], span[1] = min(span[0], column - 0.2), max(span[1], column + 0.2)
                square(cell, "via2", column, y, 0.1)
            reach = [y for y, _ in found] + [y for name, x, y, _ in stubs if name == net and x == column]
            # a column with one track alone is drawn a micron tall to meet met3's minimum area
            extents[(net, column)] = [min(reach) - 0.3, max(max(reach) + 0.3, min(reach) + 0.7)]
    for net, column, y, far in stubs:
        square(cell, "via2", column, y, 0.1)
        box("met2", min(column - 0.2, far), y - 0.15, max(column + 0.2, far), y + 0.15)
    for (net, y), (x0, x1) in tracks.items():
        box("met2", x0, y - 0.15, x1, y + 0.15)
    for (net, column), (low, high) in extents.items():
        box("met3", column - 0.2, low, column + 0.2, high)
    for net in labels:
        column = next((column for (name, column) in extents if name == net), None)
        if column is not None:
            low, high = extents[(net, column)]
            cell.add(gdstk.Label(net, (snap(column), snap((low + high) / 2)), layer=TEXT["met3"], texttype=5))
        else:
            (x0, x1), y = next((span, y) for (name, y), span in tracks.items() if name == net)
            cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), y), layer=TEXT["met2"], texttype=5))
    return extents


# unit array

SLOT = 3 * SD + 2 * UNIT_L + GAP


def slot_islands(bit, flip):
    """the two units of a slot on one diffusion around their vdd source, the output half's at the left, or at the
    right in a flipped column"""
    if bit == "d":
        return [(UNIT_W, ["vdd", ("vdd", UNIT_L), "vdd", ("vdd", UNIT_L), "vdd"], "p", GAP)]
    if bit == "h1":
        # a dummy unit and xfrh, vdd to half_mid
        return [(UNIT_W, ["vdd", ("vdd", UNIT_L), "vdd", ("pg", UNIT_L), "half_mid"], "p", GAP)]
    if bit == "h2":
        # xfrt, half_mid to the fixed ramp source, and the 116th fixed ramp unit
        return [(UNIT_W, ["half_mid", ("pg", UNIT_L), "fixed_ramp_source", ("pg", UNIT_L), "vdd"], "p", GAP)]
    nets = bit_nets(bit)
    left, right = ("ramp", "out") if flip else ("out", "ramp")
    return [(UNIT_W, [nets[left][0], ("pg", UNIT_L), "vdd", ("pg", UNIT_L), nets[right][0]], "p", GAP)]


END = (UNIT_W, ["vdd", ("vdd", UNIT_L), "vdd"], "p", GAP)


def draw_row(x, y, bits, below, above):
    """one row of slots between two end dummies; returns its right edge"""
    placed = mos(x, y, [END], below, above, "array", SD)
    wire_diffusions(placed, y, below, above, "array")
    left = x + 2 * SD + UNIT_L + GAP
    for index, bit in enumerate(bits):
        placed = mos(left + index * SLOT, y, slot_islands(bit, index % 2 == 1), below, above, "array", SD)
        wire_diffusions(placed, y, below, above, "array")
    placed = mos(left + len(bits) * SLOT, y, [END], below, above, "array", SD)
    wire_diffusions(placed, y, below, above, "array")
    box("psdm", x - 0.125, y - 0.125, placed[-1][1] + 0.125, y + CASCODE_W + 0.125)
    return placed[-1][1]


def row_nets(bits):
    """the unit drains of a row, the output half's and the ramp half's"""
    out, ramp = [], []
    for bit in bits:
        if bit == "d":
            continue
        if bit in ("h1", "h2"):
            names = ["half_mid", "fixed_ramp_source"] if bit == "h2" else ["half_mid"]
        else:
            names = [half[0] for half in bit_nets(bit).values()]
        for name in names:
            group = out if "out" in name else ramp
            if name not in group:
                group.append(name)
    return out, ramp


# cascode rows

NEAR, FAR = [0, 1, 3, 5, 7], ["f", 2, 4, 6]
FINGERS = {"f": {"out": FIXED_OUT, "ramp": FIXED_OUT + 1}}
FINGERS.update({bit: {"out": 2 ** bit, "ramp": 2 ** bit} for bit in range(8)})
GATES = {"out": "out_pc", "ramp": "pc"}


def cascode_island(bit, half):
    """every cascode of one bit and half as fingers on one diffusion, unit drain and cascode drain in turn"""
    source, drain = bit_nets(bit)[half]
    items = [source]
    for finger in range(FINGERS[bit][half]):
        items += [(GATES[half], CASCODE_L), drain if finger % 2 == 0 else source]
    return (CASCODE_W, items, "p", GAP)


def island_width(island, sd):
    gap = island[3]
    return sum(gap if item is None else sd if isinstance(item, str) else item[1] for item in island[1])


def place_groups(bits, half, targets, left, right):
    """each bit's island centred on its switch cell's column where the row has room, in cell order"""
    islands = [cascode_island(bit, half) for bit in bits]
    widths = [island_width(island, SD) for island in islands]
    xs = []
    edge = left
    for width, bit in zip(widths, bits):
        xs.append(max(edge, targets[bit] - width / 2))
        edge = xs[-1] + width + GAP
    limit = right
    for index in reversed(range(len(xs))):
        xs[index] = min(xs[index], limit - widths[index])
        limit = xs[index] - GAP
    if xs[0] < left - 1e-6:
        raise SystemExit(f"the {half} cascodes of bits {bits} are wider than the array")
    return list(zip(xs, islands))


def draw_barred(groups, y, below, above, up, left):
    """cascode islands whose gates are joined by a poly bar on the unit drain side, contacted at the row's left
    end; returns the row's right edge and the contact"""
    bar = (y + CASCODE_W + 0.2, y + CASCODE_W + 0.53) if up else (y - 0.53, y - 0.2)
    right, last = 0, 0
    for x, island in groups:
        width, items = island[:2]
        start, positions = x, []
        for item in items:
            if isinstance(item, str):
                low, high = contacts(cell, x + SD / 2, y, y + width, "diff")
                positions.append((item, x + SD / 2, low, high, "array"))
                x += SD
                continue
            box("poly", x, min(y - 0.15, bar[0]), x + item[1], max(y + width + 0.15, bar[1]))
            last = x + item[1]
            x += item[1]
        box("diff", start, y, x, y + width)
        wire_diffusions([(start, x, positions)], y, below, above, "array")
        right = max(right, x)
    contact = (snap(left - 0.44), snap((bar[0] + bar[1]) / 2))
    box("poly", contact[0] - 0.2, bar[0], last, bar[1])
    contacts(cell, contact[0], contact[1] - 0.085, contact[1] + 0.085, "poly")
    square(cell, "via1", contact[0], contact[1], 0.075)
    square(cell, "met1", contact[0], contact[1], 0.16)
    square(cell, "met2", contact[0], contact[1], 0.16)
    box("psdm", groups[0][0] - 0.125, y - 0.125, right + 0.125, y + CASCODE_W + 0.125)
    return right, contact


def cascode_nets(bits, half, role):
    return [bit_nets(bit)[half][role] for bit in bits]


def separated(nets):
    """the nets with vdd before, between and after them"""
    names = ["vdd"]
    for net in nets:
        names += [net, "vdd"]
    return names


# switch row

# Each cell keeps its output half's devices (output switches and the d inverter) at its left with their
# columns, and the ramp half's devices (r inverter, gating, ramp switches) at its right with theirs. A cell's
# lanes ("L:" roles) run only as far as its own devices and columns. en, iramp and dump are lanes too, each
# cell's own piece (en@BIT and so on), joined from cell to cell only at the bottom of the nfet group. The
# cascode drains come down to their lanes on the cell's own met3 columns.
DOWN, UP = "gates down", "gates up"
CELLS = ["f"] + list(range(8))
BANDS = {
    # pfet gates of the output side and pfet drains of the ramp side, below the switch row
    "S0": ["L:iramp", "L:dump", "vss", "L:en", "vdd", "L:rca", "L:rb", "L:rt", "L:on", "L:enb", "L:d", "L:db", "L:dt"],
    # pfet drains of the output side and pfet gates of the ramp side, above it
    "S1": ["L:r", "L:rb", "L:on", "L:dm", "L:cal_en", "L:enb", "vdd", "vss", "iout", "L:db", "L:dt", "L:oc"],
    # nfet gates above the nfet row, nfet drains below it
    "N1": ["L:d", "L:db", "vss", "L:en", "L:r", "L:rb", "L:rt", "L:on", "L:cal_en", "L:enb"],
    "N0": ["vss", "L:en", "L:rb", "L:rt", "L:dm", "L:on", "L:enb", "L:db", "L:dt"],
    # en, iramp and dump, joined from cell to cell at the bottom, vss between en and iramp
    "NG": ["en", ("shield", "vss"), "iramp", "dump"],
}


def roles(bit):
    """the nets of one cell by role; a name with @ is the cell's own piece of a net that is joined elsewhere"""
    if bit == "f":
        return {"oc": "fixed_out_cascode", "rca": "fixed_ramp_cascode", "cal_en": "cal_en", "enb": "enb",
                "en": "en@f", "iramp": "iramp@f", "dump": "dump@f"}
    return {"d": f"d{bit}", "db": f"d{bit}_b", "dt": f"d{bit}_t", "r": f"r{bit}", "rb": f"r{bit}_b",
            "rt": f"r{bit}_t", "on": f"ramp_on_b{bit}", "dm": f"ramp_dump_b{bit}",
            "oc": f"out_cascode{bit}", "rca": f"ramp_cascode{bit}",
            "en": f"en@{bit}", "iramp": f"iramp@{bit}", "dump": f"dump@{bit}"}


def switch_cell(bit):
    """pfet islands (switch row, in the n+ ring) and nfet islands (own p+ ring) of one bit or of the fixed part,
    the output side's and the ramp side's apart"""
    if bit == "f":
        out_p = [(1, ["iout", ("vss", 0.5), "fixed_out_cascode"], "plvt", 1.0, DOWN)]
        ramp_p = [(0.84, ["enb", ("cal_en", 0.25), "vdd"], "p", GAP, UP),
                  (1.68, ["vdd", ("enb", 0.25), "en@f"], "p", GAP, UP),
                  (4, ["vss", ("vss", 0.5), "dump@f"], "p", 1.0, UP),
                  (1, ["fixed_ramp_cascode", ("vss", 0.5), "iramp@f"], "plvt", GAP, UP)]
        out_n = []
        ramp_n = [(0.42, ["enb", ("cal_en", 0.15), "vss"], "n", GAP, UP),
                  (0.84, ["vss", ("enb", 0.15), "en@f"], "n", GAP, UP)]
        return out_p, ramp_p, out_n, ramp_n
    n = roles(bit)
    d, r, db, dt, rb, rt, on, dm = (n[key] for key in ("d", "r", "db", "dt", "rb", "rt", "on", "dm"))
    out_p = [(1, ["iout", (db, 0.5), n["oc"], (dt, 0.5), "vss"], "plvt", 1.0, DOWN),
             (0.84, [db, (d, 0.25), "vdd", (db, 0.25), dt], "p", GAP, DOWN)]
    ramp_p = [(0.84, [rb, (r, 0.25), "vdd", (rb, 0.25), rt], "p", GAP, UP),
              (0.84, [dm, (on, 0.25), "vdd", (rt, 0.25), on, (n["en"], 0.25), "vdd"], "p", 1.0, DOWN),
              (1, [n["iramp"], (on, 0.5), n["rca"], (dm, 0.5), n["dump"]], "plvt", GAP, UP)]
    out_n = [(0.42, [db, (d, 0.15), "vss", (db, 0.15), dt], "n", GAP, UP)]
    ramp_n = [(0.42, [rb, (r, 0.15), "vss", (rb, 0.15), rt], "n", GAP, UP),
              (0.42, [dm, (on, 0.15), "vss"], "n", GAP, UP),
              (0.84, ["vss", (n["en"], 0.15), "", (rt, 0.15), on], "n", GAP, UP)]
    return out_p, ramp_p, out_n, ramp_n


def cell_columns(bit):
    """met3 columns of a cell: the output side's, then the ramp side's"""
    n = roles(bit)
    if bit == "f":
        return [n["oc"]], ["cal_en", "enb", "en@f", "vss", n["rca"], "iramp@f", "dump@f"]
    return ([n["d"], n["db"], n["dt"], n["oc"]],
            [n["r"], n["rb"], n["rt"], n["on"], n["dm"], n["en"], n["rca"], n["iramp"], n["dump"]])


def side_width(*groups):
    widths = [sum(island_width(island, SD_SWITCH) + island[3] for island in islands) - islands[-1][3]
              for islands in groups if islands]
    return max(widths, default=0)


def cell_width(bit):
    out_p, ramp_p, out_n, ramp_n = switch_cell(bit)
    out_columns, ramp_columns = cell_columns(bit)
    space = FIXED_SPACE if bit == "f" else SIDE_SPACE
    return (side_width(out_p, out_n) + 1.0 + len(out_columns) * BUS + space
            + side_width(ramp_p, ramp_n) + 1.0 + len(ramp_columns) * BUS + CELL_SPACE)


def band_tracks(band_y, name, bit):
    """the band's tracks as one cell sees them: the global tracks and its own lanes"""
    found = {}
    mapping = roles(bit)
    for y, entry in zip(band_y, BANDS[name]):
        net = mapping.get(entry[2:]) if entry.startswith("L:") else entry
        if net is None:
            continue
        tracks.setdefault((net, y), None)
        found.setdefault(net, []).append(y)
    return found


def band_rows(top, count, stripes):
    stripes.append(top + 0.2)
    top += 0.74
    ys = [snap(top + 0.3 + index * TRACK) for index in range(count)]
    top += 0.3 + (count - 1) * TRACK + 0.3
    return top, ys


def place_side(x, sides):
    """one side of a switch cell, its pfets and nfets from x; returns its right edge"""
    edge = x
    for islands, y, (below, above) in sides:
        if islands:
            placed = mos(x, y, islands, below, above, None, SD_SWITCH)
            wire_diffusions(placed, y, below, above, None)
            edge = max(edge, placed[-1][1])
    return edge


# filter resistors

def filters(x, y):
    """xfilter1 to xfilter4 in series from pc to out_pc, a dummy at each end, inside a p+ ring; returns the pads
    of the chain's two ends, the ring's box"""
    pitch = FILTER_W + 1.0
    inner = x + 2.5
    low = y + 2.5 + 2.2
    order = ["dummy"] + [f"r{index}" for index in range(FILTERS)] + ["dummy"]
    pads = [resistor(cell, inner + index * pitch, low + 2.08 + 1.0, FILTER_L, FILTER_W) for index in range(len(order))]
    first, last = inner - FILTER_W / 2, inner + (len(order) - 1) * pitch + FILTER_W / 2
    top_edge = low + 2.08 + 1.0 + FILTER_L
    box("rpm", first - 0.29, low + 0.8, last + 0.29, top_edge + 2.28)
    box("psdm", first - 0.11, low + 0.89, last + 0.11, top_edge + 2.19)
    box("npc", first - 0.095, low + 0.905, last + 0.095, top_edge + 2.175)
    right = inner + (len(order) - 1) * pitch + 2.5
    top = top_edge + 2.08 + 2.5
    # the chain, ends at the bottom pads
    for index in range(1, FILTERS):
        side = 0 if index % 2 == 1 else 1
        here, there = pads[index][side], pads[index + 1][side]
        box("met1", here[0], here[1] - 0.4, there[0], there[1] + 0.4)
    # dummies to the ring
    for index in (0, len(order) - 1):
        top_pad, bottom_pad = pads[index]
        box("met1", top_pad[0] - 0.15, top_pad[1], top_pad[0] + 0.15, top)
        box("met1", bottom_pad[0] - 0.15, y, bottom_pad[0] + 0.15, bottom_pad[1])
    return pads[1][1], pads[FILTERS][1], (x, y, right, top)


# the block

def main(path, report=True):
    rows = assignment()

    # columns at the left, from the filter inward
    res_width = 2.5 + (FILTERS + 1) * (FILTER_W + 1.0) + 2.5
    bus_left = res_width + 1.5
    ramp_sources = ["fixed_ramp_source"] + [f"ramp_source{bit}" for bit in reversed(range(8))]
    out_sources = [f"out_source{bit}" for bit in range(8)] + ["fixed_out_source"]
    left_nets = ["vss", "pc"] + ramp_sources + ["vdd"] + out_sources + ["vdd", "pg"]
    columns = {}
    for index, net in enumerate(left_nets):
        columns.setdefault(net, []).append(bus_left + index * BUS)
    x0 = bus_left + len(left_nets) * BUS + 1.5
    inner = x0 + RING_MARGIN + 0.34

    row_width = 2 * (2 * SD + UNIT_L) + GAP + len(rows[0]) * SLOT
    cell_pitch = max(row_width / len(CELLS), max(cell_width(bit) for bit in CELLS))

    # nfet group, p+ ring on vss
    stripes_n = []
    top = RING_MARGIN + 0.34
    top, ng = band_rows(top, len(BANDS["NG"]), stripes_n)
    top, n0 = band_rows(top, len(BANDS["N0"]), stripes_n)
    nfet_y = top + HEAD + 0.35
    top = nfet_y + 0.84 + HEAD + 0.35
    top, n1 = band_rows(top, len(BANDS["N1"]), stripes_n)
    nring_top = top + RING_MARGIN + 0.34

    # pfet group, n+ ring on vdd: ramp cascodes, switch row, output cascodes, unit rows
    # The ramp half's cascodes sit below the switch row and the output half's above it, so each half's cascode
    # drains reach their switches without crossing a wire of the other half. Both halves join their cascode
    # gates on poly bars on the unit drain side, contacted at the left end, so no gate contact stands beside a
    # cascode drain. The output cascode drains run with a vdd track between every two of them.
    base = nring_top + 3.0
    stripes = []
    height = 2 * (HEAD + 0.35) + CASCODE_W
    top = base + RING_MARGIN + 0.34
    plan = [
        (["vdd"] + cascode_nets(NEAR, "ramp", 1), ("ramp", NEAR)),
        (["vdd"] + cascode_nets(NEAR, "ramp", 0) + ["vdd"] + cascode_nets(FAR, "ramp", 0) + ["vdd"], ("ramp", FAR)),
        (cascode_nets(FAR, "ramp", 1) + ["vdd"], "switches"),
        (separated(cascode_nets(NEAR, "out", 1)), ("out", NEAR)),
        (["vdd"] + cascode_nets(NEAR, "out", 0) + ["vdd"] + cascode_nets(FAR, "out", 0) + ["vdd"], ("out", FAR)),
        (separated(cascode_nets(FAR, "out", 1)), None),
    ]
    found_cascode, cascode_rows = [], []
    for names, after in plan:
        top, found = band(top, names, stripes)
        found_cascode.append(found)
        if after == "switches":
            top, s0 = band_rows(top, len(BANDS["S0"]), stripes)
            pfet_y = top + HEAD + 0.35
            top = pfet_y + 4 + HEAD + 0.35
            top, s1 = band_rows(top, len(BANDS["S1"]), stripes)
        elif after:
            cascode_rows.append((after, top + HEAD + 0.35, len(found_cascode) - 1))
            top += height

    # unit rows with a dummy row at each end
    # pg runs alone in the bands between row pairs, with a free track on each side, so no gate column crosses a
    # unit drain and the track sees little but its own gates.
    array_rows = [["d"] * SLOTS_PER_ROW] + rows + [["d"] * SLOTS_PER_ROW]
    nets = [row_nets(bits_) for bits_ in array_rows]
    row_y, above_bands = [], []
    for index in range(len(array_rows)):
        row_y.append(top + HEAD + 0.35)
        top += height
        names = [None, "pg", None]
        if index % 2 == 0:
            lower_out, lower_ramp = nets[index]
            upper_out, upper_ramp = nets[index + 1] if index + 1 < len(array_rows) else ([], [])
            names = lower_out + ["vdd"] + lower_ramp + ["vdd"] + upper_ramp + ["vdd"] + upper_out
        top, found = band(top, names, stripes)
        above_bands.append(found)
    below_bands = [{}] + above_bands[:-1]

    right = inner
    for index, bits_ in enumerate(array_rows):
        right = max(right, draw_row(inner, row_y[index], bits_, below_bands[index], above_bands[index]))

    # switch cells, nfets below: the output side, its columns, the ramp side, its columns
    for index, bit in enumerate(CELLS):
        cx = inner + index * cell_pitch
        out_p, ramp_p, out_n, ramp_n = switch_cell(bit)
        out_columns, ramp_columns = cell_columns(bit)
        pfet_bands = band_tracks(s0, "S0", bit), band_tracks(s1, "S1", bit)
        nfet_bands = band_tracks(n0, "N0", bit), band_tracks(n1, "N1", bit)
        edge = place_side(cx, ((out_p, pfet_y, pfet_bands), (out_n, nfet_y, nfet_bands)))
        first = edge + 1.0
        for offset, net in enumerate(out_columns):
            columns.setdefault(net, []).append(first + offset * BUS)
        start = first + len(out_columns) * BUS + (FIXED_SPACE if bit == "f" else SIDE_SPACE)
        edge = place_side(start, ((ramp_p, pfet_y, pfet_bands), (ramp_n, nfet_y, nfet_bands)))
        first = edge + 1.0
        for offset, net in enumerate(ramp_columns):
            columns.setdefault(net, []).append(first + offset * BUS)
        if first + len(ramp_columns) * BUS > cx + cell_pitch - CELL_SPACE + 1e-6:
            raise SystemExit(f"cell {bit} is wider than its pitch")
        right = max(right, edge)
    right = max(right, inner + len(CELLS) * cell_pitch - CELL_SPACE)

    # the cells' en, iramp and dump joined at the bottom of the nfet group, where iramp is labelled
    for net, y in zip(BANDS["NG"], ng):
        if isinstance(net, tuple):
            tracks[(net[1], y)] = [inner, right]
            continue
        cell_columns_ = [columns[roles(bit)[net]][0] for bit in CELLS]
        for bit, column in zip(CELLS, cell_columns_):
            tracks[(roles(bit)[net], y)] = [column - 0.3, column + 0.3]
        tracks[(net, y)] = [min(cell_columns_) - 0.3, max(cell_columns_) + 0.3]

    # implants over the switch rows
    box("psdm", inner - 0.125, pfet_y - 0.125, right, pfet_y + 4.125)
    box("nsdm", inner - 0.125, nfet_y - 0.125, right, nfet_y + 0.84 + 0.125)

    # cascode rows
    targets = {"out": {bit: columns[roles(bit)["oc"]][0] for bit in CELLS},
               "ramp": {bit: columns[roles(bit)["rca"]][0] for bit in CELLS}}
    array_right = right
    bar_contacts = {"ramp": [], "out": []}
    ramp_rows = []
    for (half, bits_), y, below in cascode_rows:
        groups = place_groups(bits_, half, targets[half], inner, array_right)
        edge, contact = draw_barred(groups, y, found_cascode[below], found_cascode[below + 1], bits_ == NEAR, inner)
        bar_contacts[half].append(contact)
        if half == "ramp":
            ramp_rows.append((y, contact[0]))
        right = max(right, edge)
    pc_contacts, out_pc_contacts = bar_contacts["ramp"], bar_contacts["out"]

    # vdd shields across the group
    for found in found_cascode + above_bands:
        for y in found.get("vdd", []):
            span = tracks[("vdd", y)]
            tracks[("vdd", y)] = [min(span[0], inner) if span else inner, max(span[1], right) if span else right]
    ring_right = right + RING_MARGIN + 0.34
    ring_top = top + RING_MARGIN + 0.34

    # vdd over the ramp cascode rows
    # The cell columns cross these rows on their way to the nfets, so a met2 plate tied to the ring's right side
    # covers each row, its gates and its poly bar, between the bands' tracks.
    for y, x in ramp_rows:
        low, high = snap(y - 0.6), snap(y + CASCODE_W + 1.35)
        box("met2", x + 0.6, low, ring_right, high)
        for index in range(int((high - low - 0.3) / 0.5) + 1):
            square(cell, "via1", ring_right - 0.17, low + 0.2 + index * 0.5, 0.075)

    # filter at the left
    # Both ends drop on met2, out_pc's nearer the array, so pc's drop passes the end of out_pc's stubs.
    out_pc_y = [snap(y) for _, y in out_pc_contacts]
    res_y = snap(max(out_pc_y) + 1.5)
    pc_pad, out_pad, res_box = filters(0.0, res_y)
    for x, y in out_pc_contacts:
        box("met2", out_pad[0] - 0.15, snap(y) - 0.15, x + 0.15, snap(y) + 0.15)
    stubs = []
    for x, y in pc_contacts:
        stubs += [("pc", columns["pc"][0], snap(y), x + 0.15), ("pc", columns["pc"][0], snap(y), pc_pad[0] - 0.15)]
    for (net, pad), low in ((("out_pc", out_pad), min(out_pc_y)), (("pc", pc_pad), min(y for _, y in pc_contacts))):
        box("met2", pad[0] - 0.15, low - 0.15, pad[0] + 0.15, pad[1] + 0.16)
        square(cell, "via1", pad[0], pad[1], 0.075)
    vss_y = snap(res_y + 20)
    stubs.append(("vss", columns["vss"][0], vss_y, res_box[2] - 0.37))
    square(cell, "via1", res_box[2] - 0.17, vss_y, 0.075)

    # rings last, so that they tie the tracks that cross them
    ring(x0, base, ring_right, ring_top, "n", "vdd")
    for stripe in stripes:
        taps(x0, stripe, ring_right, "n")
    ring(x0, 0.0, ring_right, nring_top, "p", "vss")
    for stripe in stripes_n:
        taps(x0, stripe, ring_right, "p")
    ring(*res_box, "p", None)

    ports = ["vdd", "vss", "pg", "pc"] + [f"d{bit}" for bit in range(8)] + [f"r{bit}" for bit in range(8)] + \
        ["cal_en", "iout", "iramp"]
    buses(columns, ports, stubs)

    shapes.write(cell, path)
    if report:
        spread(rows, inner, row_y[1:-1])


def spread(rows, inner, row_y):
    """prints each bit's slots and how far each half's centroid lies from the array's centre"""
    left = inner + 2 * SD + UNIT_L + GAP
    units = {}
    for row, y in zip(rows, row_y):
        for index, bit in enumerate(row):
            start = left + index * SLOT
            left_x = start + SD + UNIT_L / 2
            right_x = start + 2 * SD + 1.5 * UNIT_L
            out_x, ramp_x = (right_x, left_x) if index % 2 == 1 else (left_x, right_x)
            if bit == "d":
                continue
            # the half unit is two units in series, a quarter each
            if bit == "h1":
                units.setdefault(("ramp", "f"), []).append((right_x, y, 0.25))
                continue
            if bit == "h2":
                units.setdefault(("ramp", "f"), []).append((left_x, y, 0.25))
                units.setdefault(("ramp", "f"), []).append((right_x, y, 1.0))
                continue
            units.setdefault(("out", bit), []).append((out_x, y, 1.0))
            units.setdefault(("ramp", bit), []).append((ramp_x, y, 1.0))
    first = left + SD + UNIT_L / 2
    last = left + (len(rows[0]) - 1) * SLOT + 2 * SD + 1.5 * UNIT_L
    cx, cy = (first + last) / 2, (row_y[0] + row_y[-1]) / 2
    print("row by row from the bottom, one entry a slot (f fixed, 0-7 a bit, d dummy, h1 h2 the half unit):")
    for row in rows:
        print("  " + " ".join(f"{str(bit):>2}" for bit in row))
    print(f"array centre at ({cx:.2f}, {cy:.2f}) um; each half's centroid from it:")
    for key in sorted(units, key=lambda key: (key[0], str(key[1]))):
        group = units[key]
        weight = sum(w for _, _, w in group)
        x = sum(x * w for x, _, w in group) / weight
        y = sum(y * w for _, y, w in group) / weight
        print(f"  {key[0]:>4} bit {str(key[1]):>2}: {weight:6.1f} units, dx {x - cx:+7.2f} um, dy {y - cy:+7.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/dacnext2/trim_dac.gds")
