"""Tests of the static transfer composition"""

import numpy as np
import pytest

from dac8 import MeasureError
from dac8.measure import endpoint_inl_dnl
from dac8.ramp import compose_levels, largest_difference

LSB = 3.922e-3


def ideal_unary(error_cell=None, error_lsb=0.0):
    steps = np.full(15, 16 * LSB)
    if error_cell is not None:
        steps[error_cell] += error_lsb * LSB
    return np.concatenate([[-0.531], -0.531 + np.cumsum(steps)])


def ideal_binary():
    return -0.531 + LSB * np.arange(16)


def test_ideal_levels_compose_to_a_straight_line():
    levels = compose_levels(ideal_unary(), ideal_binary())
    assert len(levels) == 256
    assert levels[0] == pytest.approx(-0.531)
    assert levels[255] == pytest.approx(-0.531 + 255 * LSB)
    linearity = endpoint_inl_dnl(levels, 0.8)
    assert abs(linearity.inl_worst) < 1e-9
    assert abs(linearity.dnl_worst) < 1e-9


@pytest.mark.parametrize("cell, error", [(4, 0.6), (10, -0.6)])
def test_unary_error_lands_on_its_major_carry(cell, error):
    levels = compose_levels(ideal_unary(cell, error), ideal_binary())
    linearity = endpoint_inl_dnl(levels, 0.8)
    carry = 16 * (cell + 1)
    worst = int(np.argmax(np.abs(linearity.dnl)))
    assert worst in (carry - 1, carry)
    assert np.sign(linearity.dnl[worst]) == np.sign(error)
    assert abs(linearity.dnl_worst) == pytest.approx(abs(error), rel=0.05)


def test_binary_error_repeats_in_every_level():
    binary = ideal_binary()
    binary[8:] += 0.5 * LSB
    levels = compose_levels(ideal_unary(), binary)
    steps = np.diff(levels) / LSB
    assert steps[7] == pytest.approx(1.5)
    assert steps[16 * 3 + 7] == pytest.approx(1.5)


def test_short_or_garbled_levels_fail():
    with pytest.raises(MeasureError, match="at least two"):
        compose_levels([0.1], ideal_binary())
    with pytest.raises(MeasureError, match="not finite"):
        compose_levels(ideal_unary(), [0.0, float("nan")])


def test_largest_difference_finds_code_and_sign():
    measured = ideal_binary()
    composed = measured.copy()
    composed[3] += 0.25 * LSB
    composed[11] -= 0.5 * LSB
    value, code = largest_difference(measured, composed, LSB)
    assert code == 11
    assert value == pytest.approx(-0.5)
    value, code = largest_difference(composed, measured, LSB)
    assert code == 11
    assert value == pytest.approx(0.5)


def test_largest_difference_scales_with_the_lsb():
    measured = ideal_binary()
    composed = measured + 0.1 * LSB
    assert largest_difference(measured, composed, LSB)[0] == pytest.approx(0.1)
    assert largest_difference(measured, composed, 2 * LSB)[0] == pytest.approx(0.05)


def test_largest_difference_rejects_bad_input():
    with pytest.raises(MeasureError, match="one length"):
        largest_difference(ideal_binary(), ideal_binary()[:8], LSB)
    with pytest.raises(MeasureError, match="not finite"):
        largest_difference([0.0, float("nan")], [0.0, 0.0], LSB)
    with pytest.raises(MeasureError, match="positive"):
        largest_difference([0.0, 1.0], [0.0, 1.0], 0.0)
