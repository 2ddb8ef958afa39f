"""Tests of the unary array's cell weights"""

import numpy as np
import pytest

from dac8 import MeasureError
from dac8.cells import cell_weights

STEP = 62.75e-3
IDLE = -0.5323


def levels(steps):
    return IDLE + np.asarray(steps)


def test_equal_cells_read_their_step():
    weights = cell_weights(levels([STEP] * 16), IDLE)
    assert np.allclose(weights, STEP, rtol=1e-9)


def test_one_cell_high_is_kept_in_place():
    steps = np.full(16, STEP)
    steps[5] *= 1.02
    weights = cell_weights(levels(steps), IDLE)
    assert weights[5] == pytest.approx(1.02 * STEP)
    assert np.allclose(np.delete(weights, 5), STEP)


def test_idle_taken_off_not_added():
    # a sign slip on the idle level would read 2 idle + step
    weights = cell_weights(levels([STEP] * 16), IDLE)
    assert weights[0] == pytest.approx(STEP, rel=1e-6)


@pytest.mark.parametrize("cell", [0, 15])
def test_dead_cell_fails(cell):
    steps = np.full(16, STEP)
    steps[cell] = 0.0
    with pytest.raises(MeasureError, match=f"cell {cell}"):
        cell_weights(levels(steps), IDLE)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_cell_off_by_a_factor_of_two_fails(factor):
    steps = np.full(16, STEP)
    steps[7] *= factor
    with pytest.raises(MeasureError, match="cell 7"):
        cell_weights(levels(steps), IDLE)


def test_swapped_outputs_fail():
    with pytest.raises(MeasureError, match="not up"):
        cell_weights(levels([-STEP] * 16), IDLE)


def test_wrong_count_fails():
    with pytest.raises(MeasureError, match="15 cell levels"):
        cell_weights(levels([STEP] * 15), IDLE)


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        cell_weights(["0.1"] * 15 + ["garbled"], IDLE)
    with pytest.raises(MeasureError):
        cell_weights(levels([STEP] * 16), float("nan"))
