#!/usr/bin/env python3
"""Worst spur with and without randomization over drawn cell mismatch"""

import math
import os

import numpy as np
from model_bench import characterise, environment, figure, main_guard

from dac8 import MeasureError
from dac8.model import compile_model, run_model
from dac8.parameters import UNARY, format_parameters
from dac8.spectrum import TONE_BINS, median, sfdr, stimulus

SEEDS = range(20)
SEED_BASE = 4096
BINARY_UNITS = (1, 2, 4, 8)

# The row's sigma of one 16-LSB unary cell, the ring's element. A run with
# --at unary_sigma_pct=VALUE draws at another sigma with the same seeds.
UNARY_SIGMA_PCT = 1.0
SIGMA_VARIABLE = "SIGNOFF_UNARY_SIGMA_PCT"

# Each record follows the last 64 codes of itself, which settle the output pole and put
# the encoder past its reset, so one record per tone is enough.
LEAD = 64


def unary_sigma():
    """Sigma of one unary cell as a fraction of its current, the row's unless the run sets it."""
    text = os.environ.get(SIGMA_VARIABLE)
    if text is None:
        return UNARY_SIGMA_PCT / 100
    try:
        percent = float(text)
    except ValueError:
        raise MeasureError(f"{SIGMA_VARIABLE} is {text!r}, not a number") from None
    if not math.isfinite(percent) or percent <= 0:
        raise MeasureError(f"{SIGMA_VARIABLE} is {text!r}, it must be a positive percentage")
    return percent / 100


def mismatched(parameters, seed, sigma_unary):
    """The parameters with every cell current scaled by a drawn factor."""
    generator = np.random.default_rng([SEED_BASE, seed])
    sigma = np.array([sigma_unary] * UNARY + [sigma_unary * np.sqrt(16 / units) for units in BINARY_UNITS])
    factors = 1 + sigma * generator.standard_normal(sigma.size)
    return parameters._replace(current=parameters.current * factors[:, None])


def main():
    sigma_unary = unary_sigma()
    print(f"unary-cell sigma {sigma_unary * 100:g}%, binary cells {sigma_unary * 100:g}% x sqrt(16/n)", flush=True)
    folder, header, netlist, vdd = environment()
    nominal, _ = characterise(folder, header, netlist, vdd)

    # Draw the seeds into one parameter file of many sets
    sets = [mismatched(nominal, seed, sigma_unary) for seed in SEEDS]
    path = folder / "model_parameters_seeds.txt"
    path.write_text(format_parameters(sets))
    print(f"wrote {len(sets)} mismatch draws to {path}", flush=True)
    vvp = compile_model(folder, len(sets))

    # Worst spur over the tones for each seed, with and without RTC
    worst = {0: np.full(len(sets), -np.inf), 1: np.full(len(sets), -np.inf)}
    for tone_bin in TONE_BINS:
        codes = stimulus(tone_bin)
        lead = np.concatenate((codes[-LEAD:], codes))
        for rtc_en in (0, 1):
            averages = run_model(vvp, path, lead, rtc_en, folder, f"spurs_{tone_bin}_{rtc_en}", sets=len(sets))
            spurs = np.array([-sfdr(averages[LEAD:, column], tone_bin)[0] for column in range(len(sets))])
            worst[rtc_en] = np.maximum(worst[rtc_en], spurs)
            print(f"bin {tone_bin}, RTC_EN {rtc_en}: worst spur {spurs.max():.2f} dBc, "
                  f"median {np.median(spurs):.2f} dBc", flush=True)

    rows = ["seed,unary_sigma_pct,plain_dbc,rtc_dbc"]
    for index, seed in enumerate(SEEDS):
        print(f"seed {seed:2d}: worst spur {worst[0][index]:.2f} dBc plain, {worst[1][index]:.2f} dBc with RTC")
        rows.append(f"{seed},{sigma_unary * 100:.6g},{worst[0][index]:.6f},{worst[1][index]:.6f}")
    (folder / "spurs_worst.csv").write_text("\n".join(rows) + "\n")
    plain = median(worst[0])
    randomized = median(worst[1])
    print(f"median worst spur: {plain:.2f} dBc plain thermometer, {randomized:.2f} dBc with RTC")
    figure("plain_dbc", plain)
    figure("rtc_dbc", randomized)
    figure("improvement_db", plain - randomized)


if __name__ == "__main__":
    main_guard(main)
