#!/usr/bin/env python3
"""Spread of the twenty switching instants of the skew bench"""

import sys

from benchpath import figure, run_folder
from clocked import BINARY, UNARY, clock_edges, gate_moves

from dac8 import MeasureError
from dac8.measure import spread, switching_instants
from dac8.waves import read_wrdata

# every cell turns on at falling edge 2 and off at falling edge 4
UPDATES = ((2, "rise"), (4, "fall"))
WINDOW = 5e-9


def cell_gates(waves):
    """GN and GP of every cell of the row, by cell name."""
    cells = [(f"u{index}", "u", index) for index in range(UNARY)] + [(f"b{index}", "b", index) for index in range(BINARY)]
    return {name: (waves[f"v(xdut.xrow.gn{kind}_{index})"], waves[f"v(xdut.xrow.gp{kind}_{index})"])
            for name, kind, index in cells}


def main():
    waves = read_wrdata(run_folder() / "skew.txt")
    rises, falls = clock_edges(waves)
    if len(falls) <= max(update for update, _ in UPDATES):
        raise MeasureError(f"{len(falls)} falling CLK edges, at least {max(u for u, _ in UPDATES) + 1} are needed")

    # fail where a switch gate moves while CLK is high
    moves = gate_moves(waves, rises, falls)
    if moves:
        raise MeasureError(f"switch gates moved while CLK was high, first at {moves[0] * 1e9:.2f} ns")

    # gate crossing of every cell after each update
    gates = cell_gates(waves)
    spreads = []
    delays = []
    for update, direction in UPDATES:
        instants = switching_instants(waves.time, gates, falls[update], WINDOW, direction)
        width, earliest, latest = spread(instants)
        spreads.append(width)
        delays.extend(instants.values())
        print(f"cells turning {'on' if direction == 'rise' else 'off'} at {falls[update] * 1e9:.2f} ns: "
              f"{instants[earliest] * 1e12:.1f} ps ({earliest}) to {instants[latest] * 1e12:.1f} ps ({latest}) "
              f"after CLK falls, spread {width * 1e12:.2f} ps")

    figure("delay_ns", max(delays) * 1e9)
    figure("spread_ps", max(spreads) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
