"""Edges and checks shared by the clocked short benches"""

import numpy as np

from dac8 import MeasureError
from dac8.function import Cycle
from dac8.measure import crossings, moves_in, value_at

UNARY = 16
BINARY = 4
DATA = [f"v(du_{index})" for index in range(UNARY)] + [f"v(db_{index})" for index in range(BINARY)]
SHORT_BENCH_CORE = "xdut"
WHOLE_CIRCUIT_CORE = "xdut.xcore"
HOLD_MARGIN_MIN = 0.2e-9


def clock_edges(waves):
    """Rising and falling crossings of the CLK pin at half of DVDD."""
    half = 0.5 * float(np.median(waves["v(dvdd_src)"]))
    clock = waves["v(clk)"]
    return crossings(waves.time, clock, half, "rise"), crossings(waves.time, clock, half, "fall")


def gate_names(core):
    """Both switch gates of every cell of the dac8_core instance core."""
    return [f"v({core}.xrow.g{side}{kind}_{index})" for kind, count in (("u", UNARY), ("b", BINARY))
            for index in range(count) for side in "np"]


def gate_moves(waves, rises, falls, core=SHORT_BENCH_CORE):
    """Times at which a switch gate crosses half of AVDD while CLK is high."""
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            windows.append((rise, later[0]))
    half = 0.5 * float(np.median(waves["v(avdd)"]))
    return sorted({move for name in gate_names(core) for move in moves_in(waves.time, waves[name], half, windows)})


def hold_margin(waves, rises):
    """Least time from the drivers' latch closing to the first data change after a rising edge.

    The latch is closed once CK has risen and CKB has fallen.
    """
    time = waves.time
    avdd_half = 0.5 * float(np.median(waves["v(avdd)"]))
    dvdd_half = 0.5 * float(np.median(waves["v(dvdd_src)"]))
    ck_rises = crossings(time, waves["v(xdut.xrow.ck)"], avdd_half, "rise")
    ckb_falls = crossings(time, waves["v(xdut.xrow.ckb)"], avdd_half, "fall")
    margins = []
    for rise in rises:
        changes = [times[times > rise][0] for times in
                   (crossings(time, waves[name], dvdd_half, "both") for name in DATA)
                   if np.any(times > rise) and times[times > rise][0] < rise + 10e-9]
        if not changes:
            continue
        closing = max(ck_rises[ck_rises > rise - 1e-9][0], ckb_falls[ckb_falls > rise - 1e-9][0])
        margins.append(min(changes) - closing)
    if not margins:
        raise MeasureError("no data change follows a rising clock edge, so no hold margin")
    return min(margins)


def gate_word(waves, time, kind, count, half):
    """Word of the cells whose GN gate is high, checking that GP is its complement."""
    word = 0
    for index in range(count):
        high = value_at(waves.time, waves[f"v({WHOLE_CIRCUIT_CORE}.xrow.gn{kind}_{index})"], time) > half
        low = value_at(waves.time, waves[f"v({WHOLE_CIRCUIT_CORE}.xrow.gp{kind}_{index})"], time) > half
        if high == low:
            raise MeasureError(f"cell {kind}{index}: both switch gates {'high' if high else 'low'} at {time * 1e9:.2f} ns")
        word |= int(high) << index
    return word


def nearest_rise(rises, nominal):
    """The rising CLK edge within 1 ns of the nominal one."""
    rise = rises[np.argmin(np.abs(rises - nominal))]
    if abs(rise - nominal) > 1e-9:
        raise MeasureError(f"no rising CLK edge near {nominal * 1e9:.1f} ns")
    return rise


def sampled_cycle(waves, code, sample, expected, moved, half):
    """The whole circuit's cycle of code, read at sample against the expected (unary, binary) words.

    half is the level between a low and a high switch gate.
    """
    return Cycle(
        code=code,
        vout=value_at(waves.time, waves["v(outp)"] - waves["v(outn)"], sample),
        unary_seen=gate_word(waves, sample, "u", UNARY, half),
        unary_expected=expected[0],
        binary_seen=gate_word(waves, sample, "b", BINARY, half),
        binary_expected=expected[1],
        gate_moved=moved)
