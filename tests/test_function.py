"""Tests of the whole-converter cycle check"""

import pytest

from dac8 import MeasureError
from dac8.function import NOMINAL_SLOPE, Cycle, check_cycles, two_code_slope

CODES = [0, 115, 74, 85, 44, 105, 48, 31, 255, 128, 127, 3]


def ideal(codes, slope=NOMINAL_SLOPE, offset=-0.531):
    """Cycles of a perfect converter: VOUT on the line, selections as expected."""
    return [Cycle(code, offset + slope * code, code >> 4, code >> 4, code & 15, code & 15, False)
            for code in codes]


def test_ideal_converter_has_no_errors():
    result = check_cycles(ideal(CODES))
    assert result.errors == 0
    assert result.slope_mv == pytest.approx(3.922, abs=0.001)
    assert result.max_error_lsb < 1e-6


def test_swapped_outputs_fail_every_cycle():
    result = check_cycles(ideal(CODES, slope=-NOMINAL_SLOPE))
    assert result.errors == len(CODES)
    assert result.slope_mv < 0


def test_half_full_scale_fails_every_cycle():
    assert check_cycles(ideal(CODES, slope=NOMINAL_SLOPE / 2)).errors == len(CODES)


def test_slope_within_tolerance_passes():
    assert check_cycles(ideal(CODES, slope=NOMINAL_SLOPE * 1.15)).errors == 0
    assert check_cycles(ideal(CODES, slope=NOMINAL_SLOPE * 0.85)).errors == 0
    assert check_cycles(ideal(CODES, slope=NOMINAL_SLOPE * 1.25)).errors == len(CODES)


@pytest.mark.parametrize("index", [1, 7])
def test_one_output_off_by_more_than_half_an_lsb_fails_one_cycle(index):
    cycles = ideal(CODES)
    cycles[index] = cycles[index]._replace(vout=cycles[index].vout + 0.7 * NOMINAL_SLOPE)
    result = check_cycles(cycles)
    assert result.errors == 1
    assert result.failed[0][0] == index
    assert 0.5 < result.max_error_lsb < 0.8


def test_output_within_half_an_lsb_passes():
    cycles = ideal(CODES)
    cycles[4] = cycles[4]._replace(vout=cycles[4].vout + 0.3 * NOMINAL_SLOPE)
    assert check_cycles(cycles).errors == 0


def test_wrong_selection_fails_its_cycle():
    cycles = ideal(CODES)
    cycles[2] = cycles[2]._replace(unary_seen=cycles[2].unary_expected ^ 1)
    cycles[5] = cycles[5]._replace(binary_seen=cycles[5].binary_expected ^ 8)
    result = check_cycles(cycles)
    assert [index for index, _ in result.failed] == [2, 5]


def test_gate_moving_while_clock_high_fails_its_cycle():
    cycles = ideal(CODES)
    cycles[3] = cycles[3]._replace(gate_moved=True)
    result = check_cycles(cycles)
    assert result.errors == 1
    assert "CLK" in result.failed[0][1][0]


def test_too_few_cycles_fail():
    with pytest.raises(MeasureError, match="at least 3"):
        check_cycles(ideal([0, 255]))


def test_constant_code_fails():
    with pytest.raises(MeasureError, match="same code"):
        check_cycles(ideal([5, 5, 5, 5]))


def test_garbled_output_fails():
    cycles = ideal(CODES)
    cycles[0] = cycles[0]._replace(vout="n/a")
    with pytest.raises(MeasureError, match="not a number"):
        check_cycles(cycles)


def test_two_code_slope_reads_one_lsb_per_code():
    assert two_code_slope((0, 255), (-0.5, 0.5)) == pytest.approx(1.0 / 255)


def test_two_code_slope_keeps_its_sign_in_either_order():
    assert two_code_slope((255, 0), (0.5, -0.5)) == pytest.approx(1.0 / 255)
    assert two_code_slope((0, 255), (0.5, -0.5)) == pytest.approx(-1.0 / 255)


@pytest.mark.parametrize("codes, levels", [((0, 0), (0.1, 0.2)), ((0,), (0.1,)), ((0, 255), (0.1, float("nan")))])
def test_two_code_slope_rejects_bad_input(codes, levels):
    with pytest.raises(MeasureError):
        two_code_slope(codes, levels)
