"""Waveform measurement tests"""

import math

import numpy as np
import pytest

from dac8 import MeasureError
from dac8.measure import (crossings, endpoint_inl_dnl, fit_line, glitch_impulse, mean_power,
                          moves_in, settled_value, settling_time, value_at, worst_over)

TAU = 1e-9


def rc_step(old, new, delay, stop):
    """Delayed RC step on a grid that is coarse before the edge and grows after it."""
    before = np.linspace(0.0, delay, 7)
    after = delay + TAU * np.geomspace(1e-3, stop / TAU, 300)
    t = np.concatenate((before, after))
    y = np.where(t > delay, old + (new - old) * (1.0 - np.exp(-(t - delay) / TAU)), old)
    return t, y


# value_at

def test_value_at_interpolates():
    t = [0.0, 0.1, 0.5, 2.0]
    y = [1.0, 1.2, 2.0, 5.0]
    assert value_at(t, y, 0.35) == pytest.approx(1.7)
    assert value_at(t, y, 2.0) == 5.0
    assert value_at(t, y, 0.0) == 1.0


@pytest.mark.parametrize("t0", [-1e-12, 2.0 + 1e-9])
def test_value_at_outside_fails(t0):
    with pytest.raises(MeasureError, match=r"t0 = .* is outside the record \[0, 2\]"):
        value_at([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], t0)


def test_value_at_garbled_record_fails():
    with pytest.raises(MeasureError, match=r"t has 3 samples but y has 2"):
        value_at([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(MeasureError, match=r"y\[1\] is nan"):
        value_at([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5)
    with pytest.raises(MeasureError, match=r"time is not increasing at sample 2"):
        value_at([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(MeasureError, match=r"1 sample\(s\), at least 2"):
        value_at([0.0], [0.0], 0.0)


# crossings

def test_crossings_by_direction():
    t = [0.0, 1.0, 2.0, 4.0]
    y = [0.0, 4.0, 0.0, 2.0]
    assert crossings(t, y, 1.0, "rise").tolist() == pytest.approx([0.25, 3.0])
    assert crossings(t, y, 1.0, "fall").tolist() == pytest.approx([1.75])
    assert crossings(t, y, 1.0, "both").tolist() == pytest.approx([0.25, 1.75, 3.0])


def test_crossings_on_a_sample():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    y = [0.0, 1.0, 1.0, 2.0, 1.0, 2.0]
    assert crossings(t, y, 1.0, "rise").tolist() == [1.0]
    assert crossings(t, y, 1.0, "fall").tolist() == []


def test_crossings_bad_direction_fails():
    with pytest.raises(MeasureError, match=r"direction is 'up'"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# fit_line

def test_fit_line():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    residuals = np.array([0.1, -0.1, -0.1, 0.1])
    fit = fit_line(x, 3.0 * x - 2.0 + residuals)
    assert fit.slope == pytest.approx(3.0)
    assert fit.offset == pytest.approx(-2.0)
    assert fit.residuals == pytest.approx(residuals)


def test_fit_line_bad_input_fails():
    with pytest.raises(MeasureError, match=r"every x equals 1"):
        fit_line([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match=r"x has 3 values but y has 2"):
        fit_line([0.0, 1.0, 2.0], [0.0, 1.0])


# endpoint_inl_dnl

def test_endpoint_inl_dnl():
    lsb = 0.25
    levels = 0.2 + lsb * np.array([0.0, 0.9, 2.3, 3.1, 4.0])
    result = endpoint_inl_dnl(levels, min_span=0.8)
    assert result.lsb == pytest.approx(lsb)
    assert result.inl == pytest.approx([0.0, -0.1, 0.3, 0.1, 0.0])
    assert result.dnl == pytest.approx([-0.1, 0.4, -0.2, -0.1])
    assert result.inl_worst == pytest.approx(0.3)
    assert result.dnl_worst == pytest.approx(0.4)


def test_endpoint_inl_dnl_ideal_ramp():
    levels = 0.3 + 4e-3 * np.arange(256)
    result = endpoint_inl_dnl(levels, min_span=0.8)
    assert result.lsb == pytest.approx(4e-3)
    assert result.inl_worst < 1e-9 and result.dnl_worst < 1e-9


@pytest.mark.parametrize("levels, span", [
    ([0.0, 0.25, 0.5], "0.5"),
    ([1.0, 0.5, 0.0], "-1"),
    ([0.4, 0.4, 0.4], "0"),
])
def test_endpoint_short_span_fails(levels, span):
    message = rf"span from code 0 to code 2 is {span}, below the minimum 0\.8"
    with pytest.raises(MeasureError, match=message):
        endpoint_inl_dnl(levels, min_span=0.8)


def test_endpoint_too_few_levels_fails():
    with pytest.raises(MeasureError, match=r"at least 3 levels, got 2"):
        endpoint_inl_dnl([0.0, 1.0], min_span=0.8)


# worst_over

@pytest.mark.parametrize("figures, expected", [
    ({0: 0.2, 5: 0.3}, (0.3, 5)),
    ({5: 0.3, 0: 0.2}, (0.3, 5)),
    ({3: 0.25, 7: -0.4, 11: 0.35}, (-0.4, 7)),
    ({11: 0.35, 7: -0.4, 3: 0.25}, (-0.4, 7)),
])
def test_worst_over(figures, expected):
    assert tuple(worst_over(figures)) == expected


def test_worst_over_bad_input_fails():
    with pytest.raises(MeasureError, match=r"no figures"):
        worst_over({})
    with pytest.raises(MeasureError, match=r"figure 9 is nan"):
        worst_over({1: 0.1, 9: math.nan})


# settling_time

@pytest.mark.parametrize("old, new", [(0.2, 1.0), (1.0, 0.2)])
def test_settling_of_rc_step(old, new):
    t, y = rc_step(old, new, delay=1e-9, stop=30e-9)
    band = 0.01 * abs(new - old)
    assert settling_time(t, y, 1e-9, new, band) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settling_takes_the_last_exit():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    y = [0.0, 0.0, 2.0, 1.2, 0.95, 1.3, 1.0, 1.0]
    assert settling_time(t, y, 1.0, 1.0, 0.1) == pytest.approx(5.0 + 2.0 / 3.0 - 1.0)


def test_settling_without_step_fails():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match=r"stays within 1 \+/- 0\.1 .*no step"):
        settling_time(t, np.full(11, 1.02), 0.2, 1.0, 0.1)


def test_settling_past_the_record_fails():
    t, y = rc_step(0.0, 1.0, delay=1e-9, stop=3e-9)
    with pytest.raises(MeasureError, match=r"still outside 1 \+/- 0\.001 at the end"):
        settling_time(t, y, 1e-9, 1.0, 1e-3)


# settled_value

def test_settled_value_is_time_weighted():
    t = [0.0, 1.0, 3.0]
    y = [0.0, 2.0, 0.0]
    assert settled_value(t, y, 0.0, 3.0) == pytest.approx(1.0)
    assert settled_value(t, y, 0.5, 2.0) == pytest.approx(1.5)


def test_settled_value_bad_window_fails():
    with pytest.raises(MeasureError, match=r"t_to = 4 is outside the record"):
        settled_value([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], 1.0, 4.0)
    with pytest.raises(MeasureError, match=r"window \[2, 1\] is empty"):
        settled_value([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], 2.0, 1.0)


# glitch_impulse

@pytest.mark.parametrize("old, new", [(0.2, 1.0), (1.0, 0.2)])
def test_glitch_of_rc_step(old, new):
    delay = 2e-9
    t, y = rc_step(old, new, delay=delay, stop=40e-9)
    impulse, latency = glitch_impulse(t, y, 0.5e-9, old, new, window=35e-9)
    assert impulse == pytest.approx(math.log(2) * TAU * 0.8, rel=0.01)
    assert latency == pytest.approx(delay - 0.5e-9 + math.log(2) * TAU, rel=1e-3)


def test_glitch_of_kinked_step():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    y = [0.0, 0.0, -0.5, 1.5, 1.0]
    impulse, latency = glitch_impulse(t, y, 0.0, 0.0, 1.0, window=4.0)
    assert latency == pytest.approx(2.5)
    assert impulse == pytest.approx(0.75)


def test_glitch_without_step_fails():
    t, y = rc_step(0.2, 1.0, delay=2e-9, stop=40e-9)
    with pytest.raises(MeasureError, match=r"old and new are both 0\.2"):
        glitch_impulse(t, y, 0.5e-9, 0.2, 0.2, window=35e-9)
    with pytest.raises(MeasureError, match=r"does not fall through the midpoint 0\.6"):
        glitch_impulse(t, y, 0.5e-9, 1.0, 0.2, window=35e-9)
    with pytest.raises(MeasureError, match=r"does not rise through the midpoint 0\.6"):
        glitch_impulse(t, y, 0.5e-9, 0.2, 1.0, window=1e-9)
    with pytest.raises(MeasureError, match=r"t_edge \+ window = .* is outside the record"):
        glitch_impulse(t, y, 0.5e-9, 0.2, 1.0, window=50e-9)


# mean_power

@pytest.mark.parametrize("current, power", [(-1e-3, 1.8e-3), (1e-3, -1.8e-3)])
def test_mean_power_sign(current, power):
    t = np.linspace(0.0, 1e-6, 5)
    assert mean_power(t, np.full(5, 1.8), np.full(5, current)) == pytest.approx(power)


def test_mean_power_is_time_weighted():
    t = [0.0, 1.0, 2.0, 4.0]
    i = [-1e-3, -1e-3, -3e-3, -3e-3]
    assert mean_power(t, [2.0, 2.0, 2.0, 2.0], i) == pytest.approx(4.5e-3)


def test_mean_power_bad_input_fails():
    with pytest.raises(MeasureError, match=r"t has 3 samples but i has 2"):
        mean_power([0.0, 1.0, 2.0], [1.8, 1.8, 1.8], [0.0, 0.0])


# moves_in

def test_moves_in_windows():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    y = [0.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0]
    assert moves_in(t, y, 0.5, [(0.0, 1.0)]) == [0.5]
    assert moves_in(t, y, 0.5, [(2.0, 3.0)]) == []
    assert moves_in(t, y, 0.5, [(3.6, 6.0), (1.0, 2.0)]) == [1.5, 5.5]
    assert moves_in(t, y, 0.5, [(1.0, 2.0), (3.6, 6.0)]) == [1.5, 5.5]


def test_moves_in_bad_windows_fail():
    t = [0.0, 1.0, 2.0]
    y = [0.0, 1.0, 0.0]
    with pytest.raises(MeasureError, match=r"no windows"):
        moves_in(t, y, 0.5, [])
    with pytest.raises(MeasureError, match=r"stop of window 1 = 3 is outside the record"):
        moves_in(t, y, 0.5, [(0.0, 1.0), (1.5, 3.0)])
    with pytest.raises(MeasureError, match=r"window 0 \[1, 0\.5\] is empty"):
        moves_in(t, y, 0.5, [(1.0, 0.5)])
