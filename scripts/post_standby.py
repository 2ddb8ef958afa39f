#!/usr/bin/env python3
"""Standby current of the standby bench"""

import sys

from benchpath import figure, run_folder

from dac8 import MeasureError
from dac8.measure import settled_value, supply_current
from dac8.waves import read_wrdata

# CLK stopped high, then low; each window ends at a change or at the end of the run
WINDOWS = (("high", 300e-9, 400e-9), ("low", 700e-9, 800e-9))
IREF_RESISTOR = 10e6
OUTPUTS = ("v(xdut.unary_0)", "v(xdut.unary_15)", "v(xdut.bin_0)", "v(xdut.bin_3)")


def main():
    waves = read_wrdata(run_folder() / "standby.txt")
    t = waves.time
    windows = []
    for clock, start, stop in WINDOWS:
        # check that the clock and the power-down state are what the window needs
        clk = settled_value(t, waves["v(clk)"], start, stop)
        dvdd = settled_value(t, waves["v(dvdd)"], start, stop)
        avdd = settled_value(t, waves["v(avdd)"], start, stop)
        if (clock == "high") != (clk > 0.5 * dvdd):
            raise MeasureError(f"CLK sits at {clk:.3f} V from {start * 1e9:.0f} ns, not {clock}")
        # report a core that is not powered down, whose current the figure then holds
        pdh = settled_value(t, waves["v(xdut.xcore.pdh)"], start, stop)
        if pdh < 0.9 * avdd:
            print(f"CLK stopped {clock}: the shifted PD sits at {pdh:.3f} V with AVDD at {avdd:.3f} V, "
                  f"so the core is not powered down")
        high_outputs = [name for name in OUTPUTS if settled_value(t, waves[name], start, stop) > 0.5 * dvdd]
        if high_outputs:
            print(f"CLK stopped {clock}: encoder outputs {', '.join(high_outputs)} are high in power-down")

        # currents, the bench's IREF resistor apart
        resistor = settled_value(t, waves["v(avdd)"] - waves["v(iref)"], start, stop) / IREF_RESISTOR
        avdd_current = supply_current(t, waves["i(vavdd)"], start, stop) - resistor
        dvdd_current = supply_current(t, waves["i(vdvdd)"], start, stop)
        total = avdd_current + dvdd_current
        print(f"CLK stopped {clock}: AVDD {avdd_current * 1e6:.4f} uA, DVDD {dvdd_current * 1e6:.4f} uA, "
              f"together {total * 1e6:.4f} uA; the IREF resistor {resistor * 1e6:.4f} uA apart")
        windows.append((avdd_current, dvdd_current, resistor, total))

    # the worse clock level of each figure
    for name, values in zip(("avdd_ua", "dvdd_ua", "iref_resistor_ua", "current_ua"), zip(*windows)):
        figure(name, max(values) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
