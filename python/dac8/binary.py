"""DNL of the binary words and of the carry into the unary cells"""

from typing import NamedTuple

import numpy as np

from . import MeasureError
from .cells import CELLS, cell_weights
from .measure import _array

WORDS = 16
UNITS_PER_CELL = 16


class BinaryDnl(NamedTuple):
    lsb: float
    word_dnl: np.ndarray
    carry_dnl: np.ndarray
    worst: float
    where: str


def binary_dnl(words, cells):
    """DNL in LSB of each step between binary words, and of the carry into each unary cell.

    words[b] is the output at binary word b with no unary cell on, and cells[k]
    the output with unary cell k alone on and binary word 0. The LSB is the mean
    unary cell step over 16, which is what the end points of the whole ramp give
    when the binary words are exact. The carry into cell k is the step from
    word 15 to cell k.
    """
    words = _array(words, "words")
    if words.size != WORDS:
        raise MeasureError(f"{words.size} binary words, expected {WORDS}")
    weights = cell_weights(cells, words[0])
    lsb = float(weights.mean()) / UNITS_PER_CELL

    # steps between words, then from word 15 into each cell
    word_dnl = np.diff(words) / lsb - 1.0
    carry_dnl = (words[0] + weights - words[-1]) / lsb - 1.0

    labels = [f"word {word} to {word + 1}" for word in range(WORDS - 1)]
    labels += [f"word 15 to unary cell {cell}" for cell in range(CELLS)]
    every = np.concatenate([word_dnl, carry_dnl])
    index = int(np.argmax(np.abs(every)))
    return BinaryDnl(lsb, word_dnl, carry_dnl, float(every[index]), labels[index])
