"""Tones of the bioimpedance band and harmonic distortion"""

import math
from collections.abc import Mapping

import numpy as np

from . import MeasureError
from .spectrum import _points, _tone_bin, lowest, power_spectrum

SAMPLE_RATE_HZ = 50e6
BAND_RECORD = 1 << 18
BAND_TONES_HZ = (1e3, 10e3, 100e3, 1e6)
MIN_PERIODS = 4
HARMONICS = tuple(range(2, 11))


def _is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_bin(frequency_hz, points, rate_hz=SAMPLE_RATE_HZ):
    """The prime bin nearest frequency_hz in a record of points samples, at least MIN_PERIODS periods long."""
    points = _points(points)
    if isinstance(frequency_hz, bool) or not isinstance(frequency_hz, (int, float, np.integer, np.floating)) \
            or not math.isfinite(frequency_hz) or frequency_hz <= 0:
        raise MeasureError(f"the tone frequency is {frequency_hz!r}, not a positive number")
    target = frequency_hz * points / rate_hz
    if target < MIN_PERIODS:
        raise MeasureError(f"{frequency_hz:g} Hz makes {target:.2f} periods in {points} points, "
                           f"fewer than {MIN_PERIODS}")

    # Search outward from the target, the lower bin first on a tie
    nearest = round(target)
    for step in range(points // 2):
        for candidate in sorted((nearest - step, nearest + step), key=lambda bin_: abs(bin_ - target)):
            if MIN_PERIODS <= candidate < points // 2 and _is_prime(candidate):
                return candidate
    raise MeasureError(f"no prime bin for {frequency_hz:g} Hz below Nyquist in {points} points")


def harmonic_bins(tone_bin, points, orders=HARMONICS):
    """The bin of each harmonic order, folded into the first Nyquist zone."""
    points = _points(points)
    tone_bin = _tone_bin(tone_bin, points)
    if not orders:
        raise MeasureError("no harmonic orders given")
    bins = {}
    for order in orders:
        if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 2:
            raise MeasureError(f"harmonic order {order!r} is not a whole number from 2 on")
        folded = order * tone_bin % points
        folded = min(folded, points - folded)
        if folded in (0, tone_bin):
            raise MeasureError(f"harmonic {order} of bin {tone_bin} folds onto bin {folded} of {points}")
        if folded in bins.values():
            raise MeasureError(f"harmonic {order} of bin {tone_bin} folds onto the bin of another harmonic")
        bins[int(order)] = int(folded)
    return bins


def harmonic_levels(record, tone_bin, orders=HARMONICS):
    """Power of each harmonic in dB against the carrier, and the carrier's and harmonics' powers."""
    power = power_spectrum(record)
    points = 2 * (power.size - 1)
    bins = harmonic_bins(tone_bin, points, orders)
    carrier = power[tone_bin]
    if not carrier > 0:
        raise MeasureError(f"bin {tone_bin} holds no carrier")
    levels = {order: 10 * math.log10(max(power[bin_], 1e-300) / carrier) for order, bin_ in bins.items()}
    return levels, carrier, np.array([power[bin_] for bin_ in bins.values()])


def thd(record, tone_bin, orders=HARMONICS):
    """Total harmonic distortion of the given orders in dBc, and the order of the largest harmonic."""
    levels, carrier, harmonics = harmonic_levels(record, tone_bin, orders)
    total = float(np.sum(harmonics))
    if not total > 0:
        raise MeasureError("every harmonic bin is empty, so the THD is unbounded")
    return 10 * math.log10(total / carrier), max(levels, key=levels.get)


def highest(named_values):
    """The largest value and its key."""
    if not isinstance(named_values, Mapping) or not named_values:
        raise MeasureError("no figures to pick the highest from")
    key = None
    for name, value in named_values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                or not math.isfinite(value):
            raise MeasureError(f"figure {name!r} is {value!r}")
        if key is None or value > named_values[key]:
            key = name
    return float(named_values[key]), key


def worst_over_tones(results):
    """Lowest SFDR and highest THD over tones, each with its tone, from {tone: (sfdr_dbc, thd_dbc)}."""
    if not isinstance(results, Mapping) or not results:
        raise MeasureError("no tones to pick the worst from")
    for tone, pair in results.items():
        if not isinstance(pair, tuple) or len(pair) != 2:
            raise MeasureError(f"tone {tone!r} holds {pair!r}, not an SFDR and a THD")
    return (lowest({tone: pair[0] for tone, pair in results.items()}),
            highest({tone: pair[1] for tone, pair in results.items()}))
