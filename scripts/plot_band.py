#!/usr/bin/env python3
"""SFDR and THD of the model over the bioimpedance band"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model_band import HEADER, RESULTS_FILE  # noqa: E402  (also puts python/ on the path)
from plot_datasheet import CORNER_COLOURS, CORNERS, RUN_NAME, netlist_kind, save  # noqa: E402

from dac8 import MeasureError  # noqa: E402
from dac8.band import BAND_RECORD, BAND_TONES_HZ, SAMPLE_RATE_HZ, coherent_bin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUNS = ROOT / "build" / "signoff" / "band" / "spec"
BENCH = "band"
RUN = "make band (signoff sim benches/band.toml band)"
RTC_STATES = ((1, "on"), (0, "off"))


def read_results(path):
    """Frequency, SFDR and THD of each tone with RTC on and off, keyed by (tone_hz, rtc_en)."""
    try:
        lines = [line for line in Path(path).read_text(encoding="utf-8").splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    if not lines or lines[0].strip() != HEADER:
        raise MeasureError(f"{path}: the first line is not {HEADER!r}")

    # Check every line against the band's own tones and record
    results = {}
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(token) for token in line.split(",")]
        except ValueError:
            values = []
        if len(values) != 8 or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}, line {number}: {line.strip()!r} is not eight numbers")
        tone_hz, frequency, tone_bin, points, rtc_en, sfdr_dbc, _, thd_dbc = values
        if tone_hz not in BAND_TONES_HZ or rtc_en not in (0, 1):
            raise MeasureError(f"{path}, line {number}: tone {tone_hz:g} Hz, RTC_EN {rtc_en:g} is not in the band")
        expected_bin = coherent_bin(tone_hz, BAND_RECORD)
        if points != BAND_RECORD or tone_bin != expected_bin \
                or abs(frequency - expected_bin * SAMPLE_RATE_HZ / BAND_RECORD) > 1e-3:
            raise MeasureError(f"{path}, line {number}: bin {tone_bin:g} of {points:g} points at {frequency:g} Hz, "
                               f"expected bin {expected_bin} of {BAND_RECORD}")
        if not sfdr_dbc > 0 or not thd_dbc < 0:
            raise MeasureError(f"{path}, line {number}: SFDR {sfdr_dbc:g} dBc and THD {thd_dbc:g} dBc "
                               f"put a spur above the carrier")
        key = (tone_hz, int(rtc_en))
        if key in results:
            raise MeasureError(f"{path}, line {number}: tone {tone_hz:g} Hz, RTC_EN {rtc_en:g} again")
        results[key] = (frequency, sfdr_dbc, thd_dbc)

    missing = [f"{tone:g} Hz RTC_EN {rtc_en}" for tone in BAND_TONES_HZ for rtc_en, _ in RTC_STATES
               if (tone, rtc_en) not in results]
    if missing:
        raise MeasureError(f"{path} has no line for {', '.join(missing)}")
    return results


def read_runs(folder, corners):
    """Results of every mismatch sample at each corner, with the run folders."""
    runs = sorted(path for path in (Path(folder) / BENCH).glob("*") if path.is_dir())
    if not runs:
        raise MeasureError(f"no run of {BENCH} under {folder} (run make band first)")
    found = {}
    for run in runs:
        match = RUN_NAME.match(run.name)
        if not match["sample"]:
            raise MeasureError(f"{run.name} ran without mismatch, and the band is read on mismatch samples")
        found.setdefault(match["corner"], {})[int(match["sample"])] = (run, read_results(run / RESULTS_FILE))

    # Require exactly the given corners, each with the same samples
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise MeasureError(f"no run of {BENCH} at {', '.join(missing)} under {folder}")
    extra = sorted(set(found) - set(corners))
    if extra:
        raise MeasureError(f"{folder} holds runs at {', '.join(extra)}, outside {', '.join(corners)}")
    samples = {corner: sorted(found[corner]) for corner in corners}
    if len({tuple(numbers) for numbers in samples.values()}) != 1:
        raise MeasureError("the corners ran other samples: "
                           + "; ".join(f"{corner} {numbers}" for corner, numbers in samples.items()))
    return {corner: found[corner] for corner in corners}


def spread(values):
    """The least and the greatest of the samples' figures, or the one figure."""
    low, high = f"{min(values):.1f}", f"{max(values):.1f}"
    return low if low == high else f"{low} to {high}"


def tables(runs):
    """Markdown tables of SFDR and THD, tone by tone, with the spread of the samples at each corner."""
    corners = list(runs)
    first = next(iter(runs[corners[0]].values()))[1]
    blocks = []
    for column, name in ((1, "SFDR to Nyquist (dBc)"), (2, "THD, harmonics 2 to 10 (dBc)")):
        lines = [f"| Tone | RTC | {' | '.join(corners)} |", "|---|---|" + "---|" * len(corners)]
        for tone in BAND_TONES_HZ:
            for rtc_en, state in RTC_STATES:
                cells = [spread([results[(tone, rtc_en)][column] for _, results in runs[corner].values()])
                         for corner in corners]
                lines.append(f"| {first[(tone, rtc_en)][0] / 1e3:.4g} kHz | {state} | {' | '.join(cells)} |")
        blocks.append(f"{name}\n\n" + "\n".join(lines))
    return "\n\n".join(blocks) + "\n"


def worst_samples(runs, corner, rtc_en):
    """Frequencies, and the lowest SFDR and highest THD over the corner's samples, tone by tone."""
    frequencies, sfdr_dbc, thd_dbc = [], [], []
    for tone in BAND_TONES_HZ:
        rows = [results[(tone, rtc_en)] for _, results in runs[corner].values()]
        frequencies.append(rows[0][0])
        sfdr_dbc.append(min(row[1] for row in rows))
        thd_dbc.append(max(row[2] for row in rows))
    return frequencies, sfdr_dbc, thd_dbc


def plot(runs, output):
    folders = [folder for corner in runs for folder, _ in runs[corner].values()]
    samples = len(next(iter(runs.values())))
    kinds = " and ".join(sorted({netlist_kind(folder) for folder in folders}))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    for corner in runs:
        for rtc_en, state in RTC_STATES:
            frequencies, sfdr_dbc, thd_dbc = worst_samples(runs, corner, rtc_en)
            style = dict(color=CORNER_COLOURS.get(corner), marker="o" if rtc_en else "s",
                         linestyle="-" if rtc_en else "--", label=f"{corner}, RTC {state}")
            top.semilogx(frequencies, sfdr_dbc, **style)
            bottom.semilogx(frequencies, thd_dbc, **style)
    top.set_ylabel("SFDR to Nyquist (dBc)")
    bottom.set_ylabel("THD, H2 to H10 (dBc)")
    bottom.set_xlabel("tone frequency (Hz)")
    top.set_title("Model SFDR and THD over the bioimpedance band, worst of "
                  f"{samples} mismatch sample{'s' * (samples > 1)} a corner\n"
                  f"{RUN}, {BAND_RECORD} points at 50 MS/s\nparameters from the {kinds}", fontsize=8)
    for axis in (top, bottom):
        axis.xaxis.set_major_formatter(matplotlib.ticker.EngFormatter(unit="Hz"))
        axis.grid(alpha=0.3, which="both")
    bottom.legend(fontsize=7, ncol=3)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description="Tabulate and plot the band runs at each corner.")
    parser.add_argument("runs", type=Path, nargs="?", default=DEFAULT_RUNS,
                        help=f"spec folder of the runs (default {DEFAULT_RUNS.relative_to(ROOT)})")
    parser.add_argument("--corner", nargs="+", default=CORNERS, help="corners that the runs must hold")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "band.png")
    args = parser.parse_args()

    try:
        runs = read_runs(args.runs, args.corner)
        print(f"{sum(map(len, runs.values()))} runs read from {args.runs}", flush=True)
        text = tables(runs)
        print(text, end="")
        (args.runs / "band.md").write_text(text)
        args.out.parent.mkdir(parents=True, exist_ok=True)
        plot(runs, args.out)
    except MeasureError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
