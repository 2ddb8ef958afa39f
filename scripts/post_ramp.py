#!/usr/bin/env python3
"""Static linearity of the ramp bench"""

import sys

import numpy as np
from benchpath import figure, run_folder

from dac8 import MeasureError
from dac8.measure import endpoint_inl_dnl, worst_over
from dac8.ramp import compose_levels
from dac8.reference import full_scale_share, run_iref
from dac8.waves import read_wrdata

# least span from code 0 to 255 at the nominal IREF, scaled with the run's IREF
MIN_SPAN = 0.8
STARTS = range(16)


def least_span():
    """Least span from code 0 to 255 at the run's IREF."""
    return MIN_SPAN * full_scale_share(run_iref())


def levels(path, codes, swept="codes"):
    """Output of one sweep, checked against the points it must cover."""
    waves = read_wrdata(path)
    if waves.scale.size != len(codes) or not np.allclose(waves.scale, codes):
        raise MeasureError(f"{path}: the sweep covers {swept} {waves.scale[0]:g} to {waves.scale[-1]:g}, "
                           f"not {codes[0]} to {codes[-1]}")
    return waves[waves.names[0]]


def composed_ramps(folder):
    """The 256 codes of each start position, composed from a ramp run's sweeps."""
    binary = levels(folder / "ramp_binary.txt", np.arange(16))
    return {start: compose_levels(levels(folder / f"ramp_unary_{start}.txt", np.arange(0, 241, 16)), binary)
            for start in STARTS}


def main():
    inl = {}
    dnl = {}
    span = {}
    min_span = least_span()

    for start, vout in composed_ramps(run_folder()).items():
        linearity = endpoint_inl_dnl(vout, min_span)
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
