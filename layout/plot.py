import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order and colours, lowest layer first
SHOWN = [
    ("NWell", (31, 0), "#d8ecd0"),
    ("Activ", (1, 0), "#7cbf6a"),
    ("GatPoly", (5, 0), "#d04040"),
    ("Metal1", (8, 0), "#4a6fd0"),
    ("Metal2", (10, 0), "#9a5ad0"),
    ("Metal3", (30, 0), "#d09a3a"),
    ("Metal4", (50, 0), "#3ab0b0"),
    ("Metal5", (67, 0), "#8a8a8a"),
    ("MIM", (36, 0), "#e0c060"),
    ("TopMetal1", (126, 0), "#c05090"),
]


def main(source, target):
    library = gdstk.read_gds(source)
    top = library.top_level()
    if len(top) != 1:
        raise SystemExit(f"plot: {source} has {len(top)} top cells")
    cell = top[0]
    polygons = cell.get_polygons(depth=None)
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure, axis = plt.subplots(figsize=(6, 6 * (y1 - y0) / (x1 - x0) + 0.6))
    for name, (layer, datatype), colour in SHOWN:
        points = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        if points:
            axis.add_collection(PolyCollection(points, facecolors=colour, edgecolors="none", alpha=0.45,
                                               label=name))
    axis.set_xlim(x0, x1)
    axis.set_ylim(y0, y1)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.set_title(f"{cell.name}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    axis.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py CELL.gds OUT.png")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
