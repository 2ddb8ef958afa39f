#!/usr/bin/env python3
"""SFDR of the model with the transistor sample's parameters"""

import numpy as np
from model_bench import characterise, environment, figure, main_guard

from dac8.model import compile_model, run_model
from dac8.spectrum import RECORD, TONE_BINS, lowest, sfdr, spectrum_dbc, stimulus

# tone whose spectra are written for the datasheet
PLOT_BIN = 1021


def main():
    folder, header, netlist, vdd = environment()
    _, parameter_file = characterise(folder, header, netlist, vdd)
    vvp = compile_model(folder)

    # Run each record twice in a row and read the second
    figures = {}
    for tone_bin in TONE_BINS:
        codes = stimulus(tone_bin)
        averages = run_model(vvp, parameter_file, np.tile(codes, 2), 1, folder, f"tone_{tone_bin}")
        record = averages[RECORD:, 0]
        figures[tone_bin], spur_bin = sfdr(record, tone_bin)
        print(f"bin {tone_bin}: SFDR {figures[tone_bin]:.2f} dBc, largest spur in bin {spur_bin}", flush=True)
        if tone_bin == PLOT_BIN:
            rtc_record = record

    # Spectra of one tone with RTC and with plain thermometer coding
    codes = stimulus(PLOT_BIN)
    plain = run_model(vvp, parameter_file, np.tile(codes, 2), 0, folder, f"tone_{PLOT_BIN}_thermometer")[RECORD:, 0]
    plain_sfdr, plain_spur = sfdr(plain, PLOT_BIN)
    print(f"bin {PLOT_BIN}, plain thermometer: SFDR {plain_sfdr:.2f} dBc, largest spur in bin {plain_spur}")
    rtc = spectrum_dbc(rtc_record, PLOT_BIN)
    thermometer = spectrum_dbc(plain, PLOT_BIN)
    path = folder / f"spectrum_{PLOT_BIN}.csv"
    with open(path, "w") as output:
        output.write("bin,frequency_hz,rtc_dbc,thermometer_dbc\n")
        for index in range(rtc.size):
            output.write(f"{index},{index * 50e6 / RECORD:.6g},{rtc[index]:.4f},{thermometer[index]:.4f}\n")
    print(f"wrote {path}")

    worst, worst_bin = lowest(figures)
    print(f"worst tone: bin {worst_bin}")
    figure("sfdr_dbc", worst)


if __name__ == "__main__":
    main_guard(main)
