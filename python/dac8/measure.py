"""Waveform measurements"""

import math
from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

from . import MeasureError

DIRECTIONS = ("rise", "fall", "both")


class LineFit(NamedTuple):
    slope: float
    offset: float
    residuals: np.ndarray


class Linearity(NamedTuple):
    inl: np.ndarray
    dnl: np.ndarray
    lsb: float
    inl_worst: float
    dnl_worst: float


class Worst(NamedTuple):
    value: float
    key: object


class Glitch(NamedTuple):
    impulse: float
    latency: float


class StepSettling(NamedTuple):
    times: tuple
    finals: tuple
    lsb: float
    band: float


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not an array of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} has {array.ndim} dimensions, expected 1")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name}[{bad[0]}] is {array[bad[0]]}")
    return array


def _record(t, y, name="y"):
    t = _array(t, "t")
    y = _array(y, name)
    if t.size != y.size:
        raise MeasureError(f"t has {t.size} samples but {name} has {y.size}")
    if t.size < 2:
        raise MeasureError(f"the record has {t.size} sample(s), at least 2 are needed")
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        raise MeasureError(
            f"time is not increasing at sample {bad[0] + 1} "
            f"({t[bad[0] + 1]:.9g} after {t[bad[0]]:.9g})")
    return t, y


def _inside(t, instant, name):
    instant = _number(instant, name)
    if not t[0] <= instant <= t[-1]:
        raise MeasureError(
            f"{name} = {instant:.9g} is outside the record [{t[0]:.9g}, {t[-1]:.9g}]")
    return instant


def window_samples(t, y, start, stop):
    """Samples of [start, stop], with the interpolated ends added."""
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inner], [np.interp(stop, t, y)]))
    return times, values


def trapezoid(t, y):
    """Trapezoidal integral of y over t."""
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def _abs_integral(t, error):
    """Exact integral of |error| for a piecewise linear error."""
    first, second = error[:-1], error[1:]
    step = np.diff(t)
    same_sign = first * second >= 0
    magnitude = np.abs(first) + np.abs(second)
    # Split a segment that changes sign at its zero, where |error| has a kink
    divisor = np.where(same_sign, 1.0, magnitude)
    split = 0.5 * (first * first + second * second) / divisor
    return float(np.sum(np.where(same_sign, 0.5 * magnitude, split) * step))


def value_at(t, y, t0):
    """Value of y at t0, interpolated linearly."""
    t, y = _record(t, y)
    t0 = _inside(t, t0, "t0")
    return float(np.interp(t0, t, y))


def crossings(t, y, level, direction):
    """Interpolated times at which y crosses level.

    A sample exactly on the level belongs to neither side. A run of such
    samples between two sides counts once, at its first sample, and a run
    that returns to the side it came from is no crossing.
    """
    t, y = _record(t, y)
    level = _number(level, "level")
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction is {direction!r}, expected one of {', '.join(DIRECTIONS)}")

    # Pair each sample off the level with the next one
    sign = np.sign(y - level)
    off = np.flatnonzero(sign)
    before, after = off[:-1], off[1:]
    change = sign[before] != sign[after]
    before, after = before[change], after[change]
    rising = sign[after] > 0

    # Interpolate between neighbours, or take the first sample on the level
    neighbours = after == before + 1
    fraction = (level - y[before]) / np.where(neighbours, y[after] - y[before], 1.0)
    times = np.where(neighbours, t[before] + fraction * (t[after] - t[before]), t[before + 1])
    if direction == "rise":
        return times[rising]
    if direction == "fall":
        return times[~rising]
    return times


def fit_line(x, y):
    """Least-squares line y = slope * x + offset and its residuals."""
    x = _array(x, "x")
    y = _array(y, "y")
    if x.size != y.size:
        raise MeasureError(f"x has {x.size} values but y has {y.size}")
    if x.size < 2:
        raise MeasureError(f"a line needs at least 2 points, got {x.size}")
    spread = x - x.mean()
    if not np.any(spread):
        raise MeasureError(f"every x equals {x[0]:.9g}, so the slope is undefined")
    slope = float(np.sum(spread * (y - y.mean())) / np.sum(spread * spread))
    offset = float(y.mean() - slope * x.mean())
    return LineFit(slope, offset, y - (slope * x + offset))


def endpoint_inl_dnl(levels, min_span):
    """INL and DNL in LSB of the line through the first and last level."""
    levels = _array(levels, "levels")
    min_span = _number(min_span, "min_span")
    if levels.size < 3:
        raise MeasureError(f"INL and DNL need at least 3 levels, got {levels.size}")
    if min_span <= 0:
        raise MeasureError(f"min_span is {min_span:.6g}, it must be positive")
    span = float(levels[-1] - levels[0])
    if span < min_span:
        raise MeasureError(
            f"span from code 0 to code {levels.size - 1} is {span:.6g}, "
            f"below the minimum {min_span:.6g}")

    lsb = span / (levels.size - 1)
    codes = np.arange(levels.size)
    inl = (levels - levels[0]) / lsb - codes
    dnl = np.diff(levels) / lsb - 1.0
    return Linearity(inl, dnl, lsb, float(np.max(np.abs(inl))), float(np.max(np.abs(dnl))))


def worst_over(named_values):
    """The value of largest magnitude, with its sign, and its key."""
    if not isinstance(named_values, Mapping):
        raise MeasureError(f"expected a mapping of figures, got {type(named_values).__name__}")
    if not named_values:
        raise MeasureError("no figures to pick the worst from")
    worst = None
    for key, value in named_values.items():
        value = _number(value, f"figure {key!r}")
        if worst is None or abs(value) > abs(worst.value):
            worst = Worst(value, key)
    return worst


def settling_time(t, y, t_edge, final, band):
    """Time from t_edge until y last leaves final +/- band."""
    t, y = _record(t, y)
    t_edge = _inside(t, t_edge, "t_edge")
    final = _number(final, "final")
    band = _number(band, "band")
    if band <= 0:
        raise MeasureError(f"band is {band:.6g}, it must be positive")

    times, values = window_samples(t, y, t_edge, t[-1])
    error = values - final
    outside = np.flatnonzero(np.abs(error) > band)
    if not outside.size:
        raise MeasureError(
            f"y stays within {final:.6g} +/- {band:.6g} from t_edge = {t_edge:.9g} on, "
            f"so there is no step to settle")
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError(
            f"y is still outside {final:.6g} +/- {band:.6g} at the end of the record "
            f"(t = {times[-1]:.9g}, y = {values[-1]:.6g})")

    # Interpolate the exit from the band
    edge = math.copysign(band, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_edge)


def settled_value(t, y, t_from, t_to):
    """Time-weighted mean of y over [t_from, t_to]."""
    t, y = _record(t, y)
    t_from = _inside(t, t_from, "t_from")
    t_to = _inside(t, t_to, "t_to")
    if t_to <= t_from:
        raise MeasureError(f"window [{t_from:.9g}, {t_to:.9g}] is empty")
    times, values = window_samples(t, y, t_from, t_to)
    return trapezoid(times, values) / (t_to - t_from)


def full_scale_settling(t, y, there, back, final_window, codes, min_step, band_lsb=0.5):
    """Settling of a full-scale step and of the step back, to band_lsb of the record's own LSB.

    there and back are the (edge, stop) instants of the two steps. Each step
    settles to the mean of y over the final_window before its stop, and the
    LSB is the difference of the two settled values over codes.
    """
    t, y = _record(t, y)
    final_window = _number(final_window, "final_window")
    if final_window <= 0:
        raise MeasureError(f"final_window is {final_window:.6g}, it must be positive")
    codes = _number(codes, "codes")
    if codes < 1 or codes != round(codes):
        raise MeasureError(f"codes is {codes:.6g}, it must be a whole number from 1")
    min_step = _number(min_step, "min_step")
    if min_step <= 0:
        raise MeasureError(f"min_step is {min_step:.6g}, it must be positive")
    band_lsb = _number(band_lsb, "band_lsb")
    if band_lsb <= 0:
        raise MeasureError(f"band_lsb is {band_lsb:.6g}, it must be positive")

    # Read each step's settled value
    steps = []
    for name, pair in (("there", there), ("back", back)):
        try:
            edge, stop = pair
        except (TypeError, ValueError):
            raise MeasureError(f"step {name} is {pair!r}, not an (edge, stop) pair") from None
        edge = _inside(t, edge, f"edge of step {name}")
        stop = _inside(t, stop, f"stop of step {name}")
        if stop - final_window <= edge:
            raise MeasureError(
                f"step {name}: the final window [{stop - final_window:.9g}, {stop:.9g}] "
                f"does not start after the edge at {edge:.9g}")
        steps.append((edge, stop, settled_value(t, y, stop - final_window, stop)))

    # Take the LSB from the full-scale step itself
    step = abs(steps[1][2] - steps[0][2])
    if step < min_step:
        raise MeasureError(
            f"the settled values {steps[0][2]:.6g} and {steps[1][2]:.6g} are {step:.6g} apart, "
            f"below the least full-scale step {min_step:.6g}")
    lsb = step / codes
    band = band_lsb * lsb

    times = []
    for edge, stop, final in steps:
        before = t <= stop
        times.append(settling_time(t[before], y[before], edge, final, band))
    return StepSettling(tuple(times), tuple(final for _, _, final in steps), lsb, band)


def glitch_impulse(t, y, t_edge, old, new, window):
    """Area between y and an ideal step from old to new, and the step's latency.

    The ideal step is placed where y first crosses (old + new) / 2 in the
    direction of the step after t_edge, and the area is taken over
    [t_edge, t_edge + window].
    """
    t, y = _record(t, y)
    old = _number(old, "old")
    new = _number(new, "new")
    if old == new:
        raise MeasureError(f"old and new are both {old:.6g}, so there is no step")
    window = _number(window, "window")
    if window <= 0:
        raise MeasureError(f"window is {window:.6g}, it must be positive")
    t_edge = _inside(t, t_edge, "t_edge")
    stop = _inside(t, t_edge + window, "t_edge + window")

    # Find the midpoint crossing
    times, values = window_samples(t, y, t_edge, stop)
    middle = 0.5 * (old + new)
    direction = "rise" if new > old else "fall"
    hits = crossings(times, values, middle, direction)
    if not hits.size:
        raise MeasureError(
            f"y does not {direction} through the midpoint {middle:.6g} "
            f"between {t_edge:.9g} and {stop:.9g}")
    step_time = float(hits[0])

    # Integrate each side of the step on a grid that holds the crossing
    early = times < step_time
    late = times > step_time
    area = _abs_integral(
        np.append(times[early], step_time), np.append(values[early], middle) - old)
    area += _abs_integral(
        np.insert(times[late], 0, step_time), np.insert(values[late], 0, middle) - new)
    return Glitch(area, step_time - t_edge)


def mean_power(t, v, i):
    """Mean power a source delivers, from its voltage and ngspice branch current.

    ngspice gives a source's current as flowing into its + node, so the
    delivered power is -v * i.
    """
    t, v = _record(t, v, "v")
    t, i = _record(t, i, "i")
    return -trapezoid(t, v * i) / (t[-1] - t[0])


def moves_in(t, y, level, windows):
    """Times at which y crosses level inside any (start, stop) window."""
    t, y = _record(t, y)
    try:
        windows = [tuple(window) for window in windows]
    except TypeError:
        raise MeasureError("windows must be a sequence of (start, stop) pairs") from None
    if not windows:
        raise MeasureError("no windows to check")
    spans = []
    for index, window in enumerate(windows):
        if len(window) != 2:
            raise MeasureError(f"window {index} is {window!r}, not a (start, stop) pair")
        start = _inside(t, window[0], f"start of window {index}")
        stop = _inside(t, window[1], f"stop of window {index}")
        if stop <= start:
            raise MeasureError(f"window {index} [{start:.9g}, {stop:.9g}] is empty")
        spans.append((start, stop))
    return [float(time) for time in crossings(t, y, level, "both")
            if any(start <= time <= stop for start, stop in spans)]


def switching_instants(t, gates, edge, window, direction):
    """Time after edge at which each cell's switch gates cross, GN - GP through zero.

    gates maps a cell's name to its (GN, GP) records. Each cell must cross
    exactly once inside the window, in the given direction ("rise" where GN
    takes the current, "fall" where GP does).
    """
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction is {direction!r}, expected rise or fall")
    if not isinstance(gates, Mapping) or not gates:
        raise MeasureError("no switch gates to read")
    t = _array(t, "t")
    edge = _inside(t, edge, "edge")
    stop = _inside(t, edge + _number(window, "window"), "end of window")
    instants = {}
    for name, pair in gates.items():
        if len(pair) != 2:
            raise MeasureError(f"cell {name} needs its GN and GP records")
        gate_n, gate_p = (_record(t, values, f"{name} {side}")[1] for values, side in zip(pair, ("GN", "GP")))
        times = crossings(t, gate_n - gate_p, 0.0, "both")
        inside = times[(times > edge) & (times <= stop)]
        if inside.size != 1:
            raise MeasureError(f"cell {name}: the gates cross {inside.size} times in the window after {edge:.9g}")
        if not np.any(np.isclose(crossings(t, gate_n - gate_p, 0.0, direction), inside[0], rtol=0, atol=1e-15)):
            raise MeasureError(f"cell {name}: the gates cross the wrong way at {inside[0]:.9g}")
        instants[name] = float(inside[0] - edge)
    return instants


def spread(values):
    """Largest less least of named values, with the names of both."""
    if not isinstance(values, Mapping) or not values:
        raise MeasureError("no values to compare")
    checked = {name: _number(value, str(name)) for name, value in values.items()}
    earliest = min(checked, key=checked.get)
    latest = max(checked, key=checked.get)
    return checked[latest] - checked[earliest], earliest, latest


class Wake(NamedTuple):
    time: float
    final: float
    lsb: float


def wake_time(t, y, release, final_from, codes, band_lsb=0.5, drift_lsb=0.1):
    """Time from release until y last leaves band_lsb of its final value.

    The final value is the mean of y from final_from to the end of the record,
    and y must stay within drift_lsb of it there. One LSB is the final value's
    magnitude over codes, the LSBs that the held code sits from mid-scale.
    """
    t, y = _record(t, y)
    release = _inside(t, release, "release")
    final_from = _inside(t, final_from, "final_from")
    codes = _number(codes, "codes")
    if codes <= 0:
        raise MeasureError(f"codes is {codes:.6g}, it must be positive")
    if final_from <= release:
        raise MeasureError(f"the final window starts at {final_from:.9g}, not after the release at {release:.9g}")

    final = settled_value(t, y, final_from, t[-1])
    lsb = abs(final) / codes
    if lsb == 0:
        raise MeasureError("the final value is 0, so it gives no LSB")
    _, tail = window_samples(t, y, final_from, t[-1])
    drift = float(np.max(np.abs(tail - final)))
    if drift > drift_lsb * lsb:
        raise MeasureError(
            f"y moves {drift / lsb:.3f} LSB about its final value after {final_from:.9g}, "
            f"more than {drift_lsb} LSB, so it has not settled")
    return Wake(settling_time(t, y, release, final, band_lsb * lsb), final, lsb)


def supply_current(t, i, start, stop):
    """Mean current that a source delivers over [start, stop], from its ngspice branch current."""
    return -settled_value(t, i, start, stop)
