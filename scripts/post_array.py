#!/usr/bin/env python3
"""Matching of the unary array bench"""

import sys
from pathlib import Path

import numpy as np
from benchpath import ROOT, figure, run_folder

from dac8 import MeasureError
from dac8.cells import cell_weights
from dac8.gradient import gradient_figures, read_unit_positions, ring_inl_lsb, row_order
from dac8.waves import read_wrdata

GDS = ROOT / "build" / "gds" / "unary_array.gds"
LINEAR = ("x", "y", "diagonal")


def measured_weights(folder):
    """Output step of each cell from the bench's two records."""
    cells = read_wrdata(folder / "array_cells.txt")
    if not np.allclose(cells.scale, np.arange(16)):
        raise MeasureError(f"{cells.path}: the sweep covers start positions {cells.scale[0]:g} to "
                           f"{cells.scale[-1]:g}, not 0 to 15")
    idle = read_wrdata(folder / "array_idle.txt", min_rows=1)
    return cell_weights(cells[cells.names[0]], idle[idle.names[0]][0])


def drawn_figures(positions):
    """Worst linear-gradient INL and bowl INL of one placement."""
    figures = gradient_figures(positions)
    return {kind: figures[kind].inl_lsb for kind in LINEAR}, figures["bowl"].inl_lsb


def main():
    # measure the cells on the simulated array
    weights = measured_weights(run_folder())
    for cell, weight in enumerate(weights):
        print(f"cell {cell:2d}: {weight * 1e3:.4f} mV")
    inl, start = ring_inl_lsb(weights)
    print(f"worst INL of the 16 unary levels {inl:.4f} LSB at start position {start}")

    # compute the systematic figures from the drawn positions
    positions = read_unit_positions(Path(GDS))
    drawn_linear, drawn_bowl = drawn_figures(positions)
    row_linear, row_bowl = drawn_figures(row_order(positions))
    for kind in LINEAR:
        print(f"1% gradient along {kind}: drawn order {drawn_linear[kind]:.4f} LSB, "
              f"row order {row_linear[kind]:.4f} LSB")
    print(f"1% bowl: drawn order {drawn_bowl:.4f} LSB, row order {row_bowl:.4f} LSB")

    figure("inl_lsb", inl)
    figure("gradient_lsb", max(drawn_linear.values()))
    figure("bowl_lsb", drawn_bowl)
    figure("row_gradient_lsb", max(row_linear.values()))
    figure("row_bowl_lsb", row_bowl)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
