"""Shared set-up of the model's command benches"""

import os
import sys
import time
from pathlib import Path

from benchpath import figure

from dac8 import MeasureError
from dac8.parameters import TOGGLED, cell_label, describe, format_parameters, read_parameters, run_deck
from dac8.reference import run_iref

__all__ = ["figure", "characterise", "environment", "main_guard"]


def environment():
    """Run folder, deck header, cell netlist and AVDD from the sign-off's variables."""
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set, so the bench has no corner to run")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise MeasureError(f"{name} names {values[name]}, which does not exist")
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {values['SIGNOFF_VDD']!r}, not a number") from None
    folder = Path(values["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], vdd


def characterise(folder, header, netlist, vdd, ramp_starts=(), clocked=True):
    """Run the parameter deck at the run's IREF, print every parameter and write the model's parameter file."""
    iref = run_iref()
    print(f"IREF {iref * 1e6:.4g} uA", flush=True)
    cpu = run_deck(folder, header, netlist, vdd, ramp_starts, clocked, iref=iref)
    print(f"ngspice took {cpu:.1f} s of CPU", flush=True)
    parameters, checks = read_parameters(folder, vdd, clocked, iref=iref)
    for line in describe(parameters):
        print(line)
    if not clocked:
        print("latency, skews and glitch areas not measured: the static ramp holds each code for whole cycles")
    for name, side, error in checks["superposition"]:
        print(f"superposition check, every cell {name}, side {side.upper()}: {error * 1e9:+.3f} nA")
    if "dynamics" in checks:
        print(f"differential tau {checks['tau'] * 1e9:.4f} ns")
        rows = [(f"{cell_label(cell)}, CLK on the core alone", measured)
                for cell, measured in zip(TOGGLED, checks["dynamics"])]
        rows.append((f"{cell_label(TOGGLED[0])}, the whole circuit's load on CLK", checks["loaded"]))
        for label, measured in rows:
            print(f"{label}: midpoint {measured.midpoints[0] * 1e12:.1f} ps after the edge at turn-on, "
                  f"{measured.midpoints[1] * 1e12:.1f} ps at turn-off, latency {measured.latency * 1e12:.1f} ps, "
                  f"glitch area on {measured.area_on * 1e12:+.4f} pV s, off {measured.area_off * 1e12:+.4f} pV s")
        shift = checks["loaded"].latency - checks["dynamics"][0].latency
        print(f"the whole circuit's load on CLK delays the switches by {shift * 1e12:.1f} ps")
    path = folder / "model_parameters.txt"
    path.write_text(format_parameters([parameters]))
    print(f"wrote {path}", flush=True)
    return parameters, path


def main_guard(main):
    """Run main, turning a measurement error into a non-zero exit."""
    started = time.process_time()
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
    children = os.times()
    print(f"CPU time: {time.process_time() - started + children.children_user + children.children_system:.1f} s "
          f"(Python, ngspice and Icarus)", flush=True)
