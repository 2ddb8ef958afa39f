"""Tests of the sine stimulus and the SFDR measurement"""

import math

import numpy as np
import pytest

from dac8 import MeasureError
from dac8.spectrum import RECORD, TONE_BINS, lowest, median, sfdr, spectrum_dbc, stimulus


def tone(points, tone_bin, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * math.pi * tone_bin * np.arange(points) / points + phase)


@pytest.mark.parametrize("carrier, spur, level", [(31, 93, -60.0), (1021, 3063, -71.5)])
def test_one_spur_of_known_level(carrier, spur, level):
    record = tone(RECORD, carrier) + tone(RECORD, spur, 10 ** (level / 20), 1.1)
    figure, spur_bin = sfdr(record, carrier)
    assert figure == pytest.approx(-level, abs=0.5)
    assert spur_bin == spur


@pytest.mark.parametrize("first, second", [(-55.0, -65.0), (-65.0, -55.0)])
def test_larger_of_two_spurs_sets_the_figure(first, second):
    record = tone(RECORD, 251) + tone(RECORD, 700, 10 ** (first / 20)) + tone(RECORD, 3900, 10 ** (second / 20))
    figure, spur_bin = sfdr(record, 251)
    assert figure == pytest.approx(55.0, abs=0.5)
    assert spur_bin == (700 if first > second else 3900)


def test_dc_is_left_out_and_nyquist_counts():
    record = 5.0 + tone(RECORD, 31) + 1e-3 * np.cos(math.pi * np.arange(RECORD))
    figure, spur_bin = sfdr(record, 31)
    assert spur_bin == RECORD // 2
    assert figure == pytest.approx(60.0 - 20 * math.log10(2), abs=0.5)


def test_spectrum_is_relative_to_the_carrier():
    record = tone(RECORD, 1021) + tone(RECORD, 2042, 1e-3)
    spectrum = spectrum_dbc(record, 1021)
    assert spectrum[1021] == pytest.approx(0.0)
    assert spectrum[2042] == pytest.approx(-60.0, abs=0.1)


def test_garbled_records_fail():
    with pytest.raises(MeasureError, match="power of two"):
        sfdr(np.ones(1000), 31)
    record = tone(RECORD, 31)
    record[10] = np.nan
    with pytest.raises(MeasureError, match="sample 10"):
        sfdr(record, 31)
    with pytest.raises(MeasureError, match="outside"):
        sfdr(tone(RECORD, 31), 4096)
    with pytest.raises(MeasureError, match="no carrier"):
        sfdr(np.zeros(256), 64)


@pytest.mark.parametrize("tone_bin", TONE_BINS)
def test_stimulus_puts_its_tone_in_its_bin(tone_bin):
    codes = stimulus(tone_bin)
    assert codes.size == RECORD
    spectrum = spectrum_dbc(codes - codes.mean(), tone_bin)
    spectrum[tone_bin] = -np.inf
    assert spectrum.max() < -40


def test_stimulus_range_and_level():
    codes = stimulus(1021)
    assert codes.min() >= 0 and codes.max() <= 255
    assert 4 <= codes.min() <= 9 and 246 <= codes.max() <= 251
    amplitude = 2 * np.abs(np.fft.rfft(codes)[1021]) / RECORD
    assert 20 * math.log10(amplitude / 127.5) == pytest.approx(-0.5, abs=0.1)


def test_stimulus_dither_is_triangular_one_lsb():
    # Truncation after triangular dither leaves an error of mean -0.5 and sigma 0.5 LSB
    # (1/6 from the dither and 1/12 from the truncation); no dither gives 0.29, twice the
    # dither gives 0.87.
    tone_bin = 251
    points = 1 << 16
    source = np.round(2047.5 + 2047.5 * 10 ** (-0.5 / 20) * np.sin(2 * math.pi * tone_bin * np.arange(points) / points))
    inside = (source > 64) & (source < 4031)
    error = (stimulus(tone_bin, points) - source / 16)[inside]
    assert error.mean() == pytest.approx(-0.5, abs=0.02)
    assert error.std() == pytest.approx(0.5, abs=0.02)
    assert error.min() > -2 and error.max() <= 1


def test_stimulus_is_fixed_by_its_seed():
    assert np.array_equal(stimulus(31), stimulus(31))
    assert not np.array_equal(stimulus(31), stimulus(31, seed=1))


def test_stimulus_refuses_a_bin_that_is_not_coherent():
    with pytest.raises(MeasureError, match="shares a factor"):
        stimulus(32)
    with pytest.raises(MeasureError, match="outside"):
        stimulus(0)
    with pytest.raises(MeasureError, match="power of two"):
        stimulus(31, points=1000)


@pytest.mark.parametrize("values, key", [({31: 58.0, 251: 61.0}, 31), ({31: 61.0, 251: 58.0}, 251)])
def test_lowest_in_both_orders(values, key):
    assert lowest(values) == (58.0, key)


def test_median_in_both_orders_and_garbled():
    assert median([-60.0, -50.0, -70.0]) == -60.0
    assert median([-70.0, -50.0, -60.0]) == -60.0
    with pytest.raises(MeasureError):
        median([])
    with pytest.raises(MeasureError):
        median([-60.0, float("nan")])
    with pytest.raises(MeasureError):
        lowest({31: float("nan")})
