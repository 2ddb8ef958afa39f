#!/usr/bin/env python3
"""Static ramp of the model against the transistors on one mismatch draw"""

import numpy as np
from model_bench import characterise, environment, figure, main_guard

from dac8 import MeasureError
from dac8.agreement import compare
from dac8.model import compile_model, static_ramp
from dac8.reference import full_scale_share, run_iref
from dac8.waves import read_wrdata

STARTS = (0, 8)
# least span from code 0 to 255 at the nominal IREF, scaled with the run's IREF
MIN_SPAN = 0.8


def transistor_ramp(folder, start):
    waves = read_wrdata(folder / f"ramp_{start}.txt")
    if not np.allclose(waves.scale, np.arange(256)):
        raise MeasureError(f"ramp_{start}.txt does not cover codes 0 to 255")
    return waves[waves.names[0]]


def main():
    folder, header, netlist, vdd = environment()

    # The ramps run in the parameter deck, so both sides share one mismatch draw
    _, parameter_file = characterise(folder, header, netlist, vdd, ramp_starts=STARTS, clocked=False)
    vvp = compile_model(folder)

    inl_errors = {}
    slope_errors = {}
    min_span = MIN_SPAN * full_scale_share(run_iref())
    for start in STARTS:
        result = compare(static_ramp(vvp, parameter_file, start, folder), transistor_ramp(folder, start), min_span)
        inl_errors[start] = result.inl_error
        slope_errors[start] = result.slope_error_pct
        print(f"start {start}: slope {result.model_slope * 1e3:.5f} mV per code model, "
              f"{result.transistor_slope * 1e3:.5f} transistors; worst INL {result.model_inl:.4f} LSB model, "
              f"{result.transistor_inl:.4f} transistors; largest INL difference {result.inl_error:.4f} LSB "
              f"at code {result.code}", flush=True)

    figure("inl_error_lsb", max(inl_errors.values()))
    figure("slope_error_pct", max(slope_errors.values()))


if __name__ == "__main__":
    main_guard(main)
