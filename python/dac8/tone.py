"""Single-tone DFT over whole periods"""

import math
from typing import NamedTuple

import numpy as np

from . import MeasureError
from .measure import _inside, _number, _record

# Share of a period that a window may miss or exceed and still count as whole
PERIOD_TOLERANCE = 1e-6


class Tone(NamedTuple):
    amplitude: float
    phase: float
    periods: int


def tone(t, y, frequency, start, stop, points, min_periods=1):
    """Amplitude and phase of the component of y at frequency over [start, stop).

    y is resampled by linear interpolation at points uniform instants from
    start on, and the component is returned as
    y = amplitude * cos(2 pi frequency t + phase), with t the record's own time.
    The window must hold a whole number of periods, at least min_periods, and
    the grid more than two points a period.
    """
    t, y = _record(t, y)
    frequency = _number(frequency, "frequency")
    if frequency <= 0:
        raise MeasureError(f"frequency is {frequency:.6g}, it must be positive")
    start = _inside(t, start, "start")
    stop = _inside(t, stop, "stop")
    if stop <= start:
        raise MeasureError(f"window [{start:.9g}, {stop:.9g}] is empty")

    # Check for whole periods
    cycles = (stop - start) * frequency
    periods = round(cycles)
    if abs(cycles - periods) > PERIOD_TOLERANCE:
        raise MeasureError(
            f"window [{start:.9g}, {stop:.9g}] holds {cycles:.6f} periods of {frequency:.6g} Hz, "
            f"not a whole number")
    if periods < max(min_periods, 1):
        raise MeasureError(
            f"window [{start:.9g}, {stop:.9g}] holds {periods} period(s) of {frequency:.6g} Hz, "
            f"at least {max(min_periods, 1)} are needed")
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points <= 2 * periods:
        raise MeasureError(
            f"points is {points!r}, it must be an integer above {2 * periods} for {periods} period(s)")

    # Resample and correlate with the tone
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, t, y)
    component = 2.0 / points * np.sum(samples * np.exp(-2j * math.pi * frequency * grid))
    return Tone(float(abs(component)), float(np.angle(component)), periods)


def rejection_db(ripple, response):
    """Rejection in dB of a ripple amplitude that leaves a response amplitude."""
    ripple = _number(ripple, "ripple")
    response = _number(response, "response")
    if ripple <= 0:
        raise MeasureError(f"ripple amplitude is {ripple:.6g}, it must be positive")
    if response <= 0:
        raise MeasureError(f"response amplitude is {response:.6g}, so the rejection is unbounded")
    return 20.0 * math.log10(ripple / response)


def rippled_supply(amplitudes, expected, tolerance=0.01):
    """Name of the one supply whose ripple is expected, every other supply being quiet.

    amplitudes maps a supply name to its ripple amplitude. Exactly one must lie
    within tolerance (relative) of expected, and each other one below
    tolerance times expected. None is returned where every supply is quiet.
    """
    expected = _number(expected, "expected")
    tolerance = _number(tolerance, "tolerance")
    if expected <= 0 or not 0 < tolerance < 1:
        raise MeasureError(f"expected {expected:.6g} and tolerance {tolerance:.6g} must be positive, "
                           f"the tolerance below 1")
    if not amplitudes:
        raise MeasureError("no supply amplitudes given")
    rippled = []
    for name, amplitude in amplitudes.items():
        amplitude = _number(amplitude, f"ripple on {name}")
        if abs(amplitude - expected) <= tolerance * expected:
            rippled.append(name)
        elif amplitude >= tolerance * expected:
            raise MeasureError(
                f"ripple on {name} is {amplitude:.6g}, neither {expected:.6g} nor quiet")
    if len(rippled) > 1:
        raise MeasureError(f"{' and '.join(rippled)} both carry ripple, so neither rejection can be read")
    return rippled[0] if rippled else None
