#!/usr/bin/env python3
"""Slope of the polarity bench"""

import sys

import numpy as np
from benchpath import figure, run_folder

from dac8 import MeasureError
from dac8.function import two_code_slope
from dac8.waves import read_wrdata

CODES = (0, 255)


def main():
    waves = read_wrdata(run_folder() / "polarity.txt", min_rows=2)
    if not np.allclose(waves.scale, CODES):
        raise MeasureError(f"the polarity sweep covers {list(waves.scale)}, not codes {list(CODES)}")
    vout = waves[waves.names[0]]
    print(f"VOUT {vout[0]:.4f} V at code {CODES[0]}, {vout[1]:.4f} V at code {CODES[1]}")
    figure("slope_mv", two_code_slope(CODES, vout) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
