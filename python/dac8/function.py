"""Cycle check of the whole converter"""

from typing import NamedTuple

import numpy as np

from . import MeasureError
from .measure import fit_line

# 1 mA full scale over 255 codes into 500 ohm on each side, differential
NOMINAL_SLOPE = 2 * 500.0 * 1e-3 / 255
SLOPE_TOLERANCE = 0.2
ERROR_LSB = 0.5


class Cycle(NamedTuple):
    code: int
    vout: float
    unary_seen: int
    unary_expected: int
    binary_seen: int
    binary_expected: int
    gate_moved: bool


class FunctionResult(NamedTuple):
    errors: int
    max_error_lsb: float
    slope_mv: float
    slope_ok: bool
    failed: list


def check_cycles(cycles, nominal_slope=NOMINAL_SLOPE, tolerance=SLOPE_TOLERANCE):
    """Count the cycles whose output or selection is wrong.

    A cycle fails where VOUT lies over 0.5 LSB of the fitted slope from the fitted
    line, where the switched cells differ from the reference, or where a switch gate
    moved while CLK was high. Every cycle fails where the slope is negative or off
    the nominal by more than the tolerance.
    """
    cycles = list(cycles)
    if len(cycles) < 3:
        raise MeasureError(f"{len(cycles)} cycles, at least 3 are needed for a fit")
    codes = np.array([cycle.code for cycle in cycles], dtype=float)
    if np.ptp(codes) == 0:
        raise MeasureError("every cycle has the same code, so no slope can be fitted")
    try:
        vout = np.array([cycle.vout for cycle in cycles], dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("a cycle's VOUT is not a number") from None
    if not np.all(np.isfinite(vout)):
        raise MeasureError("a cycle's VOUT is not finite")

    # fit gain and offset
    fit = fit_line(codes, vout)
    slope_ok = fit.slope > 0 and abs(fit.slope - nominal_slope) <= tolerance * nominal_slope
    lsb = abs(fit.slope)
    error_lsb = np.abs(fit.residuals) / lsb if lsb > 0 else np.full(len(cycles), np.inf)

    # flag each cycle
    failed = []
    for index, cycle in enumerate(cycles):
        reasons = []
        if not slope_ok:
            reasons.append("slope")
        if error_lsb[index] > ERROR_LSB:
            reasons.append(f"vout off by {error_lsb[index]:.2f} LSB")
        if cycle.unary_seen != cycle.unary_expected:
            reasons.append(f"unary {cycle.unary_seen:04x} not {cycle.unary_expected:04x}")
        if cycle.binary_seen != cycle.binary_expected:
            reasons.append(f"binary {cycle.binary_seen:x} not {cycle.binary_expected:x}")
        if cycle.gate_moved:
            reasons.append("a switch gate moved while CLK was high")
        if reasons:
            failed.append((index, reasons))
    return FunctionResult(len(failed), float(np.max(error_lsb)), fit.slope * 1e3, slope_ok, failed)


def two_code_slope(codes, vout):
    """Slope of VOUT in V per code between two codes, lower code first or not."""
    codes = [float(code) for code in codes]
    vout = [float(value) for value in vout]
    if len(codes) != 2 or len(vout) != 2:
        raise MeasureError(f"two codes and two levels are needed, not {len(codes)} and {len(vout)}")
    if not all(np.isfinite(codes + vout)):
        raise MeasureError("a code or a level is not a finite number")
    if codes[0] == codes[1]:
        raise MeasureError("both codes are the same, so no slope can be taken")
    return (vout[1] - vout[0]) / (codes[1] - codes[0])
