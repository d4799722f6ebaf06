#!/usr/bin/env python3
# Layout plot of the drawn cells

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# kit layer numbers and the colours drawn, bottom layer first
SHOWN = [
    ("NWell", (31, 0), "#c8e6c9"),
    ("Activ", (1, 0), "#66bb6a"),
    ("GatPoly", (5, 0), "#e53935"),
    ("Metal1", (8, 0), "#1e88e5"),
    ("Metal2", (10, 0), "#8e24aa"),
    ("Metal3", (30, 0), "#fb8c00"),
    ("Metal4", (50, 0), "#00897b"),
    ("MIM", (36, 0), "#6d4c41"),
]
CELLS = ("input_stage", "trim_dac", "follower_p", "follower_n", "bias", "level_shifter")


def polygons(path):
    """Flattened polygons of the top cell of a GDS, by (layer, datatype)."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path}: no layout")
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    found = {}
    for polygon in tops[0].get_polygons():
        found.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return found, tops[0].bounding_box()


def draw_cell(axis, path, cell, fontsize=9):
    """Draw the shown layers of one GDS into axis, titled with the cell's size."""
    found, box = polygons(path)
    for _, key, colour in SHOWN:
        if key in found:
            axis.add_collection(PolyCollection(found[key], facecolors=colour, edgecolors="none", alpha=0.55))
    (left, bottom), (right, top) = box
    axis.set_xlim(left - 1, right + 1)
    axis.set_ylim(bottom - 1, top + 1)
    axis.set_aspect("equal")
    axis.set_title(f"{cell}, {right - left:.1f} x {top - bottom:.1f} um", fontsize=fontsize)
    axis.tick_params(labelsize=fontsize - 2)


def draw_legend(figure, fontsize=7):
    """Legend of the shown layers along the bottom of figure."""
    handles = [plt.Rectangle((0, 0), 1, 1, color=colour, alpha=0.55) for _, _, colour in SHOWN]
    figure.legend(handles, [name for name, _, _ in SHOWN], loc="lower center", ncol=len(SHOWN), fontsize=fontsize, frameon=False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the drawn cells from their GDS files")
    parser.add_argument("folder", help="folder holding CELL.gds for each drawn cell")
    parser.add_argument("--out", required=True, help="PNG to write")
    arguments = parser.parse_args(argv)

    figure, axes = plt.subplots(3, 2, figsize=(8, 7.5))
    for axis, cell in zip(axes.flat, CELLS):
        print(f"plot: reading {cell}")
        draw_cell(axis, Path(arguments.folder) / f"{cell}.gds", cell)
    draw_legend(figure)
    figure.suptitle("Sutiva drawn cells (layout/plot.py from build/gds)", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 0.97))
    figure.savefig(arguments.out, dpi=110)
    print(f"plot: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
