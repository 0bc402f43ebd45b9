#!/usr/bin/env python3
"""Generates the picture of a drawn block (doc/BLOCK_layout.png) from its GDS."""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn from the bottom up
STYLE = [
    ((64, 20), "#f2e6a0", 1.0),
    ((65, 20), "#3a9a3a", 1.0),
    ((65, 44), "#7fbf7f", 1.0),
    ((66, 20), "#d03030", 0.8),
    ((68, 20), "#3060d0", 0.45),
    ((69, 20), "#d070d0", 0.45),
    ((70, 20), "#20a0a0", 0.6),
    ((71, 20), "#e08020", 0.5),
    ((89, 44), "#804000", 0.6),
]


def main(source, picture):
    cell = gdstk.read_gds(source).top_level()[0]
    figure, axes = plt.subplots(figsize=(6, 6.4))
    for (layer, datatype), colour, alpha in STYLE:
        shapes = [polygon.points for polygon in cell.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    figure.tight_layout()
    figure.savefig(picture, dpi=110)


if __name__ == "__main__":
    main(*(sys.argv[1:] or ["build/layout/core.gds", "doc/core_layout.png"]))
