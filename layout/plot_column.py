"""Writes doc/mk_column.png, a picture of the drawn column, from build/gds/mk_column.gds."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, colour and opacity, drawn in this order
STYLE = [
    ((31, 0), "#d8d0a0", 0.5),
    ((14, 0), "#f0c0f0", 0.4),
    ((1, 0), "#40a040", 0.8),
    ((5, 0), "#d03030", 0.8),
    ((8, 0), "#3060d0", 0.45),
    ((10, 0), "#e09020", 0.45),
    ((30, 0), "#8040c0", 0.45),
    ((6, 0), "#000000", 1.0),
    ((19, 0), "#000000", 1.0),
    ((29, 0), "#404040", 1.0),
]

# the column is 25 times taller than wide, so it is cut into three pieces laid on their side
PIECES = [("cells", 0.0, 41.0), ("precharge, write and skew driver", -22.2, 0.0), ("sense amplifier", -45.6, -22.2)]


def main(gds="build/gds/mk_column.gds", png="doc/mk_column.png"):
    top = gdstk.read_gds(gds).top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (left, _), (right, _) = top.bounding_box()

    figure, axes = plt.subplots(len(PIECES), 1, figsize=(14, 4.2), gridspec_kw={"height_ratios": [1, 1, 1]})
    for axis, (title, low, high) in zip(axes, PIECES):
        for layer, colour, alpha in STYLE:
            # depth from the top of the column along the page, x across it
            polygons = [points[:, ::-1] * (-1, 1) for points in shapes.get(layer, []) if points[:, 1].max() > low and points[:, 1].min() < high]
            axis.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
        axis.set_xlim(-high, -low)
        axis.set_ylim(left, right)
        axis.set_aspect("equal")
        axis.set_title(title, fontsize=9, loc="left")
        axis.tick_params(labelsize=7)
    axes[-1].set_xlabel("-y (um), the cells' end of the column on the left; x across each strip", fontsize=8)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100)
    size = Path(png).stat().st_size
    if size > 200_000:
        print(f"plot_column: {png} is {size} bytes, over 200 kB", file=sys.stderr)
        return 1
    print(f"wrote {png} ({size // 1000} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
