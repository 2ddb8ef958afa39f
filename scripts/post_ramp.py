#!/usr/bin/env python3
"""Static linearity of the ramp bench"""

import sys

from benchpath import figure, run_folder

from dac8 import MeasureError
from dac8.measure import endpoint_inl_dnl, worst_over
from dac8.waves import read_wrdata

MIN_SPAN = 0.8
STARTS = range(16)


def main():
    folder = run_folder()
    inl = {}
    dnl = {}
    span = {}

    # read the sweep of each start position
    for start in STARTS:
        waves = read_wrdata(folder / f"ramp_{start}.txt")
        codes = waves.scale
        if len(codes) != 256 or codes[0] != 0 or codes[-1] != 255:
            raise MeasureError(f"start {start}: the sweep does not cover codes 0 to 255")
        vout = waves[waves.names[0]]
        linearity = endpoint_inl_dnl(vout, MIN_SPAN)
        inl[start] = linearity.inl_worst
        dnl[start] = linearity.dnl_worst
        span[start] = vout[-1] - vout[0]
        print(f"start {start:2d}: span {span[start]:.4f} V, "
              f"INL {linearity.inl_worst:+.3f} LSB, DNL {linearity.dnl_worst:+.3f} LSB")

    # take the worst start position
    worst_inl = worst_over(inl)
    worst_dnl = worst_over(dnl)
    print(f"worst INL at start {worst_inl.key}, worst DNL at start {worst_dnl.key}")
    figure("span_v", min(span.values()))
    figure("inl_lsb", abs(worst_inl.value))
    figure("dnl_lsb", abs(worst_dnl.value))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
