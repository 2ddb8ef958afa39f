#!/usr/bin/env python3
"""Mid-scale glitch impulse of the glitch bench"""

import sys

from benchpath import figure, run_folder
from clocked import clock_edges, gate_moves

from dac8 import MeasureError
from dac8.measure import glitch_impulse, settled_value
from dac8.waves import read_wrdata

# switch updates of 127 to 128 and of 128 to 127 (falling edges 3 and 5)
STEP_UPDATES = (3, 5)
WINDOW = 10e-9
SETTLED_WINDOW = 2e-9


def main():
    waves = read_wrdata(run_folder() / "glitch.txt")
    time = waves.time
    vout = waves["v(outp)"] - waves["v(outn)"]
    rises, falls = clock_edges(waves)

    # fail where a switch gate moves while CLK is high
    moves = gate_moves(waves, rises, falls)
    if moves:
        raise MeasureError(f"switch gates moved while CLK was high, first at {moves[0] * 1e9:.2f} ns")

    # integrate each transition against a step at its midpoint crossing
    impulses = []
    latencies = []
    for update in STEP_UPDATES:
        edge = falls[update]
        old = settled_value(time, vout, edge - SETTLED_WINDOW, edge)
        new = settled_value(time, vout, falls[update + 1] - SETTLED_WINDOW, falls[update + 1])
        glitch = glitch_impulse(time, vout, edge, old, new, WINDOW)
        impulses.append(glitch.impulse)
        latencies.append(glitch.latency)
        print(f"{old:+.5f} V to {new:+.5f} V at {edge * 1e9:.2f} ns: "
              f"{glitch.impulse * 1e12:.3f} pV s, latency {glitch.latency * 1e9:.3f} ns")

    figure("latency_ns", max(latencies) * 1e9)
    figure("impulse_pvs", max(impulses) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
