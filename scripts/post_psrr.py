#!/usr/bin/env python3
"""Operating-point and full-scale checks of the psrr bench"""

import math
import sys

from benchpath import figure, run_folder

from dac8 import MeasureError
from dac8.waves import read_wrdata

CODES = (0, 128, 255)
RAIL_TOLERANCE = 0.05
SUPPLIES = ("avdd", "dvdd")
FULL_SCALE_CODES = (0, 255)
FIGURES_FILE = "psrr_figures.txt"

# The deck prints ten digits of the same vectors, so the full-scale figure
# matches its code's figure to the last digit
MATCH_TOLERANCE = 1e-6


def gates_off_rail(folder):
    """Switch gates that sit over RAIL_TOLERANCE from both rails, at every code."""
    off_rail = 0
    for code in CODES:
        waves = read_wrdata(folder / f"psrr_op_{code}.txt", min_rows=1)
        avdd = float(waves["v(avdd)"][0])
        gates = [name for name in waves.names if "xdut.xrow.g" in name]
        if not gates:
            raise MeasureError(f"psrr_op_{code}.txt holds no switch gate")
        for name in gates:
            gate = float(waves[name][0])
            if min(abs(gate), abs(gate - avdd)) > RAIL_TOLERANCE:
                off_rail += 1
                print(f"code {code}: {name} sits at {gate:.3f} V, not at a rail")
        print(f"code {code}: {len(gates)} switch gates checked against AVDD {avdd:.3f} V")
    return off_rail


def read_printed(path):
    """Figures that the deck printed into path as name = number."""
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist, so the deck's figures cannot be checked") from None
    printed = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        name = name.strip()
        try:
            printed_value = float(value)
        except ValueError:
            printed_value = math.nan
        if not equals or not name or not math.isfinite(printed_value):
            raise MeasureError(f"{path}, line {number}: {line.strip()!r} is not name = number")
        if name in printed:
            raise MeasureError(f"{path}, line {number}: {name} is printed twice")
        printed[name] = printed_value
    return printed


def full_scale_code(printed, supply):
    """The code whose figure the deck printed as supply's full scale, which must be the lower one."""
    parts = {code: f"{supply}_code{code}_db" for code in FULL_SCALE_CODES}
    full = f"{supply}_full_db"
    missing = [name for name in (*parts.values(), full) if name not in printed]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    worst = min(parts, key=lambda code: printed[parts[code]])
    if abs(printed[full] - printed[parts[worst]]) > MATCH_TOLERANCE:
        readings = ", ".join(f"code {code} {printed[name]:.4f} dB" for code, name in parts.items())
        raise MeasureError(f"{full} is {printed[full]:.4f} dB, not the lower of {readings}")
    return worst


def main():
    folder = run_folder()

    # check the switch gates at every code
    off_rail = gates_off_rail(folder)
    figure("gates_off_rail", off_rail)
    if off_rail:
        raise MeasureError(f"{off_rail} switch gates are not at a rail at the operating point")

    # check that full scale is the worse of codes 0 and 255
    printed = read_printed(folder / FIGURES_FILE)
    for supply in SUPPLIES:
        worst = full_scale_code(printed, supply)
        readings = ", ".join(f"code {code} {printed[f'{supply}_code{code}_db']:.2f} dB" for code in FULL_SCALE_CODES)
        print(f"{supply.upper()} full scale: {readings}, the worse is code {worst}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
