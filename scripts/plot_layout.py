# ------------------------------------------------------------------------------
# plot_layout.py    Plot of a drawn cell's main layers
# ------------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# drawn layers, bottom first: name, layer, datatype, colour, opacity
LAYERS = [
    ("nwell", 64, 20, "#c8c8c8", 0.5),
    ("diff",  65, 20, "#2e8b57", 0.8),
    ("tap",   65, 44, "#8fbc8f", 0.8),
    ("poly",  66, 20, "#d62728", 0.8),
    ("li1",   67, 20, "#9467bd", 0.45),
    ("met1",  68, 20, "#1f77b4", 0.45),
    ("met2",  69, 20, "#ff7f0e", 0.45),
    ("met3",  70, 20, "#e377c2", 0.7),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", default="detector")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        sys.exit(f"plot_layout.py: {error}")
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"plot_layout.py: no cell {args.cell} in {args.gds}")
    box = cell.dbbox()
    width, height = box.width(), box.height()

    figure, axes = plt.subplots(figsize=(16, 16 * height / width + 1.4))
    handles = []
    for name, number, datatype, colour, alpha in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        polygons = []
        for polygon in region.each():
            points = [(point.x * layout.dbu, point.y * layout.dbu)
                      for point in polygon.to_simple_polygon().each_point()]
            polygons.append(points)
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                           alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.cell} as drawn, {width:.2f} x {height:.2f} um ({args.gds})")
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.35),
                ncol=len(handles), frameon=False)
    figure.tight_layout()
    figure.savefig(args.out, dpi=150)


if __name__ == "__main__":
    main()
