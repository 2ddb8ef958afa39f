#!/usr/bin/env python3
"""Cycle check of the pd_full bench across power-down and wake-up"""

import sys

import numpy as np
from benchpath import ROOT, figure, run_folder
from clocked import WHOLE_CIRCUIT_CORE, gate_moves, nearest_rise, sampled_cycle

from dac8 import MeasureError
from dac8.function import check_cycles
from dac8.measure import crossings, settled_value
from dac8.rtc import selections
from dac8.waves import read_wrdata

SAMPLE_BEFORE = 1e-9
MIN_AFTER_WAKE = 6
# the outputs rest at AVDD in power-down, read over its last REST_WINDOW
REST_WINDOW = 50e-9


def read_codes(path=ROOT / "benches" / "pd_full_codes.csv"):
    """PD's rise and fall, and the rising edge, code index and code of every registered cycle."""
    marks = {}
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("# pd_"):
                name, _, value = line[2:].strip().partition(",")
                marks[name] = float(value) * 1e-9
                continue
            if line.startswith("#"):
                continue
            row = line.strip().split(",")
            if len(row) != 3:
                raise MeasureError(f"{path.name}: bad row {row}")
            rows.append((float(row[0]) * 1e-9, row[1], int(row[2])))
    if set(marks) != {"pd_rise_ns", "pd_fall_ns"}:
        raise MeasureError(f"{path.name} gives {sorted(marks)}, not the rise and fall of PD")
    return marks["pd_rise_ns"], marks["pd_fall_ns"], rows


def main():
    folder = run_folder()
    waves = read_wrdata(folder / "pd_full.txt")
    time = waves.time
    pd_rise, pd_fall, rows = read_codes()

    # clock edges at the CLK pin and PD's own edges
    clock_half = 0.5 * float(np.median(waves["v(dvdd_src)"]))
    rises = crossings(time, waves["v(clk)"], clock_half, "rise")
    falls = crossings(time, waves["v(clk)"], clock_half, "fall")
    pd_rises = crossings(time, waves["v(pd)"], clock_half, "rise")
    pd_falls = crossings(time, waves["v(pd)"], clock_half, "fall")
    if len(pd_rises) != 1 or len(pd_falls) != 1 or abs(pd_rises[0] - pd_rise) > 2e-9 or abs(pd_falls[0] - pd_fall) > 2e-9:
        raise MeasureError(f"PD must rise once near {pd_rise * 1e9:.0f} ns and fall once near {pd_fall * 1e9:.0f} ns")
    if np.any((rises > pd_rises[0]) & (rises < pd_falls[0])):
        raise MeasureError("CLK rises while PD is high, but the bench stops it through power-down")

    # outputs at rest in power-down
    avdd = settled_value(time, waves["v(avdd)"], pd_falls[0] - REST_WINDOW, pd_falls[0])
    rest = [avdd - settled_value(time, waves[f"v({side})"], pd_falls[0] - REST_WINDOW, pd_falls[0]) for side in ("outp", "outn")]
    print(f"power-down: OUTP {rest[0] * 1e3:.3f} mV and OUTN {rest[1] * 1e3:.3f} mV below AVDD")

    # reference selection of every registered code, with RTC_EN high
    code_rows = [row for row in rows if row[1] != "reset"]
    reference = selections([row[2] for row in code_rows], [True] * len(code_rows))
    expected = {row[0]: (selection.unary, selection.binary) for row, selection in zip(code_rows, reference)}

    # sample each cycle 1 ns before the next update, unless power-down cut it short
    moves = gate_moves(waves, rises, falls, WHOLE_CIRCUIT_CORE)
    half = 0.5 * float(np.median(waves["v(avdd)"]))
    cycles = []
    after_wake = 0
    for rise_nominal, index, code in rows:
        rise = nearest_rise(rises, rise_nominal)
        updates = falls[falls > rise]
        if len(updates) < 2:
            print(f"{index:>5} code {code:3d}: not sampled, the record ends first")
            continue
        sample = updates[1] - SAMPLE_BEFORE
        if rise < pd_rises[0] < sample:
            print(f"{index:>5} code {code:3d}: not sampled, power-down cuts its cycle short")
            continue
        moved = any(rise < move <= updates[1] for move in moves)
        cycles.append(sampled_cycle(waves, code, sample, expected.get(rise_nominal, (0, 0)), moved, half))
        after_wake += rise > pd_falls[0]
        print(f"{index:>5} code {code:3d}: vout {cycles[-1].vout:+.4f} V, unary {cycles[-1].unary_seen:04x}, "
              f"binary {cycles[-1].binary_seen:x}{', after wake-up' if rise > pd_falls[0] else ''}")
    if after_wake < MIN_AFTER_WAKE:
        raise MeasureError(f"{after_wake} cycles after wake-up were sampled, at least {MIN_AFTER_WAKE} are needed")

    # judge the cycles
    result = check_cycles(cycles)
    for index, reasons in result.failed:
        print(f"cycle {index} fails: {', '.join(reasons)}")
    figure("errors", result.errors)
    figure("after_wake", after_wake)
    figure("max_error_lsb", result.max_error_lsb)
    figure("rest_mv", max(abs(value) for value in rest) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
