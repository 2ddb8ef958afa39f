#!/usr/bin/env python3
"""Datasheet plots from sign-off run folders"""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from post_ramp import MIN_SPAN, composed_ramps  # noqa: E402  (also puts python/ on the path)

from dac8.measure import endpoint_inl_dnl  # noqa: E402
from dac8.waves import read_wrdata  # noqa: E402


def trace(time, vout, ylabel, title, output, height, linewidth):
    """One output trace against time, written to output."""
    figure, axis = plt.subplots(figsize=(7, height))
    axis.plot(time, vout, linewidth=linewidth)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, output)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def plot_full(folder, output, note):
    waves = read_wrdata(folder / "full.txt", names=["v(outp)", "v(outn)", "v(clk)"])
    trace(waves.time * 1e9, waves["v(outp)"] - waves["v(outn)"], "VOUT (V)",
          f"Whole circuit with its encoder: reset, MSB sequence, one sine period\n{note}", output, 3.2, 0.8)


def plot_ramp(folders, output, note):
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
    top.set_title(f"Static linearity, 16 start positions x {len(folders)} mismatch samples\n{note}", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, output)


def plot_glitch(folder, output, note):
    waves = read_wrdata(folder / "glitch.txt", names=["v(outp)", "v(outn)"])
    time = waves.time * 1e9
    window = (time > 78) & (time < 92)
    trace(time[window], 1e3 * (waves["v(outp)"] - waves["v(outn)"])[window], "VOUT (mV)",
          f"Mid-scale carry 127 to 128, start position held\n{note}", output, 3, 0.9)


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet plots from sign-off run folders.")
    parser.add_argument("--full", type=Path, required=True, help="run folder of the full bench")
    parser.add_argument("--ramp", type=Path, nargs="+", required=True, help="run folders of the ramp bench")
    parser.add_argument("--glitch", type=Path, required=True, help="run folder of the glitch bench")
    parser.add_argument("--note", required=True, help="the run that made the data, printed on each plot")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    plot_full(args.full, args.out / "full_tt.png", args.note + ", tt")
    plot_ramp(args.ramp, args.out / "linearity_tt.png", args.note + ", tt")
    plot_glitch(args.glitch, args.out / "glitch_ss_cold.png", args.note + ", ss_cold")


if __name__ == "__main__":
    main()
