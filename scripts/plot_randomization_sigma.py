#!/usr/bin/env python3
"""Randomization gain against the sigma of a unary cell"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model_spurs import SEEDS, UNARY_SIGMA_PCT  # noqa: E402  (also puts python/ on the path)
from plot_datasheet import row_limit, save  # noqa: E402

from dac8 import MeasureError  # noqa: E402
from dac8.spectrum import median  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUNS = ROOT / "build" / "signoff" / "randomization-sigma" / "spec"
ROW = "randomization"
BENCH = "spurs_sigma"
WORST_FILE = "spurs_worst.csv"
HEADER = "seed,unary_sigma_pct,plain_dbc,rtc_dbc"
RUN_NAME = re.compile(r"^tt_unary_sigma_pct_(?P<sigma>[0-9.]+)$")


def read_worst(path, sigma):
    """Worst spur of each seed with RTC off and on, from one run's file."""
    try:
        lines = [line for line in path.read_text(encoding="utf-8").splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    if not lines or lines[0].strip() != HEADER:
        raise MeasureError(f"{path}: the first line is not {HEADER!r}")
    values = []
    for number, line in enumerate(lines[1:], 2):
        tokens = line.split(",")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            row = []
        if len(row) != 4 or not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}, line {number}: {line.strip()!r} is not four numbers")
        values.append(row)
    seeds, sigmas, plain, randomized = np.array(values).T if values else (np.array([]),) * 4
    if list(seeds) != list(SEEDS):
        raise MeasureError(f"{path}: the seeds are not {SEEDS[0]} to {SEEDS[-1]}")
    if np.any(np.abs(sigmas - sigma) > 1e-9 * sigma):
        raise MeasureError(f"{path}: the file's sigma is not the run's {sigma:g}%")
    return plain, randomized


def read_sweep(folder, sigmas):
    """Median worst spur with RTC off and on, and the improvement, at each of the sweep's sigmas."""
    runs = sorted(path for path in (Path(folder) / BENCH).glob("*") if path.is_dir())
    if not runs:
        raise MeasureError(f"no run of {BENCH} under {folder} (run make randomization-sigma first)")
    sweep = {}
    for run in runs:
        match = RUN_NAME.match(run.name)
        if match is None:
            raise MeasureError(f"{run.name} is not named tt_unary_sigma_pct_VALUE")
        sigma = float(match["sigma"])
        plain, randomized = read_worst(run / WORST_FILE, sigma)
        plain_median, rtc_median = median(plain), median(randomized)
        sweep[sigma] = (plain_median, rtc_median, plain_median - rtc_median)

    # exactly the sweep's sigmas
    missing = sorted(set(sigmas) - set(sweep))
    if missing:
        raise MeasureError(f"the sweep has no run at {', '.join(f'{sigma:g}%' for sigma in missing)}")
    extra = sorted(set(sweep) - set(sigmas))
    if extra:
        raise MeasureError(f"the folder holds runs outside the sweep, at {', '.join(f'{sigma:g}%' for sigma in extra)}")
    return dict(sorted(sweep.items()))


def table(sweep):
    lines = ["| Unary-cell sigma | Median worst spur, plain thermometer | Median worst spur, RTC | Improvement |",
             "|---|---|---|---|"]
    for sigma, (plain, randomized, improvement) in sweep.items():
        lines.append(f"| {sigma:g}% | {plain:.2f} dBc | {randomized:.2f} dBc | {improvement:.2f} dB |")
    return "\n".join(lines)


def plot(sweep, limit, limit_sigma, output):
    sigmas = list(sweep)
    plain, randomized, improvement = (np.array(column) for column in zip(*sweep.values()))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.semilogx(sigmas, improvement, marker="o", color="tab:blue", label="median plain less median RTC")
    top.plot([limit_sigma], [limit], marker="^", markersize=9, linestyle="none", color="black",
             label=f"row {ROW}: at least {limit:g} dB at {limit_sigma:g}%")
    top.axhline(limit, color="black", linewidth=0.6, linestyle="--")
    top.set_ylabel("improvement (dB)")
    top.set_title("Randomization gain against the sigma of one 16-LSB unary cell\n"
                  f"model, tt, {len(SEEDS)} seeds a sigma, binary cells sigma x sqrt(16/n)", fontsize=9)
    bottom.semilogx(sigmas, plain, marker="o", color="tab:orange", label="plain thermometer")
    bottom.semilogx(sigmas, randomized, marker="o", color="tab:blue", label="RTC")
    bottom.set_ylabel("median worst spur (dBc)")
    bottom.set_xlabel("sigma of a unary cell (%)")
    bottom.set_xticks(sigmas)
    bottom.set_xticklabels([f"{sigma:g}" for sigma in sigmas])
    bottom.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    for axis in (top, bottom):
        axis.axvline(limit_sigma, color="grey", linewidth=0.6, linestyle=":")
        axis.legend(fontsize=8)
        axis.grid(alpha=0.3, which="both")
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description="Tabulate and plot the spurs runs at each unary-cell sigma.")
    parser.add_argument("runs", type=Path, nargs="?", default=DEFAULT_RUNS,
                        help=f"spec folder of the sweep (default {DEFAULT_RUNS.relative_to(ROOT)})")
    parser.add_argument("--sigmas", required=True,
                        help="the sweep's unary-cell sigmas in percent as given to --at unary_sigma_pct, such as 0.2,1")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "randomization_sigma.png")
    args = parser.parse_args()

    try:
        try:
            sigmas = [float(value) for value in args.sigmas.split(",")]
        except ValueError:
            raise MeasureError(f"--sigmas {args.sigmas!r} is not a list of numbers") from None
        limit, limit_sigma = row_limit(ROW), UNARY_SIGMA_PCT
        sweep = read_sweep(args.runs, sigmas)
        print(f"{len(sweep)} runs read from {args.runs}", flush=True)
        text = table(sweep)
        print(text)
        (args.runs / "randomization_sigma.md").write_text(text + "\n")
        args.out.parent.mkdir(parents=True, exist_ok=True)
        plot(sweep, limit, limit_sigma, args.out)
    except MeasureError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
