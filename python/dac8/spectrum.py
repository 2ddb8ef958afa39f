"""Coherent sine stimulus and spurious-free dynamic range"""

import math
from collections.abc import Mapping

import numpy as np
import scipy.fft

from . import MeasureError

RECORD = 8192
TONE_BINS = (31, 251, 1021, 2039, 3067, 4093)
LEVEL_DBFS = -0.5
SOURCE_BITS = 12
CODE_BITS = 8
STIMULUS_SEED = 8192


def _points(points):
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points < 8 \
            or points & (points - 1):
        raise MeasureError(f"the record length is {points!r}, not a power of two from 8 on")
    return int(points)


def _tone_bin(tone_bin, points):
    if isinstance(tone_bin, bool) or not isinstance(tone_bin, (int, np.integer)):
        raise MeasureError(f"the tone bin is {tone_bin!r}, not an integer")
    if not 1 <= tone_bin < points // 2:
        raise MeasureError(f"the tone bin is {tone_bin}, outside 1..{points // 2 - 1}")
    return int(tone_bin)


def stimulus(tone_bin, points=RECORD, level_dbfs=LEVEL_DBFS, seed=STIMULUS_SEED):
    """Codes of a coherent sine in tone_bin, from a 12-bit offset-binary sine truncated to
    8 bits after triangular dither of plus or minus one LSB, clipped to 0..255."""
    points = _points(points)
    tone_bin = _tone_bin(tone_bin, points)
    if math.gcd(tone_bin, points) != 1:
        raise MeasureError(f"tone bin {tone_bin} shares a factor with {points}, so the record repeats")

    # 12-bit sine about mid-scale
    top = (1 << SOURCE_BITS) - 1
    amplitude = 0.5 * top * 10 ** (level_dbfs / 20)
    phase = 2 * math.pi * tone_bin * np.arange(points) / points
    source = np.round(0.5 * top + amplitude * np.sin(phase))

    # Dither as the sum of two uniform half-LSB variables, then truncate
    generator = np.random.default_rng([seed, tone_bin])
    dither = generator.uniform(-0.5, 0.5, points) + generator.uniform(-0.5, 0.5, points)
    scale = 1 << (SOURCE_BITS - CODE_BITS)
    codes = np.floor(source / scale + dither)
    return np.clip(codes, 0, (1 << CODE_BITS) - 1).astype(int)


def power_spectrum(record):
    """Power in each bin from DC to Nyquist of a real record, by the FFT."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise MeasureError(f"the record has {record.ndim} dimensions, expected 1")
    _points(record.size)
    bad = np.flatnonzero(~np.isfinite(record))
    if bad.size:
        raise MeasureError(f"sample {bad[0]} of the record is {record[bad[0]]}")
    return np.abs(scipy.fft.rfft(record)) ** 2


def sfdr(record, tone_bin):
    """SFDR in dBc to Nyquist and the bin of the largest spur, DC left out."""
    power = power_spectrum(record)
    points = 2 * (power.size - 1)
    tone_bin = _tone_bin(tone_bin, points)
    carrier = power[tone_bin]
    others = power.copy()
    others[0] = -1.0
    others[tone_bin] = -1.0
    spur_bin = int(np.argmax(others))
    if not carrier > 0:
        raise MeasureError(f"bin {tone_bin} holds no carrier")
    if not others[spur_bin] > 0:
        raise MeasureError("every bin but the carrier is empty, so the SFDR is unbounded")
    return 10 * math.log10(carrier / others[spur_bin]), spur_bin


def spectrum_dbc(record, tone_bin):
    """Power of every bin from DC to Nyquist in dB against the carrier."""
    power = power_spectrum(record)
    tone_bin = _tone_bin(tone_bin, 2 * (power.size - 1))
    if not power[tone_bin] > 0:
        raise MeasureError(f"bin {tone_bin} holds no carrier")
    return 10 * np.log10(np.maximum(power, 1e-300) / power[tone_bin])


def lowest(named_values):
    """The smallest value and its key."""
    if not isinstance(named_values, Mapping) or not named_values:
        raise MeasureError("no figures to pick the lowest from")
    key = None
    for name, value in named_values.items():
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise MeasureError(f"figure {name!r} is {value!r}")
        if key is None or value < named_values[key]:
            key = name
    return float(named_values[key]), key


def median(values):
    """Median of a list of finite figures."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no figures to take the median of")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a figure is not finite")
    return float(np.median(values))
