#!/usr/bin/env python3
"""SFDR and THD of the model over the bioimpedance band"""

import numpy as np
from model_bench import characterise, environment, figure, main_guard

from dac8.band import BAND_RECORD, BAND_TONES_HZ, SAMPLE_RATE_HZ, coherent_bin, thd, worst_over_tones
from dac8.model import compile_model, run_model
from dac8.spectrum import sfdr, stimulus

RESULTS_FILE = "band.csv"
HEADER = "tone_hz,frequency_hz,tone_bin,points,rtc_en,sfdr_dbc,spur_bin,thd_dbc"

# Each record follows its own last 64 codes, which settle the output pole and put the
# encoder past its reset, so one pass of the long record is enough.
LEAD = 64


def main():
    folder, header, netlist, vdd = environment()
    _, parameter_file = characterise(folder, header, netlist, vdd)
    vvp = compile_model(folder)

    # Run every tone with RTC on and off
    results = {1: {}, 0: {}}
    rows = [HEADER]
    for tone_hz in BAND_TONES_HZ:
        tone_bin = coherent_bin(tone_hz, BAND_RECORD)
        frequency = tone_bin * SAMPLE_RATE_HZ / BAND_RECORD
        codes = stimulus(tone_bin, BAND_RECORD)
        lead = np.concatenate((codes[-LEAD:], codes))
        for rtc_en in (1, 0):
            averages = run_model(vvp, parameter_file, lead, rtc_en, folder, f"band_{tone_bin}_{rtc_en}")
            record = averages[LEAD:, 0]
            sfdr_dbc, spur_bin = sfdr(record, tone_bin)
            thd_dbc, largest = thd(record, tone_bin)
            results[rtc_en][tone_hz] = (sfdr_dbc, thd_dbc)
            rows.append(f"{tone_hz:g},{frequency:.6f},{tone_bin},{BAND_RECORD},{rtc_en},"
                        f"{sfdr_dbc:.4f},{spur_bin},{thd_dbc:.4f}")
            print(f"{frequency / 1e3:.4f} kHz (bin {tone_bin} of {BAND_RECORD}), RTC_EN {rtc_en}: "
                  f"SFDR {sfdr_dbc:.2f} dBc, largest spur in bin {spur_bin}, "
                  f"THD {thd_dbc:.2f} dBc, largest harmonic H{largest}", flush=True)

    path = folder / RESULTS_FILE
    path.write_text("\n".join(rows) + "\n")
    print(f"wrote {path}")

    # Print the worst tone of each quantity as figures
    for rtc_en, suffix in ((1, ""), (0, "_plain")):
        (worst_sfdr, sfdr_tone), (worst_thd, thd_tone) = worst_over_tones(results[rtc_en])
        print(f"RTC_EN {rtc_en}: worst SFDR at {sfdr_tone:g} Hz, worst THD at {thd_tone:g} Hz")
        figure(f"sfdr_band{suffix}_dbc", worst_sfdr)
        figure(f"thd_band{suffix}_dbc", worst_thd)


if __name__ == "__main__":
    main_guard(main)
