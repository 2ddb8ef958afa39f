#!/usr/bin/env python3
"""Static linearity from every code, against the ramp bench's composition"""

import sys

import numpy as np
from benchpath import figure, run_folder
from post_ramp import STARTS, least_span, levels

from dac8 import MeasureError
from dac8.measure import endpoint_inl_dnl, worst_over
from dac8.ramp import compose_levels, largest_difference


def main():
    folder = run_folder()
    measured = {start: levels(folder / f"ramp_full_{start}.txt", np.arange(256)) for start in STARTS}
    # the binary words are codes 0 to 15 at start position 0, as the ramp bench sweeps them
    binary = measured[0][:16]
    inl = {}
    dnl = {}
    composed_inl = {}
    composed_dnl = {}
    error = {}
    min_span = least_span()

    for start in STARTS:
        vout = measured[start]
        composed = compose_levels(vout[::16], binary)
        linearity = endpoint_inl_dnl(vout, min_span)
        composed_linearity = endpoint_inl_dnl(composed, min_span)
        inl[start] = linearity.inl_worst
        dnl[start] = linearity.dnl_worst
        composed_inl[start] = composed_linearity.inl_worst
        composed_dnl[start] = composed_linearity.dnl_worst
        error[start], code = largest_difference(vout, composed, linearity.lsb)
        print(f"start {start:2d}: INL {inl[start]:.3f} LSB, DNL {dnl[start]:.3f} LSB; "
              f"composed INL {composed_inl[start]:.3f} LSB, DNL {composed_dnl[start]:.3f} LSB; "
              f"composed less measured {error[start]:+.4f} LSB at code {code}")

    figure("inl_lsb", abs(worst_over(inl).value))
    figure("dnl_lsb", abs(worst_over(dnl).value))
    figure("composed_inl_lsb", abs(worst_over(composed_inl).value))
    figure("composed_dnl_lsb", abs(worst_over(composed_dnl).value))
    figure("composition_error_lsb", abs(worst_over(error).value))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
