#!/usr/bin/env python3
"""Wall time of each bench's runs in a sign-off folder"""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder} holds {len(times)} files, too few to time the run")
    return max(times) - min(times)


def bench_times(spec):
    """Least and greatest run time of each bench, with its number of runs."""
    spec = Path(spec)
    if not spec.is_dir():
        raise ValueError(f"{spec} is not a folder of bench runs")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            times[bench.name] = (len(runs), min(runs), max(runs))
    if not times:
        raise ValueError(f"{spec} holds no bench runs")
    return times


def main():
    parser = argparse.ArgumentParser(description="Print the wall time of each bench's runs in a sign-off folder")
    parser.add_argument("spec", type=Path, nargs="+", help="a spec folder, such as build/signoff/dac8/spec")
    arguments = parser.parse_args()
    for spec in arguments.spec:
        print(f"| Bench in {spec} | Runs | Least | Longest |")
        print("|---|---|---|---|")
        for bench, (count, least, longest) in bench_times(spec).items():
            print(f"| `{bench}` | {count} | {least / 60:.2f} min | {longest / 60:.2f} min |")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
