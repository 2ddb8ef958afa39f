#!/usr/bin/env python3
"""Full-scale settling of the settle bench"""

import sys

import numpy as np
from benchpath import figure, run_folder
from clocked import HOLD_MARGIN_MIN, clock_edges, gate_moves, hold_margin

from dac8 import MeasureError
from dac8.measure import settled_value, settling_time
from dac8.waves import read_wrdata

# switch updates of the step up and the step down (falling edges 3 and 5)
STEP_UPDATES = (3, 5)
LSB_VOLTS = 2 * 500.0 * 1e-3 / 255
BAND = 0.5 * LSB_VOLTS
FINAL_WINDOW = 2e-9


def main():
    waves = read_wrdata(run_folder() / "settle.txt")
    time = waves.time
    vout = waves["v(outp)"] - waves["v(outn)"]
    rises, falls = clock_edges(waves)

    # fail where a switch gate moves while CLK is high
    moves = gate_moves(waves, rises, falls)
    if moves:
        raise MeasureError(f"switch gates moved while CLK was high, first at {moves[0] * 1e9:.2f} ns")

    # settle each step to its value just before the next update
    times = []
    for update in STEP_UPDATES:
        edge = falls[update]
        stop = falls[update + 1]
        final = settled_value(time, vout, stop - FINAL_WINDOW, stop)
        before = time <= stop
        settle = settling_time(time[before], vout[before], edge, final, BAND)
        times.append(settle)
        print(f"step at {edge * 1e9:.2f} ns to {final:+.4f} V settles in {settle * 1e9:.3f} ns")
    step = abs(settled_value(time, vout, falls[STEP_UPDATES[1]] - FINAL_WINDOW, falls[STEP_UPDATES[1]])
               - settled_value(time, vout, falls[STEP_UPDATES[0]] - FINAL_WINDOW, falls[STEP_UPDATES[0]]))

    # hold margin at the drivers
    margin = hold_margin(waves, rises)
    figure("step_v", step)
    figure("hold_margin_ns", margin * 1e9)
    figure("settle_ns", max(times) * 1e9)
    if margin < HOLD_MARGIN_MIN:
        raise MeasureError(f"hold margin {margin * 1e9:.3f} ns is below {HOLD_MARGIN_MIN * 1e9:.1f} ns")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
