#!/usr/bin/env python3
"""Wake-up time of the wake bench"""

import sys

from benchpath import figure, run_folder

from dac8 import MeasureError
from dac8.measure import crossings, wake_time
from dac8.waves import read_wrdata

# VOUT = 2 x 255 - 271 = 239 half steps at code 255, one LSB being a whole code step
FULL_SCALE_LSB = 119.5
FINAL_WINDOW = 1e-6


def main():
    waves = read_wrdata(run_folder() / "wake.txt")
    t = waves.time
    pd = waves["v(pd)"]
    vout = waves["v(outp)"] - waves["v(outn)"]

    # release at the one falling crossing of PD through half its swing
    swing = float(pd.max())
    releases = crossings(t, pd, 0.5 * swing, "fall")
    if releases.size != 1 or crossings(t, pd, 0.5 * swing, "rise").size:
        raise MeasureError(f"PD must fall exactly once and never rise, it falls {releases.size} times")
    release = float(releases[0])

    # output in power-down, before the release
    before = vout[t < release]
    print(f"PD falls at {release * 1e9:.2f} ns; VOUT before it {before.min() * 1e3:.3f} to {before.max() * 1e3:.3f} mV")

    wake = wake_time(t, vout, release, t[-1] - FINAL_WINDOW, FULL_SCALE_LSB)
    print(f"final VOUT {wake.final * 1e3:.3f} mV, LSB {wake.lsb * 1e3:.4f} mV, "
          f"within 0.5 LSB {wake.time * 1e9:.1f} ns after PD falls")
    figure("vout_mv", wake.final * 1e3)
    figure("lsb_mv", wake.lsb * 1e3)
    figure("wake_us", wake.time * 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
