#!/usr/bin/env python3
"""Full-scale settling of the settle bench"""

import sys

from benchpath import figure, run_folder
from clocked import HOLD_MARGIN_MIN, clock_edges, gate_moves, hold_margin
from post_ramp import least_span

from dac8 import MeasureError
from dac8.measure import full_scale_settling
from dac8.waves import read_wrdata

# switch updates of the step up and the step down (falling edges 3 and 5)
STEP_UPDATES = (3, 5)
CODES = 255
FINAL_WINDOW = 2e-9


def step_settling(waves):
    """Settling of the step to code 255 and back, each to its value just before the next update."""
    _, falls = clock_edges(waves)
    if len(falls) < max(STEP_UPDATES) + 2:
        raise MeasureError(f"{len(falls)} falling CLK edges, at least {max(STEP_UPDATES) + 2} are needed")
    there, back = ((falls[update], falls[update + 1]) for update in STEP_UPDATES)
    vout = waves["v(outp)"] - waves["v(outn)"]
    return full_scale_settling(waves.time, vout, there, back, FINAL_WINDOW, CODES, least_span())


def main():
    waves = read_wrdata(run_folder() / "settle.txt")
    rises, falls = clock_edges(waves)

    # fail where a switch gate moves while CLK is high
    moves = gate_moves(waves, rises, falls)
    if moves:
        raise MeasureError(f"switch gates moved while CLK was high, first at {moves[0] * 1e9:.2f} ns")

    # settle to half the corner's own LSB, the full-scale step over 255
    settling = step_settling(waves)
    print(f"full-scale step {abs(settling.finals[1] - settling.finals[0]):.5f} V, LSB {settling.lsb * 1e3:.4f} mV, "
          f"band +/- {settling.band * 1e3:.4f} mV")
    for update, final, settle in zip(STEP_UPDATES, settling.finals, settling.times):
        print(f"step at {falls[update] * 1e9:.2f} ns to {final:+.4f} V settles in {settle * 1e9:.3f} ns")

    # hold margin at the drivers
    margin = hold_margin(waves, rises)
    figure("step_v", abs(settling.finals[1] - settling.finals[0]))
    figure("lsb_mv", settling.lsb * 1e3)
    figure("hold_margin_ns", margin * 1e9)
    figure("settle_ns", max(settling.times) * 1e9)
    if margin < HOLD_MARGIN_MIN:
        raise MeasureError(f"hold margin {margin * 1e9:.3f} ns is below {HOLD_MARGIN_MIN * 1e9:.1f} ns")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
