"""Cycle averages of the transistors against the model"""

import math
from typing import NamedTuple

import numpy as np

from . import MeasureError
from .function import NOMINAL_SLOPE, SLOPE_TOLERANCE
from .measure import fit_line, trapezoid, window_samples
from .spectrum import power_spectrum


class DynamicAgreement(NamedTuple):
    lsb: float
    mean_lsb: float
    rms_lsb: float
    max_lsb: float
    max_index: int
    sign_lsb: float
    left_rms_lsb: float
    spur_dbc: float
    spur_bin: int
    difference_lsb: np.ndarray


def cycle_averages(time, vout, edges):
    """Mean of vout over each interval between consecutive edges."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError(f"{edges.size} edges, at least 2 are needed for one cycle")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the edges are not increasing")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError(f"the edges run from {edges[0] * 1e9:.3f} to {edges[-1] * 1e9:.3f} ns, "
                           f"outside the record ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    averages = []
    for start, stop in zip(edges[:-1], edges[1:]):
        times, values = window_samples(time, vout, start, stop)
        averages.append(trapezoid(times, values) / (stop - start))
    return np.array(averages)


def step_signs(codes, previous):
    """Sign of each code's step from the code before it, the first from previous."""
    codes = np.asarray(codes, dtype=int)
    return np.sign(np.diff(np.concatenate(([int(previous)], codes)))).astype(float)


def compare(transistor, model, codes, previous, tone_bin):
    """Difference of the model's cycle averages from the transistors', in the transistors' LSB.

    The LSB is the slope of a line fitted to the transistors' averages against the codes,
    which must lie within 20% of the nominal 3.922 mV. The step part is the least-squares
    coefficient of the sign of each code step, fitted together with a constant, and the rms
    left is that of the difference less the step part alone. The spur is the largest bin
    of the difference's spectrum but DC, against the transistors' carrier.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    codes = np.asarray(codes)
    if transistor.ndim != 1 or transistor.shape != model.shape or transistor.shape != codes.shape:
        raise MeasureError(f"{transistor.size} transistor averages, {model.size} model averages "
                           f"and {codes.size} codes, which must be equal and one-dimensional")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("an average is not finite")

    # LSB from the transistors' own line
    fit = fit_line(codes.astype(float), transistor)
    if not abs(fit.slope - NOMINAL_SLOPE) <= SLOPE_TOLERANCE * NOMINAL_SLOPE:
        raise MeasureError(f"the transistors' slope is {fit.slope * 1e3:.4f} mV per code, "
                           f"not {NOMINAL_SLOPE * 1e3:.4f} within {SLOPE_TOLERANCE:.0%}")
    lsb = fit.slope
    difference = (model - transistor) / lsb

    # part that follows the sign of each step
    signs = step_signs(codes, previous)
    if not np.any(signs):
        raise MeasureError("the codes never change, so no step part can be fitted")
    basis = np.column_stack((signs, np.ones(signs.size)))
    (sign_lsb, _), *_ = np.linalg.lstsq(basis, difference, rcond=None)
    left = difference - sign_lsb * signs

    # largest bin of the difference against the carrier
    carrier = power_spectrum(transistor)[tone_bin]
    if not carrier > 0:
        raise MeasureError(f"bin {tone_bin} of the transistors' record holds no carrier")
    power = power_spectrum(difference * lsb)
    power[0] = -1.0
    spur_bin = int(np.argmax(power))
    spur_dbc = 10 * math.log10(max(power[spur_bin], 1e-300) / carrier)

    worst = int(np.argmax(np.abs(difference)))
    return DynamicAgreement(lsb, float(np.mean(difference)), float(np.sqrt(np.mean(difference ** 2))),
                            float(abs(difference[worst])), worst, float(sign_lsb),
                            float(np.sqrt(np.mean(left ** 2))), spur_dbc, spur_bin, difference)
