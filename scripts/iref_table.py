#!/usr/bin/env python3
"""Figures of a signoff sim run against their limits"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class TableError(Exception):
    """The run folder does not hold every figure that the table needs."""


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None


def configuration(path):
    """Bench names and [[spec]] rows of a configuration and the files that it includes."""
    table = load_toml(path)
    benches = {entry["name"]: entry for entry in table.get("bench", [])}
    rows = list(table.get("spec", []))
    includes = table.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        rows += configuration(ROOT / included)[1]
    return benches, rows


def parse_where(where, corners, conditions):
    """Corner and sample of a run's description, checked against the conditions asked for."""
    words = where.split()
    if not words or words[0] not in corners:
        raise TableError(f"run {where!r} is at none of the corners {', '.join(corners)}")
    sample = None
    if len(words) >= 2 and words[-2] == "sample":
        sample = words[-1]
        words = words[:-2]
    found = {word.split("=", 1)[0].lower() + "=" + word.split("=", 1)[1] for word in words[1:] if "=" in word}
    if len(found) != len(words) - 1 or found != conditions:
        raise TableError(f"run {where!r} was not run at {' '.join(sorted(conditions)) or 'the corner alone'}")
    return words[0], sample


def read_values(path, corners, conditions):
    """{row: {corner: {sample: value}}} and the run of each, from a values.csv of signoff."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise TableError(f"{path} does not begin with the header row,where,value")
    values = {}
    runs = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) < 3:
            raise TableError(f"{path}, line {number}: {','.join(line)!r} is not row,where,value")
        row, where, text = line[:3]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TableError(f"{path}, line {number}: the value {text!r} of {row} is not a finite number")
        corner, sample = parse_where(where, corners, conditions)
        samples = values.setdefault(row, {}).setdefault(corner, {})
        if sample in samples:
            raise TableError(f"{path}, line {number}: {row} at {where} is given twice")
        samples[sample] = value
        runs.setdefault(row, set()).add(where)
    return values, runs


def margin(row, value):
    """Distance of a value inside its row's limits, negative outside."""
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    return min(bars, default=0.0)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "no limit"
    return text + ", stretch" * bool(row.get("stretch"))


def spread_text(numbers):
    low, high = f"{min(numbers):.4g}", f"{max(numbers):.4g}"
    return low if low == high else f"{low} to {high}"


def judge(rows, values, corners):
    """Table lines of each row, and the (row, corner, worst value) of each miss.

    A row must have one value at each corner, or one for each of its samples.
    """
    lines = []
    missed = []
    absent = []
    for row in rows:
        samples = row.get("samples", 0)
        expected = {str(sample) for sample in range(1, samples + 1)} if samples else {None}
        cells = []
        failed = []
        for corner in corners:
            found = values.get(row["name"], {}).get(corner, {})
            if set(found) != expected:
                absent.append(f"{row['name']} at {corner} has {len(found)} of {len(expected)} values")
                continue
            worst = min(found.values(), key=lambda value: margin(row, value))
            cells.append(spread_text(list(found.values())))
            if margin(row, worst) < 0:
                failed.append(corner)
                missed.append((row, corner, worst))
        if len(cells) < len(corners):
            continue
        figure = row["figure"] + f", {samples} samples" * bool(samples)
        verdict = f"missed at {', '.join(failed)}" if failed else "met"
        lines.append(f"| {row['name']} | `{figure}` | {limit_text(row)} | " + " | ".join(cells) + f" | {verdict} |")
    if absent:
        raise TableError("runs gave no value: " + "; ".join(absent))
    return lines, missed


def run_folder_name(where):
    """Folder that signoff gives the run described by where."""
    return re.sub(r"[^\w.+-]", "_", where)


def other_figures(spec, benches, rows, runs, corners):
    """Table lines of the figures that the post scripts and commands print beside the rows' own."""
    lines = []
    for bench, entry in benches.items():
        own = {row["figure"].partition(".")[2].lower() for row in rows if row["figure"].partition(".")[0] == bench}
        wheres = sorted({where for row in rows if row["figure"].partition(".")[0] == bench for where in runs.get(row["name"], ())})
        log = "post.log" if "deck" in entry else "command.log"
        found = {}
        for where in wheres:
            path = spec / bench / run_folder_name(where) / log
            try:
                text = path.read_text(encoding="utf-8", errors="replace")
            except OSError as error:
                raise TableError(f"cannot read {path}: {error}") from None
            for line in text.splitlines():
                match = FIGURE_LINE.match(line.strip())
                if not match or match[1].lower() in own:
                    continue
                try:
                    value = float(match[2])
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise TableError(f"{path}: {line.strip()!r} is not name = number")
                found.setdefault(match[1], {}).setdefault(where.split()[0], []).append(value)
        for name, by_corner in found.items():
            cells = [spread_text(by_corner[corner]) if corner in by_corner else "" for corner in corners]
            lines.append(f"| `{bench}.{name}` | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path, help="the configuration that the run used")
    parser.add_argument("spec", type=Path, help="the run's spec folder, which holds values.csv")
    parser.add_argument("--corners", required=True, help="the corners of the run, with commas between them")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE", help="a condition of every run")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    conditions = {name.lower() + "=" + value for name, _, value in (one.partition("=") for one in args.at)}

    try:
        # take the rows whose bench the configuration holds
        benches, every_row = configuration(args.config)
        rows = [row for row in every_row if row.get("figure", "").partition(".")[0] in benches]
        if not rows:
            raise TableError(f"{args.config} holds no row of its benches")
        values, runs = read_values(args.spec / "values.csv", corners, conditions)
        print(f"read {sum(len(samples) for row in values.values() for samples in row.values())} values "
              f"of {len(values)} rows from {args.spec / 'values.csv'}", flush=True)

        # judge every row at every corner, then list the benches' other figures
        lines, missed = judge(rows, values, corners)
        others = other_figures(args.spec, benches, rows, runs, corners)
    except TableError as error:
        sys.exit(f"error: {error}")

    heading = " | ".join(corners)
    print(f"\n| Row | Figure | Limit | {heading} | Verdict |")
    print("|---|---|---|" + "---|" * len(corners) + "---|")
    print("\n".join(lines))
    if others:
        print(f"\n| Figure without a row | {heading} |")
        print("|---|" + "---|" * len(corners))
        print("\n".join(others))
    print()
    for row, corner, worst in missed:
        print(f"missed: {row['name']} at {corner}, {worst:.4g} {row.get('unit', '')} against {limit_text(row)}")
    print(f"{len(missed)} misses over {len(rows)} rows" if missed else f"every one of {len(rows)} rows met")


if __name__ == "__main__":
    main()
