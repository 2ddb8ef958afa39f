#!/usr/bin/env python3
"""Cycle check and power of the full bench"""

import csv
import sys

import numpy as np
from benchpath import ROOT, figure, run_folder
from clocked import WHOLE_CIRCUIT_CORE, gate_moves, nearest_rise, sampled_cycle
from make_full_stimulus import MSB_SEQUENCE

from dac8 import MeasureError
from dac8.function import check_cycles
from dac8.measure import crossings, mean_power
from dac8.rtc import selections
from dac8.waves import read_wrdata

SAMPLE_BEFORE = 1e-9


def read_codes():
    """Rising edge, code index and code of every registered cycle."""
    rows = []
    with open(ROOT / "benches" / "full_codes.csv") as handle:
        for row in csv.reader(line for line in handle if not line.startswith("#")):
            if len(row) != 3:
                raise MeasureError(f"full_codes.csv: bad row {row}")
            rows.append((float(row[0]) * 1e-9, row[1], int(row[2])))
    return rows


def sine_rows(rows):
    """Rows of the sine, after the MSB sequence, which the leading codes must follow."""
    codes = [row for row in rows if row[1] != "reset"]
    if len(codes) <= len(MSB_SEQUENCE):
        raise MeasureError(f"{len(codes)} codes, no more than the {len(MSB_SEQUENCE)} of the MSB sequence")
    leading = [code >> 4 for _, _, code in codes[:len(MSB_SEQUENCE)]]
    if leading != MSB_SEQUENCE:
        raise MeasureError(f"the codes start with MSBs {leading}, not the MSB sequence {MSB_SEQUENCE}")
    return codes[len(MSB_SEQUENCE):]


def main():
    folder = run_folder()
    waves = read_wrdata(folder / "full.txt")
    time = waves.time
    rows = read_codes()

    # find the clock edges at the CLK pin
    clock = waves["v(clk)"]
    clock_half = 0.5 * float(np.median(waves["v(dvdd_src)"]))
    rises = crossings(time, clock, clock_half, "rise")
    falls = crossings(time, clock, clock_half, "fall")

    # reference selection of every registered code
    code_rows = [row for row in rows if row[1] != "reset"]
    reference = selections([row[2] for row in code_rows], [True] * len(code_rows))
    expected = {}
    for row, selection in zip(code_rows, reference):
        expected[row[0]] = (selection.unary, selection.binary)

    # switch-gate moves while CLK is high
    moves = gate_moves(waves, rises, falls, WHOLE_CIRCUIT_CORE)
    half = 0.5 * float(np.median(waves["v(avdd)"]))

    # sample each cycle 1 ns before the next update
    cycles = []
    for rise_nominal, index, code in rows:
        rise = nearest_rise(rises, rise_nominal)
        updates = falls[falls > rise]
        if len(updates) < 2:
            raise MeasureError(f"the record ends before the cycle of {rise_nominal * 1e9:.1f} ns is sampled")
        sample = updates[1] - SAMPLE_BEFORE
        moved = any(rise < move <= updates[1] for move in moves)
        cycles.append(sampled_cycle(waves, code, sample, expected.get(rise_nominal, (0, 0)), moved, half))
        print(f"{index:>5} code {code:3d}: vout {cycles[-1].vout:+.4f} V, unary {cycles[-1].unary_seen:04x}, "
              f"binary {cycles[-1].binary_seen:x}")

    # judge the cycles
    result = check_cycles(cycles)
    for index, reasons in result.failed:
        print(f"cycle {index} fails: {', '.join(reasons)}")
    if moves:
        print(f"switch gates moved while CLK was high at {', '.join(f'{move * 1e9:.2f}' for move in moves[:10])} ns")

    # mean supply power over the sine, from its first update to one cycle past its last
    sine = sine_rows(rows)
    start = falls[falls > sine[0][0]][0]
    stop = falls[falls > sine[-1][0]][1]
    window = (time >= start) & (time <= stop)
    power = 0.0
    for source in ("avdd", "dvdd"):
        power += mean_power(time[window], waves[f"v({source}_src)"][window], waves[f"i(v{source})"][window])

    figure("errors", result.errors)
    figure("max_error_lsb", result.max_error_lsb)
    figure("slope_mv", result.slope_mv)
    figure("gate_moves", len(moves))
    figure("power_mw", power * 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
