"""Tests of the behavioural model in Icarus"""

import math
import subprocess

import numpy as np
import pytest

from dac8 import MeasureError
from dac8.model import compile_model, run_model, static_ramp
from dac8.parameters import CELLS, UNARY, Parameters, format_parameters
from dac8.rtc import selections

LSB = 62.75e-6 / 16
LOAD = 500.0
SLOPE = 2 * LOAD * LSB


def equal_cells(**changes):
    """Equal cells, no conductance, 500 ohm loads to 1.8 V, every cell high to N."""
    current = np.array([[16 * LSB] * 2] * UNARY + [[LSB * (1 << bit)] * 2 for bit in range(CELLS - UNARY)])
    values = dict(hold_voltage=1.55, load_voltage=(1.8, 1.8), load_conductance=(1 / LOAD, 1 / LOAD),
                  capacitance=(1e-12, 1e-12), latency=0.5e-9, high_side=(1,) * CELLS, current=current,
                  conductance=np.zeros((CELLS, 2)), skew=np.zeros(CELLS), area_on=np.zeros(CELLS),
                  area_off=np.zeros(CELLS))
    values.update(changes)
    return Parameters(**values)


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"))


def write(folder, *sets):
    path = folder / "parameters.txt"
    path.write_text(format_parameters(sets))
    return path


def test_equal_cells_give_a_straight_ramp(vvp, tmp_path, cases):
    levels = static_ramp(vvp, cases / "model_equal_cells.txt", 0, tmp_path)
    expected = SLOPE * (np.arange(256) - 135.5)
    assert np.max(np.abs(levels - expected)) < 1e-9


def test_code_16_turns_on_exactly_the_start_cell(vvp, tmp_path):
    current = equal_cells().current.copy()
    current[:UNARY] *= (1 + 0.01 * np.arange(UNARY))[:, None]
    parameters = write(tmp_path, equal_cells(current=current))
    for start in (0, 5, 15):
        levels = static_ramp(vvp, parameters, start, tmp_path)
        assert levels[16] - levels[0] == pytest.approx(2 * LOAD * current[start, 0], rel=1e-9)


def test_high_data_to_p_inverts_the_ramp(vvp, tmp_path):
    parameters = write(tmp_path, equal_cells(high_side=(0,) * CELLS))
    levels = static_ramp(vvp, parameters, 0, tmp_path)
    assert levels[255] - levels[0] == pytest.approx(-255 * SLOPE, rel=1e-9)


def test_conductance_moves_the_settled_side(vvp, tmp_path):
    # One unary cell on N with 20 uS: V = (G V_L - I + g V0) / (G + g)
    conductance = np.zeros((CELLS, 2))
    conductance[:, 1] = 20e-6
    parameters = write(tmp_path, equal_cells(conductance=conductance))
    levels = static_ramp(vvp, parameters, 0, tmp_path)
    side_n = (1.8 / LOAD - 16 * LSB + 20e-6 * 1.55) / (1 / LOAD + 20e-6)
    side_p = 1.8 - LOAD * (271 - 16) * LSB
    assert levels[16] == pytest.approx(side_p - side_n, abs=1e-9)


def test_pole_latency_and_glitch_in_the_cycle_average(vvp, tmp_path):
    latency, capacitance, area = 2e-9, 2e-12, 3e-12
    parameters = write(tmp_path, equal_cells(latency=latency, capacitance=(capacitance, capacitance),
                                             area_on=np.full(CELLS, area), area_off=np.full(CELLS, -area)))
    averages = run_model(vvp, parameters, [0, 0, 16, 16, 0, 0], 0, tmp_path, "step")[:, 0]
    tau = capacitance * LOAD
    period = 20e-9
    step = 16 * SLOPE
    lag = (latency + tau * (1 - math.exp(-(period - latency) / tau))) / period
    assert averages[1] == pytest.approx(averages[0], abs=1e-12)
    assert averages[2] - averages[0] == pytest.approx(step * (1 - lag) + area / period, abs=1e-9)
    assert averages[3] - averages[0] == pytest.approx(step * (1 + lag * math.exp(-(period - latency) / tau)), abs=1e-6)
    assert averages[4] - averages[0] == pytest.approx(step * lag - area / period, abs=1e-6)


def two_sets(tmp_path, **changes):
    """A model of two parameter sets, equal cells and equal cells with changes."""
    vvp = compile_model(tmp_path, 2)
    return vvp, write(tmp_path, equal_cells(), equal_cells(**changes))


@pytest.mark.parametrize("bit, skew", [(0, 0.4e-9), (2, -0.1e-9)])
def test_a_late_cell_takes_its_step_times_its_skew(tmp_path, bit, skew):
    skews = np.zeros(CELLS)
    skews[UNARY + bit] = skew
    vvp, parameters = two_sets(tmp_path, skew=skews)
    codes = [0, 0, 1 << bit, 1 << bit, 0, 0, 16, 16 + (1 << bit)]
    averages = run_model(vvp, parameters, codes, 0, tmp_path, "skew", sets=2)
    difference = (averages[:, 1] - averages[:, 0]) * 20e-9
    step = (1 << bit) * SLOPE
    expected = np.zeros(len(codes))
    expected[2] = -step * skew
    expected[4] = step * skew
    expected[7] = -step * skew
    assert difference == pytest.approx(expected, abs=1e-18)


def test_each_cell_adds_its_own_glitch_area(tmp_path):
    area_on = np.zeros(CELLS)
    area_off = np.zeros(CELLS)
    area_on[UNARY + 1] = 2e-12
    area_off[UNARY + 1] = -0.5e-12
    area_on[:UNARY] = 0.3e-12
    vvp, parameters = two_sets(tmp_path, area_on=area_on, area_off=area_off)
    codes = [0, 2, 2, 0, 3, 16, 16]
    averages = run_model(vvp, parameters, codes, 0, tmp_path, "areas", sets=2)
    difference = (averages[:, 1] - averages[:, 0]) * 20e-9
    expected = [0.0, 2e-12, 0.0, -0.5e-12, 2e-12, 0.3e-12 - 0.5e-12, 0.0]
    assert difference == pytest.approx(expected, abs=1e-18)


def test_a_cell_switching_before_the_edge_fails(vvp, tmp_path):
    skews = np.zeros(CELLS)
    skews[UNARY + 3] = -0.6e-9
    parameters = write(tmp_path, equal_cells(skew=skews))
    with pytest.raises(MeasureError, match="cell 19 switches before the edge"):
        run_model(vvp, parameters, [0, 1], 0, tmp_path, "early")


def test_randomized_start_follows_the_reference_encoder(vvp, tmp_path):
    current = equal_cells().current.copy()
    current[:UNARY] *= (1 + 0.01 * np.arange(UNARY))[:, None]
    parameters = write(tmp_path, equal_cells(current=current, latency=0.0, capacitance=(1e-21, 1e-21)))
    codes = [16] * 40
    averages = run_model(vvp, parameters, codes, 1, tmp_path, "hops")[:, 0]
    total = np.sum(current[:, 0])
    starts = set()
    for index, selection in enumerate(selections(codes, [1] * len(codes))):
        cell = int(math.log2(selection.unary))
        starts.add(cell)
        assert averages[index] == pytest.approx(LOAD * (2 * current[cell, 0] - total), abs=1e-9)
    assert len(starts) >= 4


def test_several_sets_run_side_by_side(tmp_path, cases):
    vvp = compile_model(tmp_path, 2)
    parameters = write(tmp_path, equal_cells(), equal_cells(load_conductance=(1 / 400, 1 / 400)))
    averages = run_model(vvp, parameters, [0, 0, 255, 255], 0, tmp_path, "sets", sets=2)
    assert averages[3, 0] == pytest.approx(119.5 * SLOPE, rel=1e-9)
    assert averages[3, 1] / averages[3, 0] == pytest.approx(0.8, rel=1e-9)


def test_missing_short_or_garbled_parameters_fail(vvp, tmp_path, cases):
    text = (cases / "model_equal_cells.txt").read_text()
    with pytest.raises(MeasureError, match="cannot open"):
        run_model(vvp, tmp_path / "none.txt", [0, 1], 0, tmp_path, "missing")
    short = tmp_path / "short.txt"
    short.write_text("\n".join(text.splitlines()[:30]) + "\n")
    with pytest.raises(MeasureError, match="ends or is garbled"):
        run_model(vvp, short, [0, 1], 0, tmp_path, "short")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("capacitance_n", "capacitance_x"))
    with pytest.raises(MeasureError, match="capacitance_x"):
        run_model(vvp, garbled, [0, 1], 0, tmp_path, "garbled")
    no_skew = tmp_path / "no_skew.txt"
    no_skew.write_text(text.replace("skew_17 0\n", ""))
    with pytest.raises(MeasureError, match="skew_17 is expected"):
        run_model(vvp, no_skew, [0, 1], 0, tmp_path, "no_skew")
    bad_area = tmp_path / "bad_area.txt"
    bad_area.write_text(text.replace("area_off_19 0", "area_off_19 x"))
    with pytest.raises(MeasureError, match="area_off_19"):
        run_model(vvp, bad_area, [0, 1], 0, tmp_path, "bad_area")
    longer = tmp_path / "longer.txt"
    longer.write_text(text + "extra 1\n")
    with pytest.raises(MeasureError, match="after 1 parameter set"):
        run_model(vvp, longer, [0, 1], 0, tmp_path, "longer")


def test_garbled_codes_fail(vvp, tmp_path, cases):
    codes = tmp_path / "codes.txt"
    codes.write_text("1\n2\nx\n")
    out = tmp_path / "out.txt"
    result = subprocess.run(["vvp", "-n", str(vvp), f"+codes={codes}", "+rtc_en=0",
                             f"+parameters={cases / 'model_equal_cells.txt'}", f"+out={out}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "code 2 is x" in result.stdout + result.stderr
    with pytest.raises(MeasureError, match="outside"):
        run_model(vvp, cases / "model_equal_cells.txt", [0, 256], 0, tmp_path, "range")
