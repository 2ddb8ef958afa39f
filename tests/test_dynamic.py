"""Tests of the dynamic agreement of the whole circuit and the model"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from dac8 import MeasureError
from dac8.dynamic import compare, cycle_averages, step_signs
from dac8.spectrum import stimulus

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from make_full_stimulus import codes as full_codes  # noqa: E402
from model_dynamic import circuit_body, stimulus_lines  # noqa: E402

LSB = 2 * 500.0 * 1e-3 / 255
TONE_BIN = 11


def sine_record():
    codes = stimulus(TONE_BIN, 128)
    return codes, LSB * (codes - 127.5)


def test_cycle_averages_of_a_known_waveform():
    time = np.linspace(0, 40e-9, 4001)
    vout = np.where(time < 20e-9, 1.0, 3.0) + 2.0 * np.sin(2 * np.pi * time / 20e-9)
    averages = cycle_averages(time, vout, [0.0, 20e-9, 40e-9])
    assert averages == pytest.approx([1.0, 3.0], abs=1e-3)
    assert cycle_averages(time, time, [10e-9, 30e-9])[0] == pytest.approx(20e-9, rel=1e-9)


def test_cycle_edges_outside_the_record_or_out_of_order_fail():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError, match="outside the record"):
        cycle_averages(time, time, [0.0, 50e-9])
    with pytest.raises(MeasureError, match="not increasing"):
        cycle_averages(time, time, [20e-9, 10e-9])
    with pytest.raises(MeasureError, match="at least 2"):
        cycle_averages(time, time, [10e-9])


def test_step_signs_start_from_the_code_before():
    assert list(step_signs([5, 5, 9, 2], 7)) == [-1.0, 0.0, 1.0, -1.0]


@pytest.mark.parametrize("lag", [0.05, -0.03])
def test_a_lag_in_the_direction_of_each_step_is_found(lag):
    codes, transistor = sine_record()
    signs = step_signs(codes, codes[-1])
    model = transistor + lag * LSB * signs
    result = compare(transistor, model, codes, codes[-1], TONE_BIN)
    assert result.lsb == pytest.approx(LSB, rel=1e-9)
    assert result.sign_lsb == pytest.approx(lag, abs=1e-9)
    assert result.left_rms_lsb == pytest.approx(0.0, abs=1e-9)
    assert result.rms_lsb == pytest.approx(abs(lag) * math.sqrt(np.mean(signs ** 2)), rel=1e-9)
    assert result.max_lsb == pytest.approx(abs(lag), rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_the_largest_difference_is_found_in_either_order(first, second):
    codes, transistor = sine_record()
    model = transistor.copy()
    model[3] -= first * LSB
    model[100] += second * LSB
    result = compare(transistor, model, codes, codes[-1], TONE_BIN)
    assert result.max_lsb == pytest.approx(max(first, second), rel=1e-6)
    assert result.max_index == (3 if first > second else 100)
    assert result.difference_lsb[3] == pytest.approx(-first, rel=1e-6)


def test_the_spur_of_the_difference_is_in_dbc_of_the_carrier():
    codes, transistor = sine_record()
    carrier = transistor - np.mean(transistor)
    spur = 0.01 * np.max(np.abs(carrier)) * np.cos(2 * np.pi * 3 * TONE_BIN * np.arange(128) / 128)
    result = compare(transistor, transistor + spur + 0.02 * LSB, codes, codes[-1], TONE_BIN)
    assert result.spur_bin == 3 * TONE_BIN
    assert result.spur_dbc == pytest.approx(-40.0, abs=0.3)
    assert result.mean_lsb == pytest.approx(0.02, abs=1e-3)


def test_a_wrong_slope_or_record_fails():
    codes, transistor = sine_record()
    with pytest.raises(MeasureError, match="slope"):
        compare(0.5 * transistor, transistor, codes, codes[-1], TONE_BIN)
    with pytest.raises(MeasureError, match="slope"):
        compare(-transistor, transistor, codes, codes[-1], TONE_BIN)
    with pytest.raises(MeasureError, match="must be equal"):
        compare(transistor, transistor[:-1], codes, codes[-1], TONE_BIN)
    broken = transistor.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        compare(transistor, broken, codes, codes[-1], TONE_BIN)


def test_the_stimulus_is_the_full_benchs_for_the_same_codes():
    written = [line for line in (ROOT / "benches" / "full_stimulus.spice").read_text().splitlines()
               if line.startswith("V")]
    assert stimulus_lines(full_codes())[1:] == written


def test_the_circuit_is_the_full_benchs_without_its_includes_and_control():
    body = circuit_body((ROOT / "benches" / "full.sp").read_text())
    assert any(line.startswith("XDUT ") and line.split()[-1] == "dac8" for line in body)
    assert any(line.startswith("XCLK ") for line in body)
    assert not any(line.lower().startswith((".include", ".control", "tran ")) for line in body)
    with pytest.raises(MeasureError, match="no .control"):
        circuit_body("title\nXDUT a b dac8\n.end\n")
    with pytest.raises(MeasureError, match="no dac8"):
        circuit_body("title\nXDUT a b dac8_core\n.control\n.endc\n")
