"""Tests of the ring linearity and the array readback"""

import subprocess
import sys

import gdstk
import numpy as np
import pytest

from dac8 import MeasureError
from dac8.gradient import (KINDS, RING_PROPERTY, UNIT_CELL, cell_currents, gradient_figures, read_unit_positions,
                           ring_inl_lsb, row_order)

from conftest import ROOT

LAYOUT = ROOT / "layout" / "unary_array.py"


def grid_positions(order=range(16), spread=0.0):
    """Unit centres on a square grid of pitch 1, ring index k in slot order[k] = 4 row + column."""
    offsets = spread * np.array([(column - 1.5, row - 1.5) for row in range(4) for column in range(4)])
    return {index: np.array(divmod(slot, 4)[::-1], dtype=float) + offsets for index, slot in enumerate(order)}


def write_array(path, counts=None, properties=None, top="unary_array", array_at=None):
    library = gdstk.Library()
    unit = gdstk.Cell(UNIT_CELL)
    unit.add(gdstk.rectangle((-2, -1), (2, 1), layer=65, datatype=20))
    cell = gdstk.Cell(top)
    library.add(unit, cell)
    counts = counts or {}
    properties = properties or {}
    for index in range(16):
        for number in range(counts.get(index, 16)):
            origin = (20.0 * (index % 4) + 5.0 * (number % 4), 15.0 * (index // 4) + 3.0 * (number // 4))
            reference = gdstk.Reference(unit, origin)
            value = properties.get(index, str(index))
            if value is not None:
                reference.set_gds_property(RING_PROPERTY, value)
            cell.add(reference)
    if array_at is not None:
        cell.add(gdstk.Reference(unit, array_at, columns=2, rows=1, spacing=(5, 0)))
    library.write_gds(str(path))
    return path


# ring_inl_lsb

def test_equal_cells_read_zero():
    figure = ring_inl_lsb(np.full(16, 62.75e-6))
    assert figure.inl_lsb == pytest.approx(0.0, abs=1e-12)


def test_one_cell_one_lsb_high():
    # runs that start at the high cell (or end just before it) read 14/15 of its error,
    # in an LSB that the error itself raises by 1/256
    currents = np.ones(16)
    currents[5] += 1 / 16
    figure = ring_inl_lsb(currents)
    assert figure.inl_lsb == pytest.approx((14 / 15) / (257 / 256), rel=1e-9)
    assert figure.start in (5, 7)


@pytest.mark.parametrize("large, small", [(2, 10), (10, 2)])
def test_worst_start_follows_the_larger_error(large, small):
    # level 1 of the start at the large cell reads 14/15 of it less 1/15 of the small one
    currents = np.ones(16)
    currents[large] += 1 / 16
    currents[small] += 1 / 32
    figure = ring_inl_lsb(currents)
    assert figure.inl_lsb == pytest.approx(16 * (27 / 480) / (1 + 3 / 512), rel=1e-9)
    assert figure.start in (large, (large + 2) % 16)


@pytest.mark.parametrize("currents", [np.ones(15), np.ones((4, 4)), [1.0] * 15 + [float("nan")],
                                      ["a"] * 16, np.zeros(16), -np.ones(16)])
def test_bad_currents_fail(currents):
    with pytest.raises(MeasureError):
        ring_inl_lsb(currents)


# cell_currents

def test_row_order_along_x_reads_the_hand_figure():
    # columns at -1.5, -0.5, 0.5, 1.5 times 1%/3; the worst run (start 2, two cells)
    # sits 29/15 of that step from the end-point line
    figure = ring_inl_lsb(cell_currents(grid_positions(), "x"))
    assert figure.inl_lsb == pytest.approx(16 * (29 / 15) * (0.01 / 3), rel=1e-9)


def test_gradients_span_one_percent_between_extreme_cells():
    currents = cell_currents(grid_positions(spread=0.2), "x")
    assert currents[0] == pytest.approx(0.995)
    assert currents[3] == pytest.approx(1.005)
    currents = cell_currents(grid_positions(spread=0.2), "y")
    assert currents[0] == pytest.approx(0.995)
    assert currents[15] == pytest.approx(1.005)
    currents = cell_currents(grid_positions(), "diagonal")
    assert currents[0] == pytest.approx(0.995)
    assert currents[15] == pytest.approx(1.005)
    assert currents[3] == pytest.approx(1.0)


def test_bowl_is_one_percent_from_centre_to_corner():
    currents = cell_currents(grid_positions(), "bowl")
    assert currents[[0, 3, 12, 15]] == pytest.approx(1.01)
    assert currents[[5, 6, 9, 10]] == pytest.approx(1.0 + 0.01 * 0.5 / 4.5)


def test_mirrored_array_reads_the_same_magnitude():
    order = list(np.random.default_rng(3).permutation(16))
    positions = grid_positions(order, spread=0.2)
    mirrored = {index: units * [-1.0, 1.0] for index, units in positions.items()}
    for kind in ("x", "y", "bowl"):
        assert ring_inl_lsb(cell_currents(mirrored, kind)).inl_lsb == pytest.approx(
            ring_inl_lsb(cell_currents(positions, kind)).inl_lsb, rel=1e-9)
    flipped = ring_inl_lsb(2.0 - cell_currents(positions, "x"))
    assert flipped.inl_lsb == pytest.approx(ring_inl_lsb(cell_currents(positions, "x")).inl_lsb, rel=1e-9)


def test_bad_positions_fail():
    positions = grid_positions()
    with pytest.raises(MeasureError):
        cell_currents(positions, "z")
    del positions[7]
    with pytest.raises(MeasureError):
        cell_currents(positions, "x")
    positions = grid_positions()
    positions[3] = positions[3][:15]
    with pytest.raises(MeasureError):
        cell_currents(positions, "bowl")


# row_order

def test_row_order_reassigns_the_slots():
    order = list(np.random.default_rng(5).permutation(16))
    rows = row_order(grid_positions(order, spread=0.2))
    for index in range(16):
        assert rows[index].mean(axis=0) == pytest.approx([index % 4, index // 4])


# read_unit_positions

def test_readback_of_a_written_array(tmp_path):
    positions = read_unit_positions(write_array(tmp_path / "array.gds"))
    assert sorted(positions) == list(range(16))
    assert positions[6].shape == (16, 2)
    assert positions[6][5] == pytest.approx([40.0 + 5.0, 15.0 + 3.0])


@pytest.mark.parametrize("change", [{"counts": {4: 15}}, {"counts": {4: 17}}, {"properties": {9: None}},
                                    {"properties": {9: "nine"}}, {"properties": {9: "16"}},
                                    {"top": "other"}, {"array_at": (500.0, 0.0)}])
def test_readback_refuses_a_wrong_array(tmp_path, change):
    path = write_array(tmp_path / "array.gds", **change)
    with pytest.raises(MeasureError):
        read_unit_positions(path)


def test_readback_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        read_unit_positions(tmp_path / "missing.gds")
    (tmp_path / "text.gds").write_text("not a stream\n")
    with pytest.raises(MeasureError):
        read_unit_positions(tmp_path / "text.gds")
    stream = write_array(tmp_path / "array.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(stream[:len(stream) // 2])
    with pytest.raises(MeasureError):
        read_unit_positions(tmp_path / "cut.gds")


# drawn array

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "unary_array.gds"
    subprocess.run([sys.executable, str(LAYOUT), "--out", str(path)], check=True)
    return read_unit_positions(path)


def test_drawn_order_beats_row_order(drawn):
    figures = gradient_figures(drawn)
    rows = gradient_figures(row_order(drawn))
    for kind in KINDS:
        print(f"{kind}: drawn {figures[kind].inl_lsb:.3f} LSB, row order {rows[kind].inl_lsb:.3f} LSB")
        assert figures[kind].inl_lsb < rows[kind].inl_lsb


def test_drawn_row_order_along_x(drawn):
    # a line through the full 16-cell sum would read 0.107 here
    assert gradient_figures(row_order(drawn))["x"].inl_lsb == pytest.approx(0.1031, abs=0.002)
