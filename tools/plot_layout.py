#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py  small PNG of a GDS cell
# ==============================================================================
"""Draw the main layers of a GDS cell, flattened, to a small PNG.

Usage: python3 tools/plot_layout.py CELL.gds OUT.png [--cell NAME]
"""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, colour, opacity
LAYERS = [
    ((64, 20), "#c8e6c9", 0.5),   # nwell
    ((65, 20), "#2e7d32", 0.8),   # diffusion
    ((66, 20), "#c62828", 0.8),   # poly
    ((68, 20), "#1565c0", 0.5),   # metal 1
    ((69, 20), "#ef6c00", 0.5),   # metal 2
    ((70, 20), "#6a1b9a", 0.35),  # metal 3
    ((89, 44), "#00838f", 0.5),   # MIM top plate
    ((72, 20), "#fbc02d", 0.35),  # metal 5
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--source", default="", help="script that drew the GDS, for the title")
    arguments = parser.parse_args()

    library = gdstk.read_gds(arguments.gds)
    tops = library.top_level()
    cell = next(c for c in tops if c.name == arguments.cell) if arguments.cell else tops[0]
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure, axes = plt.subplots(figsize=(12, 12 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for (layer, datatype), colour, alpha in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if polygons:
            axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                               edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    drawn = f"drawn by {arguments.source}, " if arguments.source else ""
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um "
                   f"({drawn}plotted by tools/plot_layout.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
