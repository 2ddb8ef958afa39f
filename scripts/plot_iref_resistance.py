#!/usr/bin/env python3
"""AVDD rejection against IREF's source resistance"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plot_datasheet import CORNER_COLOURS, CORNERS, netlist_kind, row_limit, save  # noqa: E402  (also puts python/ on the path)
from post_psrr import CODES, FIGURES_FILE, full_scale_code, gates_off_rail, read_printed  # noqa: E402

from dac8 import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUNS = ROOT / "build" / "signoff" / "iref-resistance" / "spec"
BENCH = "psrr_iref"
ROW = "psrr_avdd_full"
REQUIRED_OHMS = 10e6
RUN_NAME = re.compile(r"^(?P<corner>.+)_riref_(?P<value>[0-9.]+)(?P<suffix>[a-z]*)$")
VALUE = re.compile(r"^(?P<value>[0-9.]+)(?P<suffix>[a-z]*)$")
SUFFIXES = {"": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}
CODE_NAMES = {0: "avdd_code0_db", 128: "avdd_mid_db", 255: "avdd_code255_db"}
CODE_STYLES = {0: "-", 128: ":", 255: "--"}


def resistance(value, suffix):
    """Ohms of a SPICE value such as 3meg."""
    if suffix not in SUFFIXES:
        raise MeasureError(f"riref {value}{suffix} has an unknown suffix {suffix!r}")
    return float(value) * SUFFIXES[suffix]


def spice_resistance(text):
    """Ohms of a SPICE value such as 3meg."""
    match = VALUE.match(text.strip().lower())
    if match is None:
        raise MeasureError(f"riref {text!r} is not a SPICE value")
    return resistance(match["value"], match["suffix"])


def read_sweep(folder, corners, resistances, bench=BENCH):
    """AVDD rejection at each code for every corner and resistance, checked as the bench checks it."""
    folder = Path(folder)
    runs = sorted(path for path in (folder / bench).glob("*") if path.is_dir())
    if not runs:
        raise MeasureError(f"no run of {bench} under {folder} (run make iref-resistance first)")
    sweep = {}
    kinds = set()
    for run in runs:
        match = RUN_NAME.match(run.name)
        if match is None:
            raise MeasureError(f"{run.name} is not named CORNER_riref_VALUE")
        ohms = resistance(match["value"], match["suffix"])

        # repeat the bench's own checks on every run
        if gates_off_rail(run):
            raise MeasureError(f"{run}: switch gates are not at a rail")
        printed = read_printed(run / FIGURES_FILE)
        full_scale_code(printed, "avdd")
        missing = [name for name in CODE_NAMES.values() if name not in printed]
        if missing:
            raise MeasureError(f"{run / FIGURES_FILE} holds no {', '.join(missing)}")
        sweep[match["corner"], ohms] = {code: printed[name] for code, name in CODE_NAMES.items()}
        kinds.add(netlist_kind(run))

    # exactly every corner at every resistance
    resistances = sorted(resistances)
    expected = {(corner, ohms) for corner in corners for ohms in resistances}
    gaps = [f"{corner} at {ohms / 1e6:g} Mohm" for corner, ohms in sorted(expected - set(sweep))]
    if gaps:
        raise MeasureError(f"the sweep has no run at {', '.join(gaps)}")
    extra = [f"{corner} at {ohms / 1e6:g} Mohm" for corner, ohms in sorted(set(sweep) - expected)]
    if extra:
        raise MeasureError(f"the folder holds runs outside the sweep, at {', '.join(extra)}")
    return sweep, list(corners), resistances, " and ".join(sorted(kinds))


def table(sweep, corners, resistances):
    """Markdown table of the sweep, the worse full-scale code last."""
    lines = ["| Corner | IREF source resistance | Code 0 | Code 128 | Code 255 | Full scale, worse of 0 and 255 |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        for ohms in resistances:
            figures = sweep[corner, ohms]
            full = min(figures[0], figures[255])
            lines.append(f"| {corner} | {ohms / 1e6:g} Mohm | {figures[0]:.2f} dB | {figures[128]:.2f} dB | "
                         f"{figures[255]:.2f} dB | {full:.2f} dB |")
    return "\n".join(lines)


def plot(sweep, corners, resistances, netlist, limit, output):
    figure, axis = plt.subplots(figsize=(7, 4.2))
    megohms = [ohms / 1e6 for ohms in resistances]
    for corner in corners:
        for code in CODES:
            axis.semilogx(megohms, [sweep[corner, ohms][code] for ohms in resistances], CODE_STYLES[code],
                          marker="o", markersize=3, linewidth=1, color=CORNER_COLOURS.get(corner),
                          label=f"{corner}, code {code}")
    axis.axhline(limit, color="black", linewidth=0.8, label=f"limit {limit:g} dB")
    axis.axvline(REQUIRED_OHMS / 1e6, color="grey", linewidth=0.8, linestyle="-.",
                 label=f"least at the pin, {REQUIRED_OHMS / 1e6:g} Mohm")
    axis.set_xticks(megohms)
    axis.set_xticklabels([f"{value:g}" for value in megohms])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_ylim(limit - 5, max(max(figures.values()) for figures in sweep.values()) + 5)
    axis.set_xlabel("IREF source resistance (Mohm)")
    axis.set_ylabel("AVDD rejection at 1 MHz (dB)")
    axis.set_title("AVDD ripple rejection against IREF's source resistance, 50 mV at 1 MHz, AC\n"
                   f"psrr deck, no mismatch, {netlist}", fontsize=9)
    axis.legend(fontsize=7, ncol=3, loc="center right", bbox_to_anchor=(1.0, 0.6))
    axis.grid(alpha=0.3, which="both")
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description="Tabulate and plot the psrr_iref sweep.")
    parser.add_argument("runs", type=Path, nargs="?", default=DEFAULT_RUNS,
                        help=f"spec folder of the sweep (default {DEFAULT_RUNS.relative_to(ROOT)})")
    parser.add_argument("--resistances", required=True,
                        help="the sweep's IREF source resistances as given to --at riref, such as 1meg,3meg")
    parser.add_argument("--corner", nargs="+", default=CORNERS, help="the sweep's corners")
    parser.add_argument("--bench", default=BENCH, help=f"bench of the runs (default {BENCH})")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "psrr_iref_resistance.png")
    args = parser.parse_args()

    try:
        resistances = [spice_resistance(value) for value in args.resistances.split(",")]
        sweep, corners, resistances, netlist = read_sweep(args.runs, args.corner, resistances, args.bench)
        print(f"{len(sweep)} runs read from {args.runs}, {netlist}", flush=True)
        text = table(sweep, corners, resistances)
        print(text)
        (args.runs / "iref_resistance.md").write_text(text + "\n")
        args.out.parent.mkdir(parents=True, exist_ok=True)
        plot(sweep, corners, resistances, netlist, row_limit(ROW), args.out)
    except MeasureError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
