#!/usr/bin/env python3
"""Latest closing of the drivers' latches"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from dac8 import MeasureError  # noqa: E402
from dac8.measure import crossings, moves_in  # noqa: E402
from dac8.waves import read_wrdata  # noqa: E402

UNARY = 16
BINARY = 4
INPUTS = [f"unary_{index}" for index in range(UNARY)] + [f"bin_{index}" for index in range(BINARY)]
GATES = [f"xdut.xrow.g{side}u_{index}" for index in range(UNARY) for side in "np"] + \
        [f"xdut.xrow.g{side}b_{index}" for index in range(BINARY) for side in "np"]
CLOCK_START = 9.95e-9
PERIOD = 20e-9
STOP = 42e-9


def model_lines(process, passives):
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    return [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        *(f".include {combined / 'continuous' / name}" for name in (
            f"parameters_fet_{process}.spice", f"parameters_res_{passives}.spice",
            f"parameters_cap_{passives}.spice", "models_global.spice", "models_fet.spice",
            "models_bjt.spice", "models_diodes.spice", "models_resistors.spice",
            "models_capacitors.spice")),
        f".include {combined / 'corners' / f'{process}.spice'}",
        f".include {combined / 'corners' / process / 'specialized_cells.spice'}",
        f".include {combined / 'rescap' / f'res_{passives}__cap_{passives}.spice'}",
        f".include {combined / 'rescap' / f'res_{passives}__cap_{passives}__lin.spice'}",
    ]


def write_deck(folder, process, passives, avdd, dvdd, temp, delays, row=None):
    """Drivers whose data moves at the given delays after each rising edge of the CLK pin.

    row is a netlist of switch_row, such as its extraction, simulated in place of its schematic.
    """
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    lines = [f"latch closing at {process}, AVDD {avdd} V, DVDD {dvdd} V, {temp} C", *model_lines(process, passives)]
    lines += [f".temp {temp}", f".include {kit / 'sky130_fd_sc_hd.spice'}"]
    row_files = [Path(row).resolve()] if row else [ROOT / "circuits" / f"{cell}.spice" for cell in (
        "switch_pair", "latch_driver", "clock_buffer", "switch_row")]
    lines += [f".include {ROOT / 'circuits' / f'{cell}.spice'}" for cell in (
        "unary_array", "binary_sources", "bias", "output_load", "power_down", "dac8_core")]
    lines += [f".include {path}" for path in row_files]
    lines += [
        f"VAVDD avdd 0 {avdd}",
        f"VDVDD dvdd 0 {dvdd}",
        "IREF avdd iref 62.75u",
        "RIREF avdd iref 10meg",
        f"VCLK clk_src 0 PULSE(0 {dvdd} {CLOCK_START} 100p 100p 9.9n {PERIOD})",
        "XCLK clk_src 0 0 dvdd dvdd clk sky130_fd_sc_hd__clkbuf_4",
        "XROOT clk 0 0 dvdd dvdd clk_root sky130_fd_sc_hd__clkbuf_16",
        "CROOT clk_root 0 50f",
    ]

    # Move every input once up and once down, each at its own delay after a rising edge
    edge = CLOCK_START + 50e-12
    for name, delay in zip(INPUTS, delays):
        up = edge + delay
        down = up + PERIOD
        lines.append(f"V{name} {name}_src 0 PWL(0 0 {up:.4e} 0 {up + 50e-12:.4e} {dvdd} "
                     f"{down:.4e} {dvdd} {down + 50e-12:.4e} 0)")
        lines.append(f"XB{name} {name}_src 0 0 dvdd dvdd {name} sky130_fd_sc_hd__buf_2")
    lines.append("XDUT " + " ".join(INPUTS) + " clk 0 iref outp outn avdd 0 dvdd dac8_core")
    lines += ["RLP outp avdd 500", "RLN outn avdd 500"]

    saved = " ".join(f"v({node})" for node in ["clk", "xdut.xrow.ck", "xdut.xrow.ckb", *INPUTS, *GATES])
    lines += [
        ".option klu",
        ".options reltol=1e-5",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {saved}",
        f"tran 5p {STOP:.4e} 0 10p",
        f"wrdata closing.txt {saved}",
        ".endc",
        ".end",
    ]
    (folder / "closing.sp").write_text("\n".join(lines) + "\n")

    # Read the kit's models as ngspice needs them
    (folder / ".spiceinit").write_text("set ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")


def judge(waves, avdd, dvdd):
    """Delay of every input from the CLK pin and whether its driver moved while CLK was high."""
    time = waves.time
    rises = crossings(time, waves["v(clk)"], dvdd / 2, "rise")
    falls = crossings(time, waves["v(clk)"], dvdd / 2, "fall")
    if len(rises) < 2 or len(falls) < 1:
        raise MeasureError("the CLK pin has fewer than two rising edges")
    windows = [(rise, falls[falls > rise][0] if np.any(falls > rise) else time[-1]) for rise in rises[:2]]

    # Closing of the clock phases after each rising edge
    ck = crossings(time, waves["v(xdut.xrow.ck)"], avdd / 2, "rise")
    ckb = crossings(time, waves["v(xdut.xrow.ckb)"], avdd / 2, "fall")
    phases = max(ck[ck > rises[0]][0], ckb[ckb > rises[0]][0]) - rises[0]

    results = []
    for index, name in enumerate(INPUTS):
        edges = crossings(time, waves[f"v({name})"], dvdd / 2, "both")
        if len(edges) != 2:
            raise MeasureError(f"{name} crosses half of DVDD {len(edges)} times, not twice")
        delay = max(edges[0] - rises[0], edges[1] - rises[1])
        kind, number = ("u", index) if index < UNARY else ("b", index - UNARY)
        moved = any(len(moves_in(time, waves[f"v(xdut.xrow.g{side}{kind}_{number})"], avdd / 2, windows))
                    for side in "np")
        results.append((delay, moved))
    return phases, results


def closing_time(results):
    """Least delay from which no later input disturbs its driver."""
    ordered = sorted(results)
    if ordered[-1][1]:
        raise MeasureError("even the latest data change reaches the switches, so the range is too early")
    if not ordered[0][1]:
        raise MeasureError("even the earliest data change is held off, so the range is too late")
    last_moved = max(index for index, (_, moved) in enumerate(ordered) if moved)
    return ordered[last_moved + 1][0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find when the drivers' latches have closed after CLK rises.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "flow" / "latch_closing")
    parser.add_argument("--process", default="ss")
    parser.add_argument("--passives", default="high")
    parser.add_argument("--avdd", type=float, default=1.62)
    parser.add_argument("--dvdd", type=float, default=1.62)
    parser.add_argument("--temp", type=float, default=-20)
    parser.add_argument("--first", type=float, default=-0.4, help="earliest data delay, ns")
    parser.add_argument("--step", type=float, default=0.04, help="delay step, ns")
    parser.add_argument("--row", type=Path, help="netlist of switch_row in place of its schematic")
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        parser.error("PDK_ROOT is not set")
    if args.row and not args.row.is_file():
        parser.error(f"{args.row} does not exist")

    name = f"{args.process}_a{args.avdd}_d{args.dvdd}_t{args.temp:g}_from{args.first:g}"
    folder = args.out / name
    folder.mkdir(parents=True, exist_ok=True)
    delays = [(args.first + args.step * index) * 1e-9 for index in range(len(INPUTS))]
    write_deck(folder, args.process, args.passives, args.avdd, args.dvdd, args.temp, delays, args.row)
    print(f"switch_row from {args.row or 'its schematic'}", flush=True)

    # Simulate
    print(f"simulating {folder / 'closing.sp'}", flush=True)
    run = subprocess.run(["ngspice", "-b", "closing.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "closing.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"latch_closing: ngspice failed, see {folder / 'closing.log'}", file=sys.stderr)
        return 1

    # Judge
    try:
        phases, results = judge(read_wrdata(folder / "closing.txt"), args.avdd, args.dvdd)
        for delay, moved in sorted(results):
            print(f"  data {delay * 1e9:7.3f} ns after CLK: {'reaches the switches' if moved else 'held off'}")
        print(f"clock phases settled {phases * 1e9:.3f} ns after CLK")
        print(f"latch closed {closing_time(results) * 1e9:.3f} ns after CLK")
    except MeasureError as error:
        print(f"latch_closing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
