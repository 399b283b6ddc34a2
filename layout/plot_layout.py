"""Ring layout plot"""

import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "lynpll_ring.gds"
PNG = ROOT / "doc" / "img" / "ring_layout.png"

# Drawn bottom up, each with its colour and opacity
LAYERS = [
    ((64, 20), "nwell", "#c8b98a", 0.35),
    ((65, 20), "diff", "#2e8b57", 0.8),
    ((65, 44), "tap", "#7fbf7f", 0.8),
    ((66, 20), "poly", "#d0312d", 0.8),
    ((67, 20), "li", "#8a5cc2", 0.45),
    ((68, 20), "met1", "#3a6fd8", 0.4),
    ((69, 20), "met2", "#e08a1e", 0.45),
    ((70, 20), "met3", "#5fb8c8", 0.35),
    ((89, 44), "capm", "#404040", 0.35),
    ((71, 20), "met4", "#b0b000", 0.45),
]


def main():
    if not GDS.exists():
        sys.exit(f"{GDS.relative_to(ROOT)} is missing; run make layout first")
    print(f"reading {GDS.relative_to(ROOT)}")
    cell = gdstk.read_gds(str(GDS)).top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()

    figure, axes = plt.subplots(figsize=(12, 12 * (y1 - y0) / (x1 - x0) + 0.8), dpi=90)
    handles = []
    for key, name, colour, alpha in LAYERS:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=alpha))
            handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    for label in cell.labels:
        axes.text(*label.origin, label.text, fontsize=6, ha="left", va="center")
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"lynpll_ring, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()

    PNG.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PNG)
    print(f"wrote {PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
