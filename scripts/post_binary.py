#!/usr/bin/env python3
"""DNL of the binary sources bench"""

import sys

import numpy as np
from benchpath import figure, run_folder

from dac8 import MeasureError
from dac8.binary import WORDS, binary_dnl
from dac8.cells import CELLS
from dac8.waves import read_wrdata


def sweep(path, name, count):
    """Output of one sweep, checked against the points 0 to count - 1 that it must cover."""
    waves = read_wrdata(path)
    if waves.scale.size != count or not np.allclose(waves.scale, np.arange(count)):
        raise MeasureError(f"{path}: the sweep covers {name} {waves.scale[0]:g} to {waves.scale[-1]:g}, "
                           f"not 0 to {count - 1}")
    return waves[waves.names[0]]


def main():
    folder = run_folder()
    words = sweep(folder / "binary_words.txt", "code", WORDS)
    cells = sweep(folder / "binary_cells.txt", "start position", CELLS)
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
