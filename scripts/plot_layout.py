#!/usr/bin/env python3
# Block layout plots

import argparse
import re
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
from dac8.gradient import RING_PROPERTY, UNIT_CELL, read_unit_positions  # noqa: E402

LAYERS = (
    ("tap", (65, 44), "#2e7d32", 0.9),
    ("diffusion", (65, 20), "#66bb6a", 0.9),
    ("poly", (66, 20), "#e53935", 0.6),
    ("met1", (68, 20), "#1e88e5", 0.35),
    ("met2", (69, 20), "#8e24aa", 0.45),
    ("met3", (70, 20), "#00897b", 0.2),
    ("met4", (71, 20), "#fb8c00", 0.15),
)
TITLES = {"unary_array": "the ring index of each cell", "binary_sources": "the bit of each unit",
          "switch_row": "the source pin of each steering cell"}
SIZES = {"unary_array": (8.0, 5.8), "binary_sources": (4.0, 7.6), "switch_row": (12.0, 4.2)}
SOURCE_PINS = re.compile(r"^[AB]_\d+$")


def bit_labels(top):
    """Centre and bit of every unit source of the binary block."""
    labels = []
    for reference in top.references:
        if reference.cell.name != UNIT_CELL:
            continue
        bit = (reference.get_gds_property(RING_PROPERTY) or "").rstrip("\0")
        if bit not in ("0", "1", "2", "3"):
            raise MeasureError(f"a {UNIT_CELL} reference at {tuple(reference.origin)} has bit {bit!r}")
        labels.append((tuple(reference.origin), bit))
    if not labels:
        raise MeasureError(f"{top.name} holds no {UNIT_CELL} reference")
    return labels


def source_pins(top):
    """Position and name of every A_k and B_k label of the switching row."""
    labels = [(tuple(label.origin), label.text) for label in top.labels if SOURCE_PINS.match(label.text)]
    if len(labels) != 20 or len({text for _, text in labels}) != 20:
        raise MeasureError(f"{top.name} holds {len(labels)} A_k and B_k labels, not one for each of 20 cells")
    return labels


def main():
    parser = argparse.ArgumentParser(description="Plot a drawn block")
    parser.add_argument("--cell", choices=sorted(TITLES), default="unary_array")
    parser.add_argument("--gds", type=Path, help="default build/gds/CELL.gds")
    parser.add_argument("--out", type=Path, help="default doc/plots/CELL.png")
    arguments = parser.parse_args()
    gds = arguments.gds or ROOT / "build" / "gds" / f"{arguments.cell}.gds"
    out = arguments.out or ROOT / "doc" / "plots" / f"{arguments.cell}.png"

    # read the block and what each unit belongs to
    print(f"reading {gds}", flush=True)
    try:
        library = gdstk.read_gds(str(gds))
        top = next((cell for cell in library.top_level() if cell.name == arguments.cell), None)
        if top is None:
            raise MeasureError(f"{gds} has no top cell {arguments.cell}")
        if arguments.cell == "unary_array":
            positions = read_unit_positions(gds)
            labels = [(tuple(units.mean(axis=0)), str(index)) for index, units in positions.items()]
        elif arguments.cell == "switch_row":
            labels = [((x, y + 2.5), text) for (x, y), text in source_pins(top)]
        else:
            labels = bit_labels(top)
    except (MeasureError, OSError) as error:
        sys.exit(f"plot_layout: {error}")
    polygons = top.get_polygons()

    # draw the layers
    figure, axes = plt.subplots(figsize=SIZES[arguments.cell])
    handles = []
    for name, (layer, datatype), colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        print(f"{name}: {len(shapes)} shapes", flush=True)
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    # label each cell or unit
    size = {"unary_array": 15, "binary_sources": 9, "switch_row": 7}[arguments.cell]
    rotation = 90 if arguments.cell == "switch_row" else 0
    for (x, y), text in labels:
        axes.text(x, y, text, ha="center", va="center", fontsize=size, weight="bold", color="black", rotation=rotation,
                  bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.8, "edgecolor": "none"})

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{arguments.cell} as drawn, with {TITLES[arguments.cell]}", fontsize=10)
    columns = 2 if arguments.cell == "binary_sources" else len(handles)
    axes.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=columns, frameon=False)
    figure.tight_layout()

    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
