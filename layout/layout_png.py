# KEVCO block layout picture

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# Draw order, colour and opacity of each shown layer
SHOWN = [
    ((31, 0), "#d8d890", 0.5, "NWell"),
    ((1, 0), "#3a9a3a", 0.7, "Activ"),
    ((5, 0), "#c83232", 0.7, "GatPoly"),
    ((128, 0), "#f0c020", 0.8, "PolyRes"),
    ((8, 0), "#3050e0", 0.4, "Metal1"),
    ((10, 0), "#f08020", 0.5, "Metal2"),
    ((30, 0), "#20b0b0", 0.5, "Metal3"),
    ((36, 0), "#c040c0", 0.25, "MIM"),
    ((126, 0), "#7a4a20", 0.35, "TopMetal1"),
]


def main():
    source, target = sys.argv[1], sys.argv[2]
    print(f"layout-png: reading {source}")
    cell = gdstk.read_gds(source).top_level()[0]
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    # Size the figure to the block's aspect, at most 12 inches wide and 8 high
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = min(12 / (x1 - x0 + 4), 8 / (y1 - y0 + 4))
    figure, axes = plt.subplots(figsize=((x1 - x0 + 4) * scale, (y1 - y0 + 4) * scale + 0.8), dpi=110)
    for key, colour, alpha, name in SHOWN:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for text in cell.labels:
        axes.annotate(text.text, text.origin, fontsize=7, fontweight="bold")
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    # Put the legend beside a tall block and below a wide one
    if y1 - y0 > x1 - x0:
        axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=7, frameon=False)
    else:
        axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=min(len(SHOWN), max(3, int((x1 - x0) / 20))),
                    fontsize=7, frameon=False)
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} um x {y1 - y0:.1f} um", fontsize=9)
    figure.savefig(target, bbox_inches="tight")
    print(f"layout-png: wrote {target}")


if __name__ == "__main__":
    main()
