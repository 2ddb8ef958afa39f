#!/usr/bin/env python3
"""Worst spur with and without randomization over drawn cell mismatch"""

import numpy as np
from model_bench import characterise, environment, figure, main_guard

from dac8.model import compile_model, run_model
from dac8.parameters import UNARY, format_parameters
from dac8.spectrum import TONE_BINS, median, sfdr, stimulus

SEEDS = range(20)
SEED_BASE = 4096
UNIT_SIGMA = 0.01
BINARY_UNITS = (1, 2, 4, 8)

# Each record follows the last 64 codes of itself, which settle the output pole and put
# the encoder past its reset, so one record per tone is enough.
LEAD = 64


def mismatched(parameters, seed):
    """The parameters with every cell current scaled by a drawn factor."""
    generator = np.random.default_rng([SEED_BASE, seed])
    sigma = np.array([UNIT_SIGMA] * UNARY + [UNIT_SIGMA * np.sqrt(16 / units) for units in BINARY_UNITS])
    factors = 1 + sigma * generator.standard_normal(sigma.size)
    return parameters._replace(current=parameters.current * factors[:, None])


def main():
    folder, header, netlist, vdd = environment()
    nominal, _ = characterise(folder, header, netlist, vdd)

    # Draw the seeds into one parameter file of many sets
    sets = [mismatched(nominal, seed) for seed in SEEDS]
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

    for index, seed in enumerate(SEEDS):
        print(f"seed {seed:2d}: worst spur {worst[0][index]:.2f} dBc plain, {worst[1][index]:.2f} dBc with RTC")
    plain = median(worst[0])
    randomized = median(worst[1])
    print(f"median worst spur: {plain:.2f} dBc plain thermometer, {randomized:.2f} dBc with RTC")
    figure("plain_dbc", plain)
    figure("rtc_dbc", randomized)
    figure("improvement_db", plain - randomized)


if __name__ == "__main__":
    main_guard(main)
