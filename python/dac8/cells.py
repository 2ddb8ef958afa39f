"""Cell weights of the unary array"""

import numpy as np

from . import MeasureError
from .measure import _array, _number

CELLS = 16
SPREAD = 0.1


def cell_weights(selected, idle):
    """Output step of each cell: VOUT with cell k alone steered less VOUT with none.

    A cell whose step lies more than 10% from the mean of the others, or a step
    that is not positive, fails: the array is broken or the data did not reach it.
    """
    selected = _array(selected, "selected")
    idle = _number(idle, "idle")
    if selected.size != CELLS:
        raise MeasureError(f"{selected.size} cell levels, expected {CELLS}")
    weights = selected - idle
    if np.any(weights <= 0):
        cell = int(np.flatnonzero(weights <= 0)[0])
        raise MeasureError(f"cell {cell} steps the output by {weights[cell] * 1e3:.3f} mV, not up")
    for cell in range(CELLS):
        others = np.delete(weights, cell).mean()
        if abs(weights[cell] / others - 1) > SPREAD:
            raise MeasureError(f"cell {cell} steps the output by {weights[cell] * 1e3:.3f} mV, "
                               f"against {others * 1e3:.3f} mV for the others")
    return weights
