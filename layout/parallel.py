#!/usr/bin/env python3
"""Generates the simulation netlist of a drawn block from Magic's extraction.

Parallel fingers of one device (same model, W, L, gate, bulk and the same two diffusion
nets) become one instance with m and mult, as the schematic writes them, and devices whose
four terminals sit on one net are left out. Every wiring capacitor is kept. The extracted
core has about 1,500 fingers and the trim DAC 1,780, which would make one calibration of
the whole circuit run for longer than its bench allows.
"""
import re
import sys
from collections import OrderedDict

SIZE = re.compile(r"(\w+)=(\S+)")


def merged(text):
    groups = OrderedDict()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "fet" not in line:
            lines.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        sizes = dict(SIZE.findall(" ".join(words[6:])))
        if len({drain, gate, source, bulk}) == 1:
            continue
        key = (model, gate, bulk, sizes["w"], sizes["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "fingers": []}
            lines.append(key)
        group = groups[key]
        # junctions follow the net, whichever way round the finger was extracted
        ends = {drain: (float(sizes["ad"]), float(sizes["pd"])), source: (float(sizes["as"]), float(sizes["ps"]))}
        if drain == source:
            ends = {drain: (float(sizes["ad"]) + float(sizes["as"]), float(sizes["pd"]) + float(sizes["ps"]))}
        group["fingers"].append(ends)
    out = []
    for line in lines:
        if not isinstance(line, tuple):
            out.append(line)
            continue
        model, gate, bulk, width, length, _ = line
        group = groups[line]
        count = len(group["fingers"])
        drain, source = group["drain"], group["source"]
        if drain == source:
            area = sum(finger[drain][0] for finger in group["fingers"]) / count / 2
            perimeter = sum(finger[drain][1] for finger in group["fingers"]) / count / 2
            junctions = (area, perimeter, area, perimeter)
        else:
            junctions = tuple(sum(finger[net][index] for finger in group["fingers"]) / count
                              for net, index in ((drain, 0), (drain, 1), (source, 0), (source, 1)))
        out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                   f"ad={junctions[0]:.4g} pd={junctions[1]:.4g} as={junctions[2]:.4g} ps={junctions[3]:.4g} "
                   f"w={width} l={length} m={count} mult={count}")
    return "\n".join(out) + "\n"


def main(source, target):
    with open(source) as handle:
        text = handle.read()
    if ".subckt" not in text or ".ends" not in text:
        sys.exit(f"{source}: no subcircuit")
    with open(target, "w") as handle:
        handle.write(merged(text))


if __name__ == "__main__":
    main(*sys.argv[1:])
