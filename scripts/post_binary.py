#!/usr/bin/env python3
"""DNL of the binary sources bench"""

import sys

import numpy as np
from benchpath import figure, run_folder
from post_ramp import levels

from dac8 import MeasureError
from dac8.binary import WORDS, binary_dnl
from dac8.cells import CELLS


def main():
    folder = run_folder()
    words = levels(folder / "binary_words.txt", np.arange(WORDS))
    cells = levels(folder / "binary_cells.txt", np.arange(CELLS), "start positions")
    result = binary_dnl(words, cells)

    # report each step
    print(f"LSB from the mean unary cell: {result.lsb * 1e3:.4f} mV")
    for word, dnl in enumerate(result.word_dnl):
        print(f"word {word:2d} to {word + 1:2d}: DNL {dnl:+.4f} LSB")
    for cell, dnl in enumerate(result.carry_dnl):
        print(f"word 15 to unary cell {cell:2d}: DNL {dnl:+.4f} LSB")
    print(f"worst DNL {result.worst:+.4f} LSB, {result.where}")

    figure("lsb_mv", result.lsb * 1e3)
    figure("word_dnl_lsb", float(np.max(np.abs(result.word_dnl))))
    figure("carry_dnl_lsb", float(np.max(np.abs(result.carry_dnl))))
    figure("dnl_lsb", abs(result.worst))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
