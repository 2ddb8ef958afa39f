"""Tests of the band's tones, THD and worst tone"""

import math

import numpy as np
import pytest

from dac8 import MeasureError
from dac8.band import (BAND_RECORD, BAND_TONES_HZ, coherent_bin, harmonic_bins, harmonic_levels, highest, thd,
                       worst_over_tones)
from dac8.spectrum import RECORD, sfdr, spectrum_dbc, stimulus


def tone(points, tone_bin, level_dbc=0.0, phase=0.3):
    return 10 ** (level_dbc / 20) * np.sin(2 * math.pi * tone_bin * np.arange(points) / points + phase)


def power_sum_dbc(levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


# coherent bins

def test_band_tones_are_prime_bins_near_their_frequency():
    bins = [coherent_bin(frequency, BAND_RECORD) for frequency in BAND_TONES_HZ]
    assert bins == [5, 53, 523, 5237]
    for frequency, tone_bin in zip(BAND_TONES_HZ, bins):
        assert math.gcd(tone_bin, BAND_RECORD) == 1
        assert tone_bin >= 4
        assert abs(tone_bin * 50e6 / BAND_RECORD / frequency - 1) < 0.05


def test_nearest_prime_on_either_side():
    # 1 MHz in 8192 points is bin 163.84, between the primes 163 and 167
    assert coherent_bin(1e6, RECORD) == 163
    # 1.01 MHz is bin 165.5, nearer 167 than 163
    assert coherent_bin(1.01e6, RECORD) == 167


@pytest.mark.parametrize("frequency, points, message", [
    (1e3, RECORD, r"0\.16 periods in 8192 points, fewer than 4"),
    (float("nan"), RECORD, "not a positive number"),
    (-1e3, RECORD, "not a positive number"),
    ("1k", RECORD, "not a positive number"),
    (1e3, 1000, "power of two"),
])
def test_unusable_tone_fails(frequency, points, message):
    with pytest.raises(MeasureError, match=message):
        coherent_bin(frequency, points)


# harmonic bins

def test_harmonics_fold_into_the_first_zone():
    bins = harmonic_bins(3067, RECORD)
    assert list(bins) == list(range(2, 11))
    assert bins[2] == 2058 and bins[3] == 1009 and bins[8] == 40 and bins[10] == 2098


@pytest.mark.parametrize("tone_bin, points, orders, message", [
    (3, 16, (15,), "folds onto bin 3"),
    (3, 16, (16,), "folds onto bin 0"),
    (1, 16, (2, 14), "bin of another harmonic"),
    (5, 64, (1,), "order 1 is not"),
    (5, 64, (2.5,), "order 2.5 is not"),
    (5, 64, (), "no harmonic orders"),
    (64, 64, (2,), "outside"),
])
def test_bad_harmonics_fail(tone_bin, points, orders, message):
    with pytest.raises(MeasureError, match=message):
        harmonic_bins(tone_bin, points, orders)


# THD and SFDR of a known sine

HARMONIC_LEVELS = {2: -62.0, 3: -66.0, 5: -71.0}


def distorted(points, tone_bin, levels, spurs=()):
    record = tone(points, tone_bin)
    bins = harmonic_bins(tone_bin, points)
    for order, level in levels.items():
        record += tone(points, bins[order], level, phase=0.1 * order)
    for spur_bin, level in spurs:
        record += tone(points, spur_bin, level, phase=1.3)
    return record


@pytest.mark.parametrize("tone_bin, points", [(53, 1 << 12), (5, BAND_RECORD), (3067, RECORD)])
def test_thd_and_sfdr_read_known_harmonics(tone_bin, points):
    record = distorted(points, tone_bin, HARMONIC_LEVELS)
    figure, largest = thd(record, tone_bin)
    assert figure == pytest.approx(power_sum_dbc(HARMONIC_LEVELS.values()), abs=0.01)
    assert largest == 2
    levels, _, _ = harmonic_levels(record, tone_bin)
    for order, level in HARMONIC_LEVELS.items():
        assert levels[order] == pytest.approx(level, abs=0.01)
    assert levels[4] < -200
    assert sfdr(record, tone_bin) == (pytest.approx(62.0, abs=0.01), harmonic_bins(tone_bin, points)[2])


def test_thd_leaves_out_other_spurs_and_higher_orders():
    points, tone_bin = RECORD, 251
    eleventh = 11 * tone_bin % points
    record = distorted(points, tone_bin, {3: -70.0}, spurs=[(1000, -55.0), (eleventh, -50.0)])
    assert thd(record, tone_bin)[0] == pytest.approx(-70.0, abs=0.01)
    assert sfdr(record, tone_bin) == (pytest.approx(50.0, abs=0.01), eleventh)


def test_thd_doubles_with_the_harmonics_amplitude():
    single = thd(distorted(RECORD, 1021, {4: -70.0}), 1021)[0]
    double = thd(distorted(RECORD, 1021, {4: -70.0 + 20 * math.log10(2)}), 1021)[0]
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.01)


def test_thd_sums_the_powers_of_the_harmonics():
    record = distorted(RECORD, 251, {2: -70.0, 9: -70.0})
    assert thd(record, 251)[0] == pytest.approx(-70.0 + 10 * math.log10(2), abs=0.01)


def test_garbled_records_fail():
    with pytest.raises(MeasureError, match="power of two"):
        thd(np.ones(1000), 31)
    record = distorted(RECORD, 31, HARMONIC_LEVELS)
    record[7] = np.inf
    with pytest.raises(MeasureError, match="sample 7"):
        thd(record, 31)
    with pytest.raises(MeasureError, match="no carrier"):
        thd(np.zeros(256), 5)
    with pytest.raises(MeasureError, match="dimensions"):
        thd(np.ones((2, 256)), 5)


# stimulus of the band

def test_band_stimulus_puts_its_tone_in_its_bin():
    codes = stimulus(5, BAND_RECORD)
    assert codes.size == BAND_RECORD
    assert codes.min() >= 0 and codes.max() <= 255
    spectrum = spectrum_dbc(codes - codes.mean(), 5)
    spectrum[5] = -np.inf
    assert spectrum.max() < -60


def test_sfdr_stimulus_is_the_default_record():
    assert np.array_equal(stimulus(1021), stimulus(1021, RECORD))


# worst over the tones

@pytest.mark.parametrize("order", [1, -1])
def test_worst_tone_in_both_orders(order):
    results = dict(list({1e3: (72.0, -75.0), 1e6: (64.0, -80.0), 1e5: (70.0, -69.0)}.items())[::order])
    (worst_sfdr, sfdr_tone), (worst_thd, thd_tone) = worst_over_tones(results)
    assert (worst_sfdr, sfdr_tone) == (64.0, 1e6)
    assert (worst_thd, thd_tone) == (-69.0, 1e5)


@pytest.mark.parametrize("values, key", [({5: -70.0, 53: -60.0}, 53), ({5: -60.0, 53: -70.0}, 5)])
def test_highest_in_both_orders(values, key):
    assert highest(values) == (-60.0, key)


@pytest.mark.parametrize("results", [{}, None, {1e3: (70.0,)}, {1e3: 70.0}, {1e3: (70.0, float("nan"))},
                                     {1e3: (None, -70.0)}])
def test_garbled_tones_fail(results):
    with pytest.raises(MeasureError):
        worst_over_tones(results)
