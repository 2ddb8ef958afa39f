"""Reference current of a run"""

import math
import os
import re

from . import MeasureError

# IREF is the current of one 16-LSB unary cell, and the decks' default
NOMINAL_IREF = 62.75e-6
LSB_PER_IREF = 16
VARIABLE = "SIGNOFF_IREF"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?a?", re.IGNORECASE)


def spice_number(text):
    """Value of a SPICE number such as 15.7u, 1meg or 6.275e-05."""
    match = NUMBER.fullmatch(str(text).strip())
    if match is None:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def run_iref(environ=None):
    """IREF of the run: the sign-off's parameter iref where the run sets one, else the decks' default."""
    environ = os.environ if environ is None else environ
    text = environ.get(VARIABLE)
    if text is None:
        return NOMINAL_IREF
    try:
        iref = spice_number(text)
    except MeasureError as error:
        raise MeasureError(f"{VARIABLE}: {error}") from None
    if not (math.isfinite(iref) and iref > 0):
        raise MeasureError(f"{VARIABLE} is {text!r}, not a positive current")
    return iref


def lsb_current(iref):
    """Current of one LSB at this IREF."""
    return iref / LSB_PER_IREF


def full_scale_share(iref):
    """Full scale at this IREF over full scale at the nominal IREF."""
    return iref / NOMINAL_IREF
