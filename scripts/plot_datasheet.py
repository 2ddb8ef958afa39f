#!/usr/bin/env python3
"""Datasheet plots from sign-off run folders"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from post_ramp import MIN_SPAN, composed_ramps  # noqa: E402  (also puts python/ on the path)
from post_noise import BAND_HZ, SPOT_HZ  # noqa: E402
from post_settle import FINAL_WINDOW, STEP_UPDATES, step_settling  # noqa: E402

from clocked import clock_edges  # noqa: E402
from dac8 import MeasureError  # noqa: E402
from dac8.measure import endpoint_inl_dnl, settled_value  # noqa: E402
from dac8.noise import read_density  # noqa: E402
from dac8.waves import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUNS = ROOT / "build" / "signoff" / "dac8" / "spec"
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
RUN_NAME = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")
PLOTS = ("full", "linearity", "settle", "glitch", "noise", "spectrum")
DEFAULT_PLOTS = ("full", "linearity", "settle", "glitch", "noise")


class Runs:
    """Run folders of each bench and corner under one or more spec folders."""

    def __init__(self, roots):
        self.roots = [Path(root) for root in roots]
        missing = [str(root) for root in self.roots if not root.is_dir()]
        if missing:
            raise MeasureError(f"no run folder {', '.join(missing)} (run signoff sim or signoff run first)")

    def folders(self, bench, corner):
        """Every sample's folder of bench at corner, from the first root that has any."""
        for root in self.roots:
            found = []
            for folder in sorted((root / bench).glob(f"{corner}*")):
                match = RUN_NAME.match(folder.name)
                if folder.is_dir() and match and match["corner"] == corner:
                    found.append(folder)
            if found:
                return found
        raise MeasureError(f"no run of bench {bench} at {corner} under {', '.join(map(str, self.roots))}")


DRAWN_BLOCKS = (("unary_array", "array"), ("binary_sources", "binary sources"), ("switch_row", "switching row"))


def netlist_kind(folder):
    """Which drawn blocks a run simulated as their extraction."""
    cells = folder / "cells.spice"
    try:
        text = cells.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"{cells} does not exist, so the run's netlist is unknown") from None
    drawn = [name for cell, name in DRAWN_BLOCKS if f"{cell}, extracted" in text]
    if not drawn:
        return "schematic array"
    if len(drawn) == 1:
        return f"extracted {drawn[0]}"
    return f"extracted {', '.join(drawn[:-1])} and {drawn[-1]}"


def title_line(run, corner, folders):
    """The run, corner, mismatch and netlist of a plot."""
    kinds = sorted({netlist_kind(folder) for folder in folders})
    samples = [RUN_NAME.match(folder.name)["sample"] for folder in folders]
    samples = [sample for sample in samples if sample]
    if not samples:
        mismatch = "no mismatch"
    elif len(samples) == 1:
        mismatch = f"mismatch sample {samples[0]}"
    else:
        mismatch = f"{len(samples)} mismatch samples"
    return f"{run}, {corner}, {mismatch}, {' and '.join(kinds)}"


def row_limit(name, bound="min"):
    """A row's limit from the specification's limits file."""
    path = ROOT / "signoff" / "dac8.limits.toml"
    rows = [row for row in tomllib.loads(path.read_text(encoding="utf-8")).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or bound not in rows[0]:
        raise MeasureError(f"{path} holds no row {name} with a {bound} value")
    return float(rows[0][bound])


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    print(f"wrote {output}", flush=True)


def trace(time, vout, ylabel, title, output, height, linewidth):
    """One output trace against time, written to output."""
    figure, axis = plt.subplots(figsize=(7, height))
    axis.plot(time, vout, linewidth=linewidth)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, output)


def plot_full(runs, run, output):
    folder = runs.folders("full", "tt")[0]
    waves = read_wrdata(folder / "full.txt", names=["v(outp)", "v(outn)", "v(clk)"])
    trace(waves.time * 1e9, waves["v(outp)"] - waves["v(outn)"], "VOUT (V)",
          "Whole circuit with its encoder: reset, MSB sequence, one sine period\n"
          f"{title_line(run, 'tt', [folder])}", output, 3.2, 0.8)


def plot_linearity(runs, run, corner, output):
    folders = runs.folders("ramp", corner)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    codes = np.arange(256)
    for folder in folders:
        for vout in composed_ramps(folder).values():
            linearity = endpoint_inl_dnl(vout, MIN_SPAN)
            top.plot(codes, linearity.inl, linewidth=0.5, color="tab:blue", alpha=0.4)
            bottom.plot(codes[:-1], linearity.dnl[:255], linewidth=0.5, color="tab:red", alpha=0.4)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("Static linearity, end-point line, 16 start positions\n"
                  f"{title_line(run, corner, folders)}", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, output)


def clocked_steps(folder, file_name):
    """VOUT, time from each step's falling CLK edge, and the settled values around it."""
    waves = read_wrdata(folder / file_name, names=["v(outp)", "v(outn)", "v(clk)", "v(dvdd_src)"])
    vout = waves["v(outp)"] - waves["v(outn)"]
    _, falls = clock_edges(waves)
    if len(falls) < max(STEP_UPDATES) + 2:
        raise MeasureError(f"{folder / file_name}: {len(falls)} falling CLK edges, "
                           f"at least {max(STEP_UPDATES) + 2} are needed")
    steps = []
    for update in STEP_UPDATES:
        edge, stop = falls[update], falls[update + 1]
        old = settled_value(waves.time, vout, edge - FINAL_WINDOW, edge)
        new = settled_value(waves.time, vout, stop - FINAL_WINDOW, stop)
        window = (waves.time >= edge - 2e-9) & (waves.time <= stop)
        steps.append((waves.time[window] - edge, vout[window], old, new))
    return steps


def plot_settle(runs, run, corner, output):
    folder = runs.folders("settle", corner)[0]
    settling = step_settling(read_wrdata(folder / "settle.txt", names=["v(outp)", "v(outn)", "v(clk)", "v(dvdd_src)"]))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    for (time, vout, _, new), label in zip(clocked_steps(folder, "settle.txt"), ("0 to 255", "255 to 0")):
        top.plot(time * 1e9, vout, linewidth=0.9, label=label)
        bottom.plot(time * 1e9, (vout - new) / settling.lsb, linewidth=0.9, label=label)
    for level in (-settling.band, settling.band):
        bottom.axhline(level / settling.lsb, color="black", linewidth=0.6, linestyle="--")
    top.set_ylabel("VOUT (V)")
    bottom.set_ylabel("error (LSB)")
    bottom.set_ylim(-2, 2)
    bottom.set_xlabel("time from the falling CLK edge (ns)")
    top.set_title(f"Full-scale steps, band of 0.5 LSB of {settling.lsb * 1e3:.3f} mV (the step over 255) dashed\n"
                  f"{title_line(run, corner, [folder])}", fontsize=9)
    top.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, output)


def plot_glitch(runs, run, corner, output):
    folder = runs.folders("glitch", corner)[0]
    figure, axis = plt.subplots(figsize=(7, 3))
    for (time, vout, old, new), label in zip(clocked_steps(folder, "glitch.txt"), ("127 to 128", "128 to 127")):
        axis.plot(time * 1e9, 1e3 * (vout - old) / np.sign(new - old), linewidth=0.9, label=label)
    axis.set_xlim(-2, 12)
    axis.set_xlabel("time from the falling CLK edge (ns)")
    axis.set_ylabel("VOUT less the old level (mV)")
    axis.set_title("Mid-scale carry, start position held, the falling step inverted\n"
                   f"{title_line(run, corner, [folder])}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, output)


def plot_noise(runs, run, corners, output):
    figure, axis = plt.subplots(figsize=(7, 3.4))
    folders = []
    for corner in corners:
        folder = runs.folders("noise", corner)[0]
        folders.append(folder)
        table = read_density(folder / "noise_density.txt")
        axis.loglog(table.frequency, table.density * 1e9, linewidth=1, label=corner,
                    color=CORNER_COLOURS.get(corner))
    axis.axvspan(*BAND_HZ, color="grey", alpha=0.12, label="1 kHz to 25 MHz")
    axis.axvline(SPOT_HZ, color="black", linewidth=0.6, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("density (nV/sqrt(Hz))")
    axis.set_title(f"Differential output noise at code 128, .noise, CLK held low\n"
                   f"{title_line(run, ', '.join(corners), folders)}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, output)


SPECTRUM_HEADER = "bin,frequency_hz,rtc_dbc,thermometer_dbc"


def read_spectrum(path):
    """Bins and the RTC and plain thermometer levels (dBc) of the sfdr bench's spectrum file."""
    try:
        rows = Path(path).read_text(encoding="utf-8").split("\n")
    except FileNotFoundError:
        raise MeasureError(f"spectrum file {path} does not exist") from None
    if rows[0].strip() != SPECTRUM_HEADER:
        raise MeasureError(f"{path}: the first line is {rows[0].strip()!r}, not {SPECTRUM_HEADER!r}")
    values = []
    for number, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        tokens = row.split(",")
        if len(tokens) != 4:
            raise MeasureError(f"{path}, line {number}: {len(tokens)} columns, expected 4")
        try:
            values.append([float(token) for token in tokens])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {row.strip()!r} is not four numbers") from None
    if len(values) < 2:
        raise MeasureError(f"{path}: {len(values)} bin(s), a spectrum needs at least 2")
    bins, _, rtc, thermometer = np.array(values).T
    levels = np.concatenate([rtc, thermometer])
    if not np.all(np.isfinite(levels)):
        raise MeasureError(f"{path}: a level is not finite")
    if np.any(bins < 0) or np.any(bins != np.round(bins)) or np.any(np.diff(bins) <= 0):
        raise MeasureError(f"{path}: the bins are not increasing whole numbers from 0")
    if levels.max() > 0.01:
        raise MeasureError(f"{path}: a bin reads {levels.max():.2f} dBc, above the carrier")
    return bins.astype(int), rtc, thermometer


def plot_spectrum(folder, run, corner, output):
    sample = RUN_NAME.match(Path(folder).name)["sample"]
    files = sorted(Path(folder).glob("spectrum_*.csv"))
    if len(files) != 1:
        raise MeasureError(f"{folder}: {len(files)} spectrum files, expected one spectrum_BIN.csv")
    bins, rtc, thermometer = read_spectrum(files[0])
    figure, axis = plt.subplots(figsize=(7, 3.6))
    # leave out DC, which holds the output's offset
    axis.plot(bins[1:], thermometer[1:], linewidth=0.6, label="plain thermometer", color="tab:orange")
    axis.plot(bins[1:], rtc[1:], linewidth=0.6, label="RTC", color="tab:blue", alpha=0.8)
    axis.set_xlabel("bin (of 8192 at 50 MS/s)")
    axis.set_ylabel("level (dBc)")
    axis.set_ylim(-120, 5)
    mismatch = f"mismatch sample {sample}" if sample else "no mismatch"
    axis.set_title(f"Model output spectrum, RTC against plain thermometer coding, {corner}, {mismatch}\n"
                   f"{run}, model with parameters from the {netlist_kind(folder)}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet plots from sign-off run folders.")
    parser.add_argument("runs", type=Path, nargs="*", default=[DEFAULT_RUNS],
                        help="spec folders that hold BENCH/CORNER_sample_N run folders; each bench "
                             f"is read from the first that has it (default {DEFAULT_RUNS.relative_to(ROOT)})")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=DEFAULT_PLOTS,
                        help="plots to write (default all but spectrum, which needs the model's sfdr runs)")
    parser.add_argument("--corner", nargs="+", default=CORNERS, help="corners to plot")
    parser.add_argument("--run", default="signoff run", help="the run that made the data, printed on each plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args()

    try:
        runs = Runs(args.runs)
        args.out.mkdir(parents=True, exist_ok=True)
        if "full" in args.only:
            plot_full(runs, args.run, args.out / "full_tt.png")
        for corner in args.corner:
            if "linearity" in args.only:
                plot_linearity(runs, args.run, corner, args.out / f"linearity_{corner}.png")
            if "settle" in args.only:
                plot_settle(runs, args.run, corner, args.out / f"settle_{corner}.png")
            if "glitch" in args.only:
                plot_glitch(runs, args.run, corner, args.out / f"glitch_{corner}.png")
            if "spectrum" in args.only:
                folder = runs.folders("sfdr", corner)[0]
                plot_spectrum(folder, args.run, corner, args.out / f"spectrum_{corner}.png")
        if "noise" in args.only:
            plot_noise(runs, args.run, args.corner, args.out / "noise.png")
    except MeasureError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
