#!/usr/bin/env python3
# Binary current sources
#
# The block stands at the right edge of the unary array, its tap ring against
# the array's and its vertical centre level with the array's, so it is kept
# narrow along x: one column of units between two dummy columns. The units of
# every source sit in rows placed symmetrically about the centre row (row 7),
# so each source's centroid is the block's centre, and the cascodes stand
# above them facing the switching row. The build prints the DNL that a 1% linear gradient
# across the array (python/dac8/gradient.py) gives the binary words and the
# carry from word 15 into each unary cell, with the block in that place.
#
# Readback. Every unit source is a reference of cell unit_source, as in the
# array, and its GDS property 1 holds the bit of its source as a decimal
# string. Dummies are references of unit_dummy.

import argparse
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "layout"))

import unary_array as array  # noqa: E402
from dac8 import MeasureError  # noqa: E402
from dac8 import gradient  # noqa: E402
from dac8.binary import binary_dnl  # noqa: E402
from unary_array import (DIFF_HALF_X, DIFF_HALF_Y, MET1, MET1_LABEL, MET2, MET2_LABEL, UNIT_PITCH_X,  # noqa: E402
                         UNIT_PITCH_Y, VIA, box)

UNITS = (1, 2, 4, 8)

# rows of each source's units in the order they are taken, in pairs about row 7
# with wide and close pairs mixed, so a bowl also moves the sources alike
ROWS = ((7,), (2, 12), (1, 5, 9, 13), (0, 3, 4, 6, 8, 10, 11, 14))
SLOTS = 15

# cascode W of each bit, L 1: the unary cascode's 3.92 uA/um, so every cascode has its vdsat
CASCODE_WIDTHS = (1.0, 2.0, 4.0, 8.0)
CASCODE_GAP = array.CASCODE_Y - 3 * UNIT_PITCH_Y
CASCODE_IMPLANT = (-1.9, 1.1)

# met2 tracks of node S, bit 3 nearest the units
TRACK_X = (5.1, 4.4, 3.7, 3.0)
TRACK_HALF = 0.2

# bias straps over the left dummies, AVSS frame
STRAP_X = -UNIT_PITCH_X
FRAME_SIDE = 2.0

LINEAR = ("x", "y", "diagonal")


def placement(units=UNITS):
    """Rows of each source's units and the active-column rows left to dummies."""
    if len(units) != len(ROWS):
        raise SystemExit(f"UNITS {units} needs one count for each of the {len(ROWS)} bits")
    taken = []
    for bit, (count, rows) in enumerate(zip(units, ROWS)):
        if not 1 <= count <= len(rows):
            raise SystemExit(f"bit {bit} has {count} units, its rows hold 1 to {len(rows)}")
        taken.append(rows[:count])
    free = sorted(set(range(SLOTS)) - {row for rows in taken for row in rows})
    return taken, free


def cascode_rows():
    top_dummy = SLOTS * UNIT_PITCH_Y
    return [top_dummy + CASCODE_GAP + (3 - bit) * UNIT_PITCH_Y for bit in range(4)]


def block_bounds():
    """Outer edges of the diffusion, dummies and cascodes included."""
    left = -UNIT_PITCH_X - DIFF_HALF_X
    top = cascode_rows()[0] + 0.79
    return left, -UNIT_PITCH_Y - DIFF_HALF_Y, -left, top


def unit_centres(units=UNITS):
    """Gate centres of each source's units, in the block's own coordinates."""
    taken, _ = placement(units)
    return [np.array([(0.0, row * UNIT_PITCH_Y) for row in rows]) for rows in taken]


def beside_array(units=UNITS):
    """Unit centres of each source moved to the array's coordinates, block at the array's right edge."""
    _, array_outer = array.ring_edges(array.array_bounds())
    _, outer = array.ring_edges(block_bounds())
    shift = np.array([array_outer[2] - outer[0],
                      (array_outer[1] + array_outer[3]) / 2 - (outer[1] + outer[3]) / 2])
    return [centres + shift for centres in unit_centres(units)]


def gradient_dnl(cells, sources, kind):
    """Binary DNL under a 1% linear gradient, normalised across the unary cells as in the array bench.

    cells maps ring index to the (16, 2) unit centres of each unary cell, and
    sources lists the unit centres of bits 0 to 3. The gradient reaches past
    the cells' extreme centroids at the same slope.
    """
    if kind not in LINEAR:
        raise MeasureError(f"kind {kind!r} is not one of {', '.join(LINEAR)}")
    if not isinstance(cells, dict) or sorted(cells) != list(range(gradient.RING)):
        raise MeasureError(f"cells must map ring indices 0 to {gradient.RING - 1} to unit centres")
    units = [np.asarray(cells[index], dtype=float) for index in range(gradient.RING)]
    if any(cell.shape != (gradient.UNITS, 2) or not np.all(np.isfinite(cell)) for cell in units):
        raise MeasureError(f"every cell needs {gradient.UNITS} finite unit centres")
    units = np.array(units)
    bits = [np.asarray(centres, dtype=float).reshape(-1, 2) for centres in sources]
    if len(bits) != 4 or any(len(centres) == 0 or not np.all(np.isfinite(centres)) for centres in bits):
        raise MeasureError("sources must give finite unit centres for each of the 4 bits")

    # slope of the gradient from the cells' centroids
    centroids = units.mean(axis=1)
    low, high = centroids.min(axis=0), centroids.max(axis=0)
    direction = {"x": np.array([1.0, 0.0]), "y": np.array([0.0, 1.0]), "diagonal": high - low}[kind]
    ends = centroids @ direction
    span = ends.max() - ends.min()
    if not span > 0:
        raise MeasureError(f"the cell centroids do not spread along {kind}")

    def current(points):
        return float(np.sum(1.0 + gradient.AMPLITUDE * (points @ direction - (ends.max() + ends.min()) / 2) / span))

    cell_currents = np.array([current(cell) for cell in units])
    bit_currents = [current(centres) for centres in bits]
    words = np.array([sum(bit_currents[bit] for bit in range(4) if word >> bit & 1) for word in range(16)])
    return binary_dnl(words, cell_currents)


def build(units, path):
    taken, free = placement(units)
    library = gdstk.Library("dac8", unit=1e-6, precision=1e-9)
    unit = array.unit_cell("unit_source", dummy=False)
    dummy = array.unit_cell("unit_dummy", dummy=True)
    cascodes = [array.cascode_cell(f"cascode_w{width:g}", width, CASCODE_IMPLANT) for width in CASCODE_WIDTHS]
    top = gdstk.Cell("binary_sources")
    for cell in [unit, dummy] + cascodes + [top]:
        library.add(cell)
    rows_y = [row * UNIT_PITCH_Y for row in range(SLOTS)]
    dummy_rows = (-UNIT_PITCH_Y, SLOTS * UNIT_PITCH_Y)

    # place each source's units in the centre column
    for bit, rows in enumerate(taken):
        for row in rows:
            reference = gdstk.Reference(unit, (0.0, rows_y[row]))
            reference.set_gds_property(gradient.RING_PROPERTY, str(bit))
            top.add(reference)

    # surround them with dummies
    dummies = [(0.0, rows_y[row]) for row in free]
    dummies += [(x, y) for y in rows_y for x in (-UNIT_PITCH_X, UNIT_PITCH_X)]
    dummies += [(x, y) for y in dummy_rows for x in (-UNIT_PITCH_X, 0.0, UNIT_PITCH_X)]
    for centre in dummies:
        top.add(gdstk.Reference(dummy, centre))

    # place the cascodes above, bit 3 lowest
    cascode_y = cascode_rows()
    for bit, cascode in enumerate(cascodes):
        top.add(gdstk.Reference(cascode, (0.0, cascode_y[bit])))

    # join each source's drains to its cascode's source on a met2 track
    for bit, rows in enumerate(taken):
        x = TRACK_X[bit]
        half = CASCODE_WIDTHS[bit] / 2
        for row in rows:
            y = rows_y[row]
            box(top, MET1, 2.025, y + 0.35, x + TRACK_HALF, y + 0.75)
            box(top, VIA, x - 0.075, y + 0.475, x + 0.075, y + 0.625)
        y = cascode_y[bit]
        if x + TRACK_HALF > half - 0.1:
            box(top, MET1, half - 0.1, y - 0.785, x + TRACK_HALF, y - 0.495)
        box(top, VIA, x - 0.075, y - 0.715, x + 0.075, y - 0.565)
        box(top, MET2, x - TRACK_HALF, rows_y[min(rows)] + 0.25, x + TRACK_HALF, y - 0.34)

        # label node A on the cascode drain
        top.add(gdstk.Label(f"A_{bit}", (0.0, y + 0.64), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    # tap the substrate and mesh AVSS as in the array
    inner, outer = array.ring_edges(block_bounds())
    array.tap_ring(top, inner, outer)
    array.avss_mesh(top, sorted(rows_y + list(dummy_rows)), [0.0], inner, outer, FRAME_SIDE)

    # run VBN on every unit row, strapped on met2 over the left dummies
    for y in rows_y:
        box(top, MET1, -1.5 * UNIT_PITCH_X, y + 1.13, 1.5 * UNIT_PITCH_X, y + 1.42)
        box(top, VIA, STRAP_X - 0.075, y + 1.2, STRAP_X + 0.075, y + 1.35)
    box(top, MET2, STRAP_X - 0.25, rows_y[0] + 0.975, STRAP_X + 0.25, rows_y[-1] + 1.575)
    top.add(gdstk.Label("VBN", (STRAP_X, rows_y[0] + 1.275), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    # run VCN through every cascode gate, strapped on met2 at the same x
    for bit, y in enumerate(cascode_y):
        box(top, MET1, STRAP_X - 0.25, y - 0.2, CASCODE_WIDTHS[bit] / 2 + 0.39, y + 0.2)
        box(top, VIA, STRAP_X - 0.075, y - 0.075, STRAP_X + 0.075, y + 0.075)
    box(top, MET2, STRAP_X - 0.25, cascode_y[-1] - 0.3, STRAP_X + 0.25, cascode_y[0] + 0.3)
    top.add(gdstk.Label("VCN", (STRAP_X, cascode_y[-1]), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"wrote {path}: {sum(len(rows) for rows in taken)} unit sources, {len(dummies)} dummies, "
          f"{outer[2] - outer[0]:.2f} x {outer[3] - outer[1]:.2f} um")


def report_gradient(units):
    """Print the binary DNL under each linear gradient, block beside the array."""
    cells = array.positions_of(array.ORDER)
    sources = beside_array(units)
    for kind in LINEAR:
        result = gradient_dnl(cells, sources, kind)
        print(f"1% gradient along {kind}: words {np.max(np.abs(result.word_dnl)):.3f} LSB, "
              f"carry {result.carry_dnl.min():+.3f} to {result.carry_dnl.max():+.3f} LSB, "
              f"worst {result.worst:+.3f} LSB ({result.where})")


def main():
    parser = argparse.ArgumentParser(description="Draw the binary current sources")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / "binary_sources.gds")
    arguments = parser.parse_args()
    print("units of bits 0 to 3: " + " ".join(str(count) for count in UNITS))
    build(UNITS, arguments.out)
    report_gradient(UNITS)


if __name__ == "__main__":
    main()
