# ---------------------------------------------------------------------------
# plot.py  PNG view of the drawn core
# ---------------------------------------------------------------------------
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# name, GDS layer, colour, opacity, lowest first
LAYERS = [
    ("NWell",     (31, 0),  "#c8c8c8", 0.5),
    ("Activ",     (1, 0),   "#2ca02c", 0.6),
    ("GatPoly",   (5, 0),   "#d62728", 0.7),
    ("Metal1",    (8, 0),   "#1f77b4", 0.4),
    ("Metal2",    (10, 0),  "#ff7f0e", 0.4),
    ("Metal3",    (30, 0),  "#9467bd", 0.4),
    ("MIM",       (36, 0),  "#8c564b", 0.3),
    ("TopMetal1", (126, 0), "#e377c2", 0.3),
]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    figure, axes = plt.subplots(figsize=(5, 8), dpi=110)
    for name, gds_layer, colour, alpha in LAYERS:
        index = layout.find_layer(*gds_layer)
        if index is None:
            raise SystemExit(f"layer {name} {gds_layer} is absent from {gds}")
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu)
                     for point in polygon.each_point_hull()]
                    for polygon in region.each()]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=name))
    box = top.dbbox()
    axes.set_xlim(box.left - 2, box.right + 2)
    axes.set_ylim(box.bottom - 2, box.top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"core, {box.width():.0f} x {box.height():.0f} um")
    axes.legend(loc="upper right", fontsize=6, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
