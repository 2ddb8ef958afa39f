"""Supply-ripple DFT tests"""

import math

import numpy as np
import pytest

from dac8 import MeasureError
from dac8.tone import rejection_db, rippled_supply, tone

RIPPLE_HZ = 1e6
CLOCK_HZ = 50e6


def clocked_record(amplitude, phase, stop=2.3e-6, seed=3):
    """A 1 MHz tone on an offset, with clock feedthrough and a 3 MHz harmonic, on an uneven grid."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.02e-9, 0.4e-9, size=int(stop / 0.2e-9))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= stop]
    y = (0.5 + amplitude * np.cos(2 * math.pi * RIPPLE_HZ * t + phase)
         + 2e-3 * np.sin(2 * math.pi * CLOCK_HZ * t) + 0.3 * amplitude * np.cos(2 * math.pi * 3 * RIPPLE_HZ * t))
    return t, y


# tone

@pytest.mark.parametrize("amplitude, phase", [(20e-6, 0.7), (40e-6, 0.7), (20e-6, 0.7 - math.pi), (3e-3, -2.0)])
def test_tone_reads_amplitude_and_phase(amplitude, phase):
    t, y = clocked_record(amplitude, phase)
    result = tone(t, y, RIPPLE_HZ, 0.2e-6, 2.2e-6, points=40000, min_periods=2)
    assert result.periods == 2
    assert result.amplitude == pytest.approx(amplitude, rel=0.01)
    assert math.remainder(result.phase - phase, 2 * math.pi) == pytest.approx(0.0, abs=0.01)


def test_tone_tells_a_factor_of_two():
    t, y = clocked_record(20e-6, 0.0)
    single = tone(t, y, RIPPLE_HZ, 0.2e-6, 2.2e-6, points=40000).amplitude
    double = tone(t, 2 * (y - 0.5), RIPPLE_HZ, 0.2e-6, 2.2e-6, points=40000).amplitude
    assert single == pytest.approx(20e-6, rel=0.01)
    assert double == pytest.approx(40e-6, rel=0.01)


def test_tone_leaves_out_the_other_bins():
    t, y = clocked_record(0.0, 0.0)
    result = tone(t, y, RIPPLE_HZ, 0.2e-6, 2.2e-6, points=40000)
    assert result.amplitude < 1e-8


def test_tone_once_a_cycle_ignores_the_update_glitches():
    # Hold a 1 MHz tone for each 20 ns cycle and add a glitch of random size after each update
    amplitude, phase, period = 20e-6, 0.4, 20e-9
    generator = np.random.default_rng(5)
    updates = period * np.arange(120)
    t = np.sort(np.concatenate((updates, updates + 0.1e-9, updates + 1e-9, updates + 2e-9, updates + period - 1e-11)))
    held = amplitude * np.cos(2 * math.pi * RIPPLE_HZ * updates + phase)
    index = np.searchsorted(updates, t, side="right") - 1
    glitch = generator.normal(0.0, 1e-3, size=updates.size)
    y = held[index] + np.where((t - updates[index] > 0.05e-9) & (t - updates[index] < 1.5e-9), glitch[index], 0.0)

    # Read it 1 ns before each update, and over the whole waveform
    start = 10 * period + period - 1e-9
    sampled = tone(t, y, RIPPLE_HZ, start, start + 2e-6, 100, min_periods=2)
    assert sampled.amplitude == pytest.approx(amplitude, rel=1e-3)
    assert math.remainder(sampled.phase - phase + 2 * math.pi * RIPPLE_HZ * (period - 1e-9), 2 * math.pi) \
        == pytest.approx(0.0, abs=1e-3)
    whole = tone(t, y, RIPPLE_HZ, 10 * period, 10 * period + 2e-6, 40000)
    assert abs(whole.amplitude - amplitude) > 0.05 * amplitude


@pytest.mark.parametrize("start, stop, message", [
    (0.2e-6, 1.7e-6, r"holds 1\.500000 periods .* not a whole number"),
    (0.2e-6, 1.2e-6, r"holds 1 period\(s\) .* at least 2 are needed"),
    (0.2e-6, 2.4e-6, r"stop = 2\.4e-06 is outside the record"),
    (-0.1e-6, 1.9e-6, r"start = -1e-07 is outside the record"),
    (1.2e-6, 0.2e-6, r"window \[1\.2e-06, 2e-07\] is empty"),
])
def test_tone_bad_window_fails(start, stop, message):
    t, y = clocked_record(20e-6, 0.0)
    with pytest.raises(MeasureError, match=message):
        tone(t, y, RIPPLE_HZ, start, stop, 4000, min_periods=2)


def test_tone_garbled_record_fails():
    t, y = clocked_record(20e-6, 0.0)
    broken = y.copy()
    broken[100] = math.nan
    with pytest.raises(MeasureError, match=r"y\[100\] is nan"):
        tone(t, broken, RIPPLE_HZ, 0.2e-6, 2.2e-6, 4000)
    with pytest.raises(MeasureError, match=r"t has .* samples but y has"):
        tone(t, y[:-1], RIPPLE_HZ, 0.2e-6, 2.2e-6, 4000)
    with pytest.raises(MeasureError, match=r"time is not increasing"):
        tone(t[::-1], y, RIPPLE_HZ, 0.2e-6, 2.2e-6, 4000)
    with pytest.raises(MeasureError, match=r"frequency is 0"):
        tone(t, y, 0.0, 0.2e-6, 2.2e-6, 4000)
    with pytest.raises(MeasureError, match=r"points is 4, it must be an integer above 4 for 2 period"):
        tone(t, y, RIPPLE_HZ, 0.2e-6, 2.2e-6, 4)
    with pytest.raises(MeasureError, match=r"points is 100\.0"):
        tone(t, y, RIPPLE_HZ, 0.2e-6, 2.2e-6, 100.0)


# rejection_db

def test_rejection_db():
    assert rejection_db(50e-3, 0.5e-3) == pytest.approx(40.0)
    assert rejection_db(50e-3, 50e-3 / 10 ** (69 / 20)) == pytest.approx(69.0)
    assert rejection_db(0.5e-3, 50e-3) == pytest.approx(-40.0)


def test_rejection_without_response_fails():
    with pytest.raises(MeasureError, match=r"response amplitude is 0, so the rejection is unbounded"):
        rejection_db(50e-3, 0.0)
    with pytest.raises(MeasureError, match=r"ripple amplitude is -0\.05"):
        rejection_db(-50e-3, 1e-6)


# rippled_supply

@pytest.mark.parametrize("amplitudes, expected", [
    ({"avdd": 50.02e-3, "dvdd": 1e-9}, "avdd"),
    ({"dvdd": 1e-9, "avdd": 50.02e-3}, "avdd"),
    ({"avdd": 2e-9, "dvdd": 49.9e-3}, "dvdd"),
    ({"dvdd": 49.9e-3, "avdd": 2e-9}, "dvdd"),
    ({"avdd": 1e-9, "dvdd": 2e-9}, None),
])
def test_rippled_supply(amplitudes, expected):
    assert rippled_supply(amplitudes, 50e-3) == expected


@pytest.mark.parametrize("amplitudes, message", [
    ({"avdd": 50e-3, "dvdd": 50e-3}, r"avdd and dvdd both carry ripple"),
    ({"avdd": 25e-3, "dvdd": 0.0}, r"ripple on avdd is 0\.025, neither 0\.05 nor quiet"),
    ({"avdd": 0.0, "dvdd": 100e-3}, r"ripple on dvdd is 0\.1, neither 0\.05 nor quiet"),
    ({}, r"no supply amplitudes"),
    ({"avdd": math.nan}, r"ripple on avdd is nan"),
])
def test_rippled_supply_unclear_fails(amplitudes, message):
    with pytest.raises(MeasureError, match=message):
        rippled_supply(amplitudes, 50e-3)
