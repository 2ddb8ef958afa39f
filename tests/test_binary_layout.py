"""Tests of the binary sources' drawing and their DNL under a gradient"""

import sys

import gdstk
import numpy as np
import pytest

from dac8 import MeasureError
from dac8.gradient import RING_PROPERTY, UNIT_CELL

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import binary_sources  # noqa: E402
from binary_sources import gradient_dnl  # noqa: E402


def grid_cells():
    """Sixteen cells on a square grid of pitch 1, each with its units at one point."""
    return {index: np.tile(np.array(divmod(index, 4)[::-1], dtype=float), (16, 1)) for index in range(16)}


def sources_at(x, y):
    return [np.tile((x, y), (count, 1)) for count in (1, 2, 4, 8)]


# gradient_dnl

def test_sources_at_the_centre_read_only_the_cells_spread():
    # columns at -0.5, -1/6, 1/6 and 0.5 of 1%; the carry into a cell is 16 times its error
    result = gradient_dnl(grid_cells(), sources_at(1.5, 1.5), "x")
    assert result.lsb == pytest.approx(1.0)
    assert np.allclose(result.word_dnl, 0.0, atol=1e-12)
    assert result.carry_dnl[[0, 4, 8, 12]] == pytest.approx(-0.08)
    assert result.carry_dnl[[3, 7, 11, 15]] == pytest.approx(0.08)
    assert result.carry_dnl[1] == pytest.approx(-0.08 / 3)


@pytest.mark.parametrize("x, worst", [(4.5, -0.23), (-1.5, 0.23)])
def test_sources_one_span_out_carry_fifteen_percent(x, worst):
    # each unit carries 1% more (less), so word 15 stands 0.15 LSB high (low)
    result = gradient_dnl(grid_cells(), sources_at(x, 1.5), "x")
    assert result.word_dnl == pytest.approx(np.full(15, -np.sign(worst) * 0.01))
    assert result.worst == pytest.approx(worst)


def test_each_direction_reads_its_own_axis():
    cells = grid_cells()
    assert gradient_dnl(cells, sources_at(1.5, 4.5), "x").word_dnl == pytest.approx(np.zeros(15), abs=1e-12)
    assert gradient_dnl(cells, sources_at(1.5, 4.5), "y").word_dnl == pytest.approx(np.full(15, 0.01))
    assert gradient_dnl(cells, sources_at(4.5, 4.5), "diagonal").word_dnl == pytest.approx(np.full(15, 0.01))
    assert gradient_dnl(cells, sources_at(4.5, -1.5), "diagonal").word_dnl == pytest.approx(np.zeros(15), abs=1e-12)


def test_bad_inputs_fail():
    cells = grid_cells()
    with pytest.raises(MeasureError):
        gradient_dnl(cells, sources_at(0, 0), "bowl")
    with pytest.raises(MeasureError):
        gradient_dnl(cells, sources_at(0, 0)[:3], "x")
    with pytest.raises(MeasureError):
        gradient_dnl(cells, sources_at(0, 0)[:3] + [np.empty((0, 2))], "x")
    with pytest.raises(MeasureError):
        gradient_dnl(cells, sources_at(0, float("nan")), "y")
    del cells[5]
    with pytest.raises(MeasureError):
        gradient_dnl(cells, sources_at(0, 0), "x")
    cells = grid_cells()
    cells[5] = cells[5][:15]
    with pytest.raises(MeasureError):
        gradient_dnl(cells, sources_at(0, 0), "x")


# drawing

def drawn_units(path):
    top = next(cell for cell in gdstk.read_gds(str(path)).top_level() if cell.name == "binary_sources")
    bits, dummies = {}, 0
    for reference in top.references:
        if reference.cell.name == UNIT_CELL:
            bit = int(reference.get_gds_property(RING_PROPERTY).rstrip("\0"))
            bits.setdefault(bit, []).append(reference.origin)
        elif reference.cell.name == "unit_dummy":
            dummies += 1
    return {bit: np.array(origins) for bit, origins in bits.items()}, dummies


@pytest.mark.parametrize("units, dummies", [((1, 2, 4, 8), 36), ((1, 2, 4, 7), 37)])
def test_drawing_holds_each_source_about_the_centre_row(tmp_path, units, dummies):
    path = tmp_path / "binary_sources.gds"
    binary_sources.build(units, path)
    bits, drawn_dummies = drawn_units(path)
    assert {bit: len(origins) for bit, origins in bits.items()} == dict(enumerate(units))
    assert drawn_dummies == dummies
    for bit in range(3):
        assert bits[bit].mean(axis=0) == pytest.approx([0.0, 21.0])
    assert bits[3][:, 0] == pytest.approx(np.zeros(units[3]))


@pytest.mark.parametrize("units", [(1, 2, 4), (1, 2, 4, 9), (0, 2, 4, 8)])
def test_drawing_refuses_counts_that_do_not_fit(tmp_path, units):
    with pytest.raises(SystemExit):
        binary_sources.build(units, tmp_path / "binary_sources.gds")
