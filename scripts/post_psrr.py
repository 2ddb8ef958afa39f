#!/usr/bin/env python3
"""Operating-point check of the psrr bench"""

import sys

from benchpath import figure, run_folder

from dac8 import MeasureError
from dac8.waves import read_wrdata

CODES = (128, 255)
RAIL_TOLERANCE = 0.05


def main():
    folder = run_folder()
    off_rail = 0
    for code in CODES:
        waves = read_wrdata(folder / f"psrr_op_{code}.txt", min_rows=1)
        avdd = float(waves["v(avdd)"][0])
        for name in waves.names:
            if "xdut.g" not in name:
                continue
            gate = float(waves[name][0])
            if min(abs(gate), abs(gate - avdd)) > RAIL_TOLERANCE:
                off_rail += 1
                print(f"code {code}: {name} sits at {gate:.3f} V, not at a rail")
        print(f"code {code}: switch gates checked against AVDD {avdd:.3f} V")
    figure("gates_off_rail", off_rail)
    if off_rail:
        raise MeasureError(f"{off_rail} switch gates are not at a rail at the operating point")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
