"""Static transfer of the converter from its unary and binary levels"""

import numpy as np

from . import MeasureError


def compose_levels(unary_levels, binary_levels):
    """Output at every code, from the output at each unary level and at each binary word.

    unary_levels[m] is the output at code 16 m (binary word 0) and
    binary_levels[b] the output at code b (no unary cell on). The binary cells
    never move, so code 16 m + b reads unary_levels[m] plus the step that the
    binary word b adds, binary_levels[b] - binary_levels[0].
    """
    unary = np.asarray(unary_levels, dtype=float)
    binary = np.asarray(binary_levels, dtype=float)
    if unary.ndim != 1 or binary.ndim != 1 or len(unary) < 2 or len(binary) < 2:
        raise MeasureError(f"need at least two unary and two binary levels, got {unary.shape} and {binary.shape}")
    if not (np.all(np.isfinite(unary)) and np.all(np.isfinite(binary))):
        raise MeasureError("a level is not finite")
    return (unary[:, None] + (binary - binary[0])[None, :]).ravel()


def largest_difference(measured, composed, lsb):
    """Largest |composed - measured| over all codes, in LSB, with the code where it falls.

    The sign is kept, so a composition that reads high gives a positive figure.
    """
    measured = np.asarray(measured, dtype=float)
    composed = np.asarray(composed, dtype=float)
    if measured.ndim != 1 or measured.shape != composed.shape or measured.size == 0:
        raise MeasureError(f"need two level lists of one length, got {measured.shape} and {composed.shape}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(composed))):
        raise MeasureError("a level is not finite")
    if not (np.isfinite(lsb) and lsb > 0):
        raise MeasureError(f"the LSB is {lsb:.6g}, it must be positive")
    difference = (composed - measured) / lsb
    code = int(np.argmax(np.abs(difference)))
    return float(difference[code]), code
