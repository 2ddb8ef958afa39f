"""Model against transistors on the static ramp"""

from typing import NamedTuple

import numpy as np

from . import MeasureError
from .measure import endpoint_inl_dnl


class Agreement(NamedTuple):
    inl_error: float
    code: int
    slope_error_pct: float
    model_slope: float
    transistor_slope: float
    model_inl: float
    transistor_inl: float


def _levels(values, name):
    levels = np.asarray(values, dtype=float)
    if levels.ndim != 1 or levels.size != 256:
        raise MeasureError(f"the {name} ramp has shape {levels.shape}, expected 256 codes")
    bad = np.flatnonzero(~np.isfinite(levels))
    if bad.size:
        raise MeasureError(f"the {name} ramp is {levels[bad[0]]} at code {bad[0]}")
    return levels


def endpoint_inl(levels):
    """INL in LSB against the line through the first and last level, of either sign."""
    span = levels[-1] - levels[0]
    if span == 0:
        raise MeasureError("the ramp has no span, so it has no LSB")
    return (levels - levels[0]) / (span / (levels.size - 1)) - np.arange(levels.size)


def compare(model, transistor, min_span):
    """INL difference and slope error of the model's ramp against the transistors'.

    The transistor ramp must span at least min_span. Slopes are end to end in V per
    code. A model ramp of the wrong sign keeps its own end-point line, so its INL can be
    compared, and its slope error is then above 100%.
    """
    model = _levels(model, "model")
    transistor = _levels(transistor, "transistor")
    reference = endpoint_inl_dnl(transistor, min_span)
    model_inl = endpoint_inl(model)
    difference = np.abs(model_inl - reference.inl)
    code = int(np.argmax(difference))
    model_slope = (model[-1] - model[0]) / (model.size - 1)
    transistor_slope = (transistor[-1] - transistor[0]) / (transistor.size - 1)
    return Agreement(float(difference[code]), code, 100 * abs(model_slope / transistor_slope - 1),
                     float(model_slope), float(transistor_slope), float(np.max(np.abs(model_inl))),
                     reference.inl_worst)
