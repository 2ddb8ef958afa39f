#!/usr/bin/env python3
# Unary array layout plot

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from dac8 import MeasureError  # noqa: E402
from dac8.gradient import read_unit_positions  # noqa: E402

LAYERS = (
    ("tap", (65, 44), "#2e7d32", 0.9),
    ("diffusion", (65, 20), "#66bb6a", 0.9),
    ("poly", (66, 20), "#e53935", 0.6),
    ("met1", (68, 20), "#1e88e5", 0.35),
    ("met2", (69, 20), "#8e24aa", 0.45),
)


def main():
    parser = argparse.ArgumentParser(description="Plot the drawn unary array")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "unary_array.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "unary_array.png")
    arguments = parser.parse_args()

    # read the array and its ring order
    print(f"reading {arguments.gds}", flush=True)
    try:
        positions = read_unit_positions(arguments.gds)
    except MeasureError as error:
        sys.exit(f"plot_layout: {error}")
    library = gdstk.read_gds(str(arguments.gds))
    top = next(cell for cell in library.top_level() if cell.name == "unary_array")
    polygons = top.get_polygons()

    # draw the layers
    figure, axes = plt.subplots(figsize=(8.0, 5.8))
    handles = []
    for name, (layer, datatype), colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        print(f"{name}: {len(shapes)} shapes", flush=True)
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    # label each cell with its ring index
    for index, units in positions.items():
        x, y = units.mean(axis=0)
        axes.text(x, y, str(index), ha="center", va="center", fontsize=15, weight="bold", color="black",
                  bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.8, "edgecolor": "none"})

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("unary_array as drawn, with the ring index of each cell")
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=len(handles), frameon=False)
    figure.tight_layout()

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=100)
    print(f"wrote {arguments.out} ({arguments.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
