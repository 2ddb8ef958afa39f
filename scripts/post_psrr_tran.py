#!/usr/bin/env python3
"""Supply rejection of the clocked ripple transient"""

import sys

import numpy as np
from benchpath import figure, run_folder
from clocked import WHOLE_CIRCUIT_CORE, gate_moves, gate_word

from dac8 import MeasureError
from dac8.measure import crossings, value_at
from dac8.rtc import selections
from dac8.tone import rejection_db, rippled_supply, tone
from dac8.waves import read_wrdata

RIPPLE_HZ = 1e6
RIPPLE_V = 50e-3
WINDOW_START = 200e-9
PERIODS = 2
CLOCK_PERIOD = 20e-9
# 0.05 ns grid for the whole waveform, fine against the 0.1 ns clock edges
WAVEFORM_POINTS = 40000
FIRST_CODE_RISE = 3
SAMPLE_BEFORE = 1e-9
GRID_TOLERANCE = 10e-12
LSB_VOLTS = 2 * 500.0 * 1e-3 / 255
CODE_NAMES = {128: "mid", 255: "full"}
UNARY = 16
BINARY = 4


def main():
    waves = read_wrdata(run_folder() / "psrr_tran.txt")
    time = waves.time
    vout = waves["v(outp)"] - waves["v(outn)"]

    # find the clock edges at the CLK pin
    clock_half = 0.5 * float(np.median(waves["v(dvdd_src)"]))
    rises = crossings(time, waves["v(clk)"], clock_half, "rise")
    falls = crossings(time, waves["v(clk)"], clock_half, "fall")
    half = 0.5 * float(np.median(waves["v(avdd)"]))

    # fail where a switch gate moves while CLK is high
    moves = gate_moves(waves, rises, falls, WHOLE_CIRCUIT_CORE)
    if moves:
        raise MeasureError(f"switch gates moved while CLK was high, first at {moves[0] * 1e9:.2f} ns")

    # sample each registered code 1 ns before the next update
    samples = []
    for rise in rises[FIRST_CODE_RISE:]:
        updates = falls[falls > rise]
        if len(updates) < 2:
            break
        sample = updates[1] - SAMPLE_BEFORE
        samples.append((sample, gate_word(waves, sample, "u", UNARY, half),
                        gate_word(waves, sample, "b", BINARY, half), value_at(time, vout, sample)))

    # place the window on the cycle grid, 1 ns before each update from the first after WINDOW_START
    start = falls[falls > WINDOW_START][0] - SAMPLE_BEFORE
    stop = start + PERIODS / RIPPLE_HZ
    cycles = round((stop - start) / CLOCK_PERIOD)
    instants = np.array([sample for sample, _, _, _ in samples if start - GRID_TOLERANCE <= sample < stop - GRID_TOLERANCE])
    if instants.size != cycles:
        raise MeasureError(f"{instants.size} cycles sampled between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                           f"expected {cycles}")
    offgrid = float(np.max(np.abs(instants - (start + CLOCK_PERIOD * np.arange(cycles)))))
    if offgrid > GRID_TOLERANCE:
        raise MeasureError(f"an update lies {offgrid * 1e12:.1f} ps off the 20 ns grid")

    # read the held code from the first cycle and check every cycle against the RTC reference
    first_unary, first_binary = samples[0][1], samples[0][2]
    code = 16 * bin(first_unary).count("1") + first_binary
    if code not in CODE_NAMES:
        raise MeasureError(f"the first cycle switches code {code}, expected one of "
                           f"{', '.join(str(value) for value in CODE_NAMES)}")
    reference = selections([code] * len(samples), [True] * len(samples))
    for (sample, unary, binary, _), selection in zip(samples, reference):
        if (unary, binary) != (selection.unary, selection.binary):
            raise MeasureError(f"cycle sampled at {sample * 1e9:.2f} ns switches unary {unary:04x} binary "
                               f"{binary:x}, the reference is {selection.unary:04x} {selection.binary:x}")
    levels = np.array([level for _, _, _, level in samples])
    spread = float(np.max(np.abs(levels - np.median(levels))))
    if spread > 0.5 * LSB_VOLTS:
        raise MeasureError(f"a cycle's VOUT lies {spread / LSB_VOLTS:.2f} LSB from the median")
    print(f"code {code}: {len(samples)} cycles match the RTC reference, VOUT within "
          f"{spread * 1e6:.1f} uV of {float(np.median(levels)):+.5f} V")

    # find the rippled supply
    ripples = {supply: tone(time, waves[f"v({supply}_rip)"], RIPPLE_HZ, start, stop, cycles, PERIODS).amplitude
               for supply in ("avdd", "dvdd")}
    for supply, amplitude in ripples.items():
        print(f"{supply.upper()} ripple {amplitude * 1e3:.4f} mV at 1 MHz")
    supply = rippled_supply(ripples, RIPPLE_V)

    # Read VOUT once a cycle, 1 ns before each update. The RTC hops leave pseudo-random
    # glitches that put about 1.6 uV into every bin near 1 MHz of the whole waveform, an
    # 88 dB floor, while the settled samples keep the floor below 0.1 uV.
    response = tone(time, vout, RIPPLE_HZ, start, stop, cycles, PERIODS)
    neighbours = [tone(time, vout, frequency, start, stop, cycles).amplitude
                  for frequency in (0.5 * RIPPLE_HZ, 1.5 * RIPPLE_HZ)]
    print(f"once a cycle from {start * 1e9:.2f} ns: VOUT at 1 MHz {response.amplitude * 1e6:.4f} uV, "
          f"phase {np.degrees(response.phase):.1f} deg, at 0.5 and 1.5 MHz "
          f"{neighbours[0] * 1e6:.4f} and {neighbours[1] * 1e6:.4f} uV")

    # take the whole waveform's 1 MHz component for comparison
    waveform = tone(time, vout, RIPPLE_HZ, start, stop, WAVEFORM_POINTS, PERIODS)
    print(f"whole waveform: VOUT at 1 MHz {waveform.amplitude * 1e6:.4f} uV, "
          f"phase {np.degrees(waveform.phase):.1f} deg")

    name = CODE_NAMES[code]
    figure(f"vout_{name}_uv", response.amplitude * 1e6)
    figure(f"phase_{name}_deg", np.degrees(response.phase))
    figure(f"floor_{name}_uv", max(neighbours) * 1e6)
    figure(f"waveform_{name}_uv", waveform.amplitude * 1e6)
    if supply is None:
        print("neither supply carries ripple, so no rejection is read")
        return
    if response.amplitude < 2 * max(neighbours):
        print(f"the 1 MHz component is within twice the neighbouring bins, so {supply}_{name}_db "
              f"is set by the floor and the ripple's own share is not resolved")
    figure(f"{supply}_{name}_db", rejection_db(RIPPLE_V, response.amplitude))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
