# ==============================================================================
# plot_ring.py                     Picture of the drawn ring's metal layers
# ==============================================================================
# Generates doc/plots/ring_layout.png from build/gds/ring.gds (make layout-plot).

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

SOURCE = Path("build/gds/ring.gds")
OUTPUT = Path("doc/plots/ring_layout.png")

# layer, name, colour, drawn bottom to top
SHOWN = [
    ((1, 0),   "Activ",     "#2e8b57"),
    ((5, 0),   "GatPoly",   "#d62728"),
    ((8, 0),   "Metal1",    "#1f77b4"),
    ((10, 0),  "Metal2",    "#9467bd"),
    ((30, 0),  "Metal3",    "#ff7f0e"),
    ((50, 0),  "Metal4",    "#8c564b"),
    ((67, 0),  "Metal5",    "#17becf"),
    ((36, 0),  "MIM",       "#bcbd22"),
    ((126, 0), "TopMetal1", "#7f7f7f"),
]


def main():
    if not SOURCE.is_file():
        sys.exit(f"plot_ring: {SOURCE} not found, run make layout first")
    top = gdstk.read_gds(str(SOURCE))["ring"]
    polygons = top.get_polygons()
    if not polygons:
        sys.exit(f"plot_ring: {SOURCE} has no shapes in cell ring")

    figure, axes = plt.subplots(figsize=(9.0, 4.0), dpi=110)
    for layer, name, colour in SHOWN:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("Drawn ring, three stages left to right, banks above the HBT row")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
