"""Tests of the model's agreement with the transistor ramp"""


import numpy as np
import pytest

from dac8 import MeasureError
from dac8.agreement import compare
from dac8.model import compile_model, static_ramp
from dac8.parameters import CELLS, UNARY, format_parameters
from test_model import equal_cells

LSB = 62.75e-6 / 16
LOAD = 500.0
HOLD = 1.55
INL_LIMIT = 0.2
SLOPE_LIMIT = 1.0


def settled_ramp(conductance, scale=1.0):
    """Static ramp at start 0 of equal cells with a conductance on every cell on N."""
    codes = np.arange(256)
    on_n = codes * LSB * scale
    cells_n = np.array([np.count_nonzero([(code >> 4) > cell for cell in range(UNARY)])
                        + bin(code & 15).count("1") for code in codes])
    side_n = (1.8 / LOAD - on_n + conductance * cells_n * HOLD) / (1 / LOAD + conductance * cells_n)
    side_p = 1.8 - LOAD * (271 * LSB * scale - on_n)
    return side_p - side_n


def test_identical_ramps_agree():
    ramp = settled_ramp(2e-6)
    result = compare(ramp, ramp, 0.8)
    assert result.inl_error == pytest.approx(0.0, abs=1e-12)
    assert result.slope_error_pct == pytest.approx(0.0, abs=1e-12)
    assert result.model_slope == pytest.approx(2 * LOAD * LSB, rel=0.01)


@pytest.mark.parametrize("model_conductance", [0.0, -2e-6])
def test_a_conductance_left_out_or_flipped_fails(model_conductance):
    # 2 uS a cell bows the N side by about 0.6 LSB across the ramp
    result = compare(settled_ramp(model_conductance), settled_ramp(2e-6), 0.8)
    assert result.inl_error > INL_LIMIT


def test_full_scale_off_by_two_percent_fails_the_slope():
    result = compare(settled_ramp(0.0, 1.02), settled_ramp(0.0), 0.8)
    assert result.slope_error_pct == pytest.approx(2.0, rel=1e-6)
    assert result.slope_error_pct > SLOPE_LIMIT
    assert result.inl_error < 1e-9


def test_wrong_sign_fails_the_slope():
    ramp = settled_ramp(0.0)
    result = compare(-ramp, ramp, 0.8)
    assert result.slope_error_pct == pytest.approx(200.0)


@pytest.mark.parametrize("code", [20, 230])
def test_largest_difference_is_found_at_either_end(code):
    transistor = settled_ramp(0.0)
    model = transistor.copy()
    model[code] += 0.3 * 2 * LOAD * LSB
    model[255 - code] -= 0.1 * 2 * LOAD * LSB
    result = compare(model, transistor, 0.8)
    assert result.code == code
    assert result.inl_error == pytest.approx(0.3, rel=1e-6)


def test_short_garbled_or_flat_ramps_fail():
    ramp = settled_ramp(0.0)
    with pytest.raises(MeasureError, match="256 codes"):
        compare(ramp[:200], ramp, 0.8)
    broken = ramp.copy()
    broken[7] = np.nan
    with pytest.raises(MeasureError, match="code 7"):
        compare(ramp, broken, 0.8)
    with pytest.raises(MeasureError, match="below the minimum"):
        compare(ramp, ramp * 0.5, 0.8)
    with pytest.raises(MeasureError, match="no span"):
        compare(np.zeros(256), ramp, 0.8)


@pytest.mark.parametrize("model_conductance, agrees", [(2e-6, True), (0.0, False), (-2e-6, False)])
def test_model_conductance_term_against_the_settled_ramp(tmp_path, model_conductance, agrees):
    conductance = np.zeros((CELLS, 2))
    conductance[:, 1] = model_conductance
    path = tmp_path / "parameters.txt"
    path.write_text(format_parameters([equal_cells(conductance=conductance, hold_voltage=HOLD)]))
    levels = static_ramp(compile_model(tmp_path), path, 0, tmp_path)
    result = compare(levels, settled_ramp(2e-6), 0.8)
    assert (result.inl_error < 1e-6) == agrees
    assert (result.inl_error > INL_LIMIT) != agrees
