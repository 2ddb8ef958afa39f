#!/usr/bin/env python3
# Unary current-source array
#
# Ring order. ORDER[k] is the grid slot of ring index k (cell Xk, port A_k),
# with slot = 4 row + column, row 0 at the bottom and column 0 at the left.
# It is written by `python3 layout/unary_array.py --search`, which starts
# from 100 random permutations (seed 1), improves each by the best swap of two
# cells until no swap helps (at most 60 swaps), and keeps the order whose
# largest ratio to row order over the four figures is least. Each figure is
# the end-point INL of the unary levels 0 to 15 (runs of 0 to 15 consecutive
# cells from a start position, wrapping round), worst of the 16 starts, in LSB
# of 1/16 of the mean cell. Every unit carries 1 + 0.01 g, where g runs from
# -0.5 to +0.5 between the extreme cell centroids along x, y or the diagonal
# of the array, or is (r / r_corner)^2 for the bowl, with r measured from the
# array's centre, from the drawn unit centres (python/dac8/gradient.py). With
# this definition the quadrant pattern reads 0.26 LSB along x and row order
# 0.10 LSB. A line through the full 16-cell sum in place of the end points
# reads 0.27 and 0.11.
#
# | Order | x | y | diagonal | bowl |
# |---|---|---|---|---|
# | searched | 0.078 | 0.128 | 0.082 | 0.094 |
# | row by row | 0.103 | 0.412 | 0.184 | 0.217 |
# | quadrant cross-linear | 0.256 | 0.156 | 0.181 | 0.138 |
#
# Drawn order (ring index in each slot, top row first):
#
#     5   3  14   8
#     1  15  10  12
#     9   7   2   4
#    13  11   6   0
#
# Readback. Every unit source is a reference of cell unit_source placed in
# the top cell without rotation, with its origin at the centre of the gate.
# Its GDS property 1 holds the ring index as a decimal string. Dummies are
# references of unit_dummy and carry no property.
#
# AVSS. Each unit row's metal 1 rail climbs to a metal 3 stripe through a
# via stack beside every unit, and the stripes end on a metal 3 frame over the
# tap ring that carries the AVSS pin on all four sides. Metal 3 stays clear
# over every cascode row and metal 4 is unused, so each A_k can be taken up
# later through a via stack on its cascode's drain.

import argparse
import re
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from dac8 import gradient  # noqa: E402

ORDER = (3, 8, 6, 13, 7, 12, 2, 5, 15, 4, 10, 1, 11, 0, 14, 9)

# GDS layers from the calma lines of the kit's Magic technology file
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)

# Grid in um. Unit tiles abut, so their implant merges into one block.
UNIT_PITCH_X = 4.9
UNIT_PITCH_Y = 3.0
CELL_PITCH_X = 21.5
CELL_PITCH_Y = 14.3
CASCODE_Y = 11.9
SIDE = 4
TAP_WIDTH = 0.6
TAP_GAP = 0.81
DIFF_HALF_X = 2.29
DIFF_HALF_Y = 1.0
GRID = 0.005

# AVSS rail and met3 stripe, in um from a unit row's gate centre. The stripe
# stops over 0.5 um short of the cascode drain below a cell's first row, which
# leaves room for an A_k via stack there.
RAIL = (-0.95, -0.55)
STRIPE = (-1.05, 0.45)

# AVSS via stacks and met3 frame
PAD_HALF = 1.8
FRAME = 0.8
ARRAY_FRAME_SIDE = 4.4

ROW_TABLE = re.compile(r"^# \| Order \|.*?\n(?=#\n)", re.S | re.M)
GRID_TABLE = re.compile(r"^# Drawn order \(.*?\n#\n(?:#  .*\n)*", re.M)
ORDER_LINE = re.compile(r"^ORDER = .*$", re.M)


def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """Square cuts on a pitch, centred in the box, as many as fit."""
    count_x = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    count_y = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    start_x = (x0 + x1 - (count_x - 1) * pitch - size) / 2
    start_y = (y0 + y1 - (count_y - 1) * pitch - size) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = on_grid(start_x + i * pitch)
            y = on_grid(start_y + j * pitch)
            box(cell, layer, x, y, x + size, y + size)


def unit_cell(name, dummy):
    """Unit source nfet W 2 L 4, origin at the gate centre, source left and drain right."""
    cell = gdstk.Cell(name)
    box(cell, DIFF, -DIFF_HALF_X, -DIFF_HALF_Y, DIFF_HALF_X, DIFF_HALF_Y)
    box(cell, NSDM, -UNIT_PITCH_X / 2, -UNIT_PITCH_Y / 2, UNIT_PITCH_X / 2, UNIT_PITCH_Y / 2)
    box(cell, POLY, -2.0, -1.13, 2.0, 1.44)

    # contact the source and drain
    for side in (-1, 1):
        x0, x1 = sorted((side * 2.055, side * 2.225))
        cuts(cell, LICON, x0, -0.94, x1, 0.94, 0.17, 0.34)

    # contact the gate above the channel
    for x in (-1.5, -0.5, 0.5, 1.5):
        box(cell, LICON, x - 0.085, 1.19, x + 0.085, 1.36)
    box(cell, NPC, -1.785, 1.09, 1.785, 1.46)

    if dummy:
        # tie gate, source and drain together on li, to AVSS on the source
        box(cell, LI, -2.255, -1.015, -2.025, 1.39)
        box(cell, LI, 2.025, -1.015, 2.255, 1.39)
        box(cell, LI, -2.255, 1.16, 2.255, 1.39)
    else:
        box(cell, LI, -2.255, -1.015, -2.025, 1.015)
        box(cell, LI, 2.025, -1.015, 2.255, 1.015)
        box(cell, LI, -1.665, 1.16, 1.665, 1.39)
        box(cell, MCON, 2.055, 0.465, 2.225, 0.635)
        box(cell, MET1, 2.025, 0.35, 2.255, 0.75)
        for x in (-1.5, -0.5, 0.5, 1.5):
            box(cell, MCON, x - 0.085, 1.19, x + 0.085, 1.36)
        box(cell, MET1, -1.615, 1.13, 1.615, 1.42)
    box(cell, MCON, -2.225, -0.835, -2.055, -0.665)
    box(cell, MET1, -2.255, -0.95, -2.025, -0.55)
    return cell


def cascode_cell(name="cascode", width=16.0, implant=(3.5 * UNIT_PITCH_Y - CASCODE_Y,
                                                    CELL_PITCH_Y - UNIT_PITCH_Y / 2 - CASCODE_Y)):
    """Cascode nfet W width L 1, origin at the gate centre, source below and drain above."""
    cell = gdstk.Cell(name)
    half = width / 2
    box(cell, DIFF, -half, -0.79, half, 0.79)
    box(cell, NSDM, -half - 1.8, implant[0], half + 1.8, implant[1])
    box(cell, POLY, -half - 0.44, -0.5, half + 0.44, 0.5)

    # contact the source and drain strips, mcons clear of the centre where there is room
    steps = int((half - 0.4) / 1.5 + 1e-9)
    mcons = [step * 1.5 for step in range(-steps, steps + 1) if step] or [0.0]
    for side in (-1, 1):
        y0, y1 = sorted((side * 0.555, side * 0.725))
        cuts(cell, LICON, -half + 0.095, y0, half - 0.095, y1, 0.17, 0.34)
        box(cell, LI, -half + 0.095, y0 - 0.08, half - 0.095, y1 + 0.08)
        for x in mcons:
            box(cell, MCON, x - 0.085, y0, x + 0.085, y1)
        box(cell, MET1, -half + 0.1, y0 - 0.06, half - 0.1, y1 + 0.06)

    # contact the gate at both ends
    for side in (-1, 1):
        x0, x1 = sorted((side * (half + 0.19), side * (half + 0.36)))
        for y in (-0.2, 0.2):
            box(cell, LICON, x0, y - 0.085, x1, y + 0.085)
        box(cell, NPC, x0 - 0.1, -0.385, x1 + 0.1, 0.385)
        box(cell, LI, x0 - 0.08, -0.315, x1 + 0.08, 0.315)
        box(cell, MCON, x0, -0.085, x1, 0.085)
        box(cell, MET1, x0 - 0.03, -0.2, x1 + 0.03, 0.2)
    return cell


def slot_origin(slot):
    row, column = divmod(slot, SIDE)
    return column * CELL_PITCH_X, row * CELL_PITCH_Y


def slot_units(slot):
    """Gate centres of the sixteen unit sources of one grid slot."""
    x, y = slot_origin(slot)
    return np.array([(x + (column - 1.5) * UNIT_PITCH_X, y + row * UNIT_PITCH_Y)
                     for row in range(SIDE) for column in range(SIDE)])


def positions_of(order):
    return {index: slot_units(slot) for index, slot in enumerate(order)}


def quadrant_order():
    """Same cross-linear order in each 2 x 2 quadrant, the ring going round the quadrants."""
    quadrants = ((0, 0), (0, 1), (1, 1), (1, 0))
    inner = ((0, 0), (1, 1), (0, 1), (1, 0))
    order = []
    for index in range(16):
        quadrant_row, quadrant_column = quadrants[index % 4]
        row, column = inner[index // 4]
        order.append((2 * quadrant_row + row) * SIDE + 2 * quadrant_column + column)
    return tuple(order)


def figures(order):
    return {kind: figure.inl_lsb for kind, figure in gradient.gradient_figures(positions_of(order)).items()}


def search(starts=100, seed=1, swaps=60):
    """Random starts, each improved by the best swap of two cells until none helps."""
    slot_currents = {kind: gradient.cell_currents(positions_of(range(16)), kind) for kind in gradient.KINDS}
    reference = figures(range(16))

    def cost(order):
        ratios = [gradient.ring_inl_lsb(slot_currents[kind][list(order)]).inl_lsb / reference[kind]
                  for kind in gradient.KINDS]
        return max(ratios), sum(ratios)

    rng = np.random.default_rng(seed)
    best_order, best_cost = None, None
    for start in range(starts):
        order = list(rng.permutation(16))
        current = cost(order)
        for _ in range(swaps):
            trials = []
            for i in range(16):
                for j in range(i + 1, 16):
                    trial = order.copy()
                    trial[i], trial[j] = trial[j], trial[i]
                    trials.append((cost(trial), trial))
            trial_cost, trial = min(trials, key=lambda item: item[0])
            if trial_cost >= current:
                break
            order, current = trial, trial_cost
        if best_cost is None or current < best_cost:
            best_order, best_cost = order, current
            print(f"start {start}: worst ratio to row order {current[0]:.3f}", flush=True)
    return tuple(int(slot) for slot in best_order)


def write_search_result(order):
    """Put the order and its table into this script."""
    rows = [("searched", order), ("row by row", tuple(range(16))), ("quadrant cross-linear", quadrant_order())]
    table = "# | Order | x | y | diagonal | bowl |\n# |---|---|---|---|---|\n"
    for name, candidate in rows:
        values = figures(candidate)
        table += f"# | {name} | " + " | ".join(f"{values[kind]:.3f}" for kind in gradient.KINDS) + " |\n"
        print(f"{name}: " + ", ".join(f"{kind} {values[kind]:.3f}" for kind in gradient.KINDS))
    ring = {slot: index for index, slot in enumerate(order)}
    grid = "# Drawn order (ring index in each slot, top row first):\n#\n"
    for row in reversed(range(SIDE)):
        grid += "#  " + "".join(f"{ring[row * SIDE + column]:4d}" for column in range(SIDE)) + "\n"

    path = Path(__file__)
    text = path.read_text()
    text = ROW_TABLE.sub(lambda _: table, text, count=1)
    text = GRID_TABLE.sub(lambda _: grid, text, count=1)
    text = ORDER_LINE.sub(f"ORDER = {order}", text, count=1)
    path.write_text(text)
    print(f"wrote ORDER = {order} into {path}")


def array_bounds():
    """Outer edges of the diffusion, dummies included."""
    left = -2.5 * UNIT_PITCH_X - DIFF_HALF_X
    right = (SIDE - 1) * CELL_PITCH_X + 2.5 * UNIT_PITCH_X + DIFF_HALF_X
    bottom = -UNIT_PITCH_Y - DIFF_HALF_Y
    top = SIDE * CELL_PITCH_Y + DIFF_HALF_Y
    return left, bottom, right, top


def ring_edges(bounds):
    """Inner and outer edges of the tap ring around the given diffusion edges."""
    left, bottom, right, top = bounds
    inner = (left - TAP_GAP, bottom - TAP_GAP, right + TAP_GAP, top + TAP_GAP)
    outer = (inner[0] - TAP_WIDTH, inner[1] - TAP_WIDTH, inner[2] + TAP_WIDTH, inner[3] + TAP_WIDTH)
    return inner, outer


def ring_sides(inner, outer):
    """Bottom, top, left and right pieces of the ring."""
    return ((outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
            (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3]))


def tap_ring(cell, inner, outer):
    """Substrate tap ring on tap, li, met1 and met2, with cuts up to met2 and via2 cuts for the frame."""
    sides = ring_sides(inner, outer)
    for x0, y0, x1, y1 in sides:
        for layer in (TAP, LI, MET1, MET2):
            box(cell, layer, x0, y0, x1, y1)
        box(cell, PSDM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    for x0, y0, x1, y1 in sides[:2]:
        cuts(cell, LICON, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, 0.17, 0.5)
        for layer, size in ((MCON, 0.17), (VIA, 0.15), (VIA2, 0.2)):
            cuts(cell, layer, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2, size, 1.0)
    for x0, y0, x1, y1 in sides[2:]:
        cuts(cell, LICON, x0 + 0.2, y0 + 0.3, x1 - 0.2, y1 - 0.3, 0.17, 0.5)
        for layer, size in ((MCON, 0.17), (VIA, 0.15), (VIA2, 0.2)):
            cuts(cell, layer, x0 + 0.2, y0 + 0.5, x1 - 0.2, y1 - 0.5, size, 1.0)


def avss_mesh(cell, rows, pads, inner, outer, frame_side):
    """AVSS rails under every unit row, each stacked up to a met3 stripe at every pad, and the met3 frame."""
    for y in rows:
        box(cell, MET1, inner[0], y + RAIL[0], inner[2], y + RAIL[1])
        box(cell, MET3, outer[0], y + STRIPE[0], outer[2], y + STRIPE[1])

        # stack the rail up to its stripe
        for x in pads:
            x0, y0, x1, y1 = x - PAD_HALF, y + RAIL[0], x + PAD_HALF, y + RAIL[1]
            box(cell, MET2, x0, y0, x1, y1)
            cuts(cell, VIA, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.15, 0.4)
            cuts(cell, VIA2, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.2, 0.4)

    # frame over the tap ring, pinned on every side
    box(cell, MET3, outer[0], outer[1], outer[2], outer[1] + FRAME)
    box(cell, MET3, outer[0], outer[3] - FRAME, outer[2], outer[3])
    box(cell, MET3, outer[0], outer[1], outer[0] + frame_side, outer[3])
    box(cell, MET3, outer[2] - frame_side, outer[1], outer[2], outer[3])
    middle_x = (outer[0] + outer[2]) / 2
    middle_y = (outer[1] + outer[3]) / 2
    for x, y in ((outer[0] + frame_side / 2, middle_y), (outer[2] - frame_side / 2, middle_y),
                 (middle_x, outer[1] + FRAME / 2), (middle_x, outer[3] - FRAME / 2)):
        cell.add(gdstk.Label("AVSS", (x, y), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))


def build(order, path):
    if sorted(order) != list(range(16)):
        raise SystemExit(f"ORDER {order} is not a permutation of the 16 slots")
    library = gdstk.Library("dac8", unit=1e-6, precision=1e-9)
    unit = unit_cell("unit_source", dummy=False)
    dummy = unit_cell("unit_dummy", dummy=True)
    cascode = cascode_cell()
    top = gdstk.Cell("unary_array")
    for cell in (unit, dummy, cascode, top):
        library.add(cell)

    unit_rows = [row * CELL_PITCH_Y + unit_row * UNIT_PITCH_Y for row in range(SIDE) for unit_row in range(SIDE)]

    # place the cells in ring order
    for index, slot in enumerate(order):
        x, y = slot_origin(slot)
        for centre in slot_units(slot):
            reference = gdstk.Reference(unit, tuple(centre))
            reference.set_gds_property(gradient.RING_PROPERTY, str(index))
            top.add(reference)
        top.add(gdstk.Reference(cascode, (x, y + CASCODE_Y)))

        # join the drains and the cascode source (node S) on met2
        for row in range(SIDE):
            track = y + row * UNIT_PITCH_Y
            box(top, MET1, x - 5.6, track + 0.35, x + 9.75, track + 0.75)
            box(top, VIA, x - 0.075, track + 0.475, x + 0.075, track + 0.625)
        box(top, MET1, x - 7.9, y + CASCODE_Y - 0.785, x + 7.9, y + CASCODE_Y - 0.495)
        box(top, VIA, x - 0.075, y + CASCODE_Y - 0.715, x + 0.075, y + CASCODE_Y - 0.565)
        box(top, MET2, x - 0.25, y + 0.25, x + 0.25, y + CASCODE_Y - 0.34)

        # label node A on the cascode drain
        box(top, MET1, x - 7.9, y + CASCODE_Y + 0.495, x + 7.9, y + CASCODE_Y + 0.785)
        top.add(gdstk.Label(f"A_{index}", (x, y + CASCODE_Y + 0.64), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    # place the dummy ring
    columns = [slot_origin(column)[0] + (unit_column - 1.5) * UNIT_PITCH_X
               for column in range(SIDE) for unit_column in range(SIDE)]
    left_dummy = columns[0] - UNIT_PITCH_X
    right_dummy = columns[-1] + UNIT_PITCH_X
    dummy_rows = (-UNIT_PITCH_Y, SIDE * CELL_PITCH_Y)
    dummies = [(x, y) for y in dummy_rows for x in [left_dummy] + columns + [right_dummy]]
    dummies += [(x, y) for y in unit_rows for x in (left_dummy, right_dummy)]
    for centre in dummies:
        top.add(gdstk.Reference(dummy, centre))

    # tap the substrate with a ring and a strip between cell columns
    inner, outer = ring_edges(array_bounds())
    tap_ring(top, inner, outer)
    strips = [(column + 0.5) * CELL_PITCH_X for column in range(SIDE - 1)]
    for x in strips:
        box(top, TAP, x - TAP_WIDTH / 2, inner[1], x + TAP_WIDTH / 2, inner[3])
        box(top, PSDM, x - TAP_WIDTH / 2 - 0.2, inner[1], x + TAP_WIDTH / 2 + 0.2, inner[3])
        cuts(top, LICON, x - 0.085, inner[1] + 0.3, x + 0.085, inner[3] - 0.3, 0.17, 0.5)
        box(top, LI, x - 0.165, inner[1], x + 0.165, inner[3])

    # mesh AVSS over every row, with a via stack at every unit column
    rows = sorted(unit_rows + list(dummy_rows))
    avss_mesh(top, rows, [left_dummy] + columns + [right_dummy], inner, outer, ARRAY_FRAME_SIDE)

    # tie the tap strips to every rail and strap them on met2
    for y in rows:
        for x in strips:
            box(top, MCON, x - 0.165, y - 0.835, x + 0.005, y - 0.665)
            box(top, VIA, x + 0.05, y - 0.825, x + 0.2, y - 0.675)
            cuts(top, VIA2, x - 0.1, y - 0.4, x + 0.1, y + 0.2, 0.2, 0.4)
    for x in strips:
        box(top, MET2, x - 0.3, outer[1], x + 0.3, outer[3])

    # run VBN on every unit row, strapped on met2 in each cell column
    track_left = left_dummy - UNIT_PITCH_X / 2
    track_right = right_dummy + UNIT_PITCH_X / 2
    for y in unit_rows:
        box(top, MET1, track_left, y + 1.13, track_right, y + 1.42)
    for column in range(SIDE):
        x = slot_origin(column)[0] - UNIT_PITCH_X
        box(top, MET2, x - 0.25, unit_rows[0] + 0.975, x + 0.25, unit_rows[-1] + 1.575)
        for y in unit_rows:
            box(top, VIA, x - 0.075, y + 1.2, x + 0.075, y + 1.35)
    top.add(gdstk.Label("VBN", (slot_origin(0)[0] - UNIT_PITCH_X, unit_rows[0] + 1.275),
                        layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    # run VCN on every cascode row, strapped on met2 in each cell column
    cascode_rows = [row * CELL_PITCH_Y + CASCODE_Y for row in range(SIDE)]
    for y in cascode_rows:
        box(top, MET1, -9.8, y - 0.2, slot_origin(SIDE - 1)[0] + 9.8, y + 0.2)
    for column in range(SIDE):
        x = slot_origin(column)[0] + UNIT_PITCH_X
        box(top, MET2, x - 0.25, cascode_rows[0] - 0.3, x + 0.25, cascode_rows[-1] + 0.3)
        for y in cascode_rows:
            box(top, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    top.add(gdstk.Label("VCN", (slot_origin(0)[0] + UNIT_PITCH_X, cascode_rows[0]),
                        layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"wrote {path}: {len(order) * 16} unit sources, {len(dummies)} dummies, "
          f"{outer[2] - outer[0]:.2f} x {outer[3] - outer[1]:.2f} um")


def main():
    parser = argparse.ArgumentParser(description="Draw the unary current-source array")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / "unary_array.gds")
    parser.add_argument("--search", action="store_true", help="search the ring order and write it into this script")
    arguments = parser.parse_args()
    if arguments.search:
        write_search_result(search())
        return
    print("ring order " + " ".join(str(slot) for slot in ORDER))
    build(ORDER, arguments.out)


if __name__ == "__main__":
    main()
