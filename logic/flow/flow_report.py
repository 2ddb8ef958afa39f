#!/usr/bin/env python3
"""Encoder flow figures"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from dac8 import MeasureError  # noqa: E402

STAGE = Path("sky130hd") / "rtc_encoder" / "base"
CORNERS = ("slow", "fast")
DRC_TYPE = re.compile(r"^\s*violation type:\s*(\S.*)$")
DRC_SOURCES = re.compile(r"^\s*srcs:")
DRC_BOX = re.compile(r"^\s*bbox = \( *[-\d.]+, *[-\d.]+ *\) - \( *[-\d.]+, *[-\d.]+ *\) on Layer \S+")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")


def read(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text()


def drc_violations(report_text, route_log):
    """Violations in the detailed router's report, checked against its last count in the log."""
    lines = [line for line in report_text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise MeasureError(f"DRC report has {len(lines)} lines, not whole violations of three")
    types = Counter()
    for start in range(0, len(lines), 3):
        kind = DRC_TYPE.match(lines[start])
        if not kind or not DRC_SOURCES.match(lines[start + 1]) or not DRC_BOX.match(lines[start + 2]):
            raise MeasureError(f"DRC report line {start + 1} does not begin a violation: {lines[start]!r}")
        types[kind.group(1)] += 1
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise MeasureError("the routing log holds no violation count")
    if int(counts[-1]) != sum(types.values()):
        raise MeasureError(f"the routing log ends with {counts[-1]} violations, "
                           f"the DRC report lists {sum(types.values())}")
    return types


def antenna_violations(route_log):
    """Net violations of the last antenna check after routing."""
    counts = ANTENNA_COUNT.findall(route_log)
    if not counts:
        raise MeasureError("the routing log holds no antenna check")
    return int(counts[-1])


def corner_slacks(text, corner):
    """Worst setup and hold slack of one corner's timing log, in ns."""
    sections = text.split("== corner ")
    if len(sections) != 2:
        raise MeasureError(f"timing log of {corner} has {len(sections) - 1} corner sections, not one")
    body = sections[1]
    name = body.splitlines()[0].strip()
    if name != corner:
        raise MeasureError(f"timing log of {corner} is for corner {name}")
    if "\n== end" not in body:
        raise MeasureError(f"timing log of {corner} ends early")
    slacks = {}
    for line in body.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        if match.group(1) in slacks:
            raise MeasureError(f"timing log of {corner} has two {match.group(1)} slacks")
        if not NUMBER.match(match.group(2)):
            raise MeasureError(f"timing log of {corner} has no {match.group(1)} slack ({match.group(2)})")
        slacks[match.group(1)] = float(match.group(2))
    for kind in ("max", "min"):
        if kind not in slacks:
            raise MeasureError(f"timing log of {corner} has no {kind} slack")
    return slacks["max"], slacks["min"]


def spice_differences(first, second):
    """Lines that one SPICE netlist has and the other lacks, comments aside."""
    def lines(text):
        return Counter(line.strip() for line in text.splitlines()
                       if line.strip() and not line.lstrip().startswith("*"))
    one, other = lines(first), lines(second)
    if not one or not other:
        raise MeasureError("a netlist to compare is empty")
    return sum(((one - other) + (other - one)).values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the encoder flow's violations and slacks.")
    parser.add_argument("work", type=Path, help="the flow's work folder")
    parser.add_argument("--compare", nargs=2, type=Path, metavar=("OWN", "SIMULATED"),
                        help="also count the lines in which two SPICE netlists differ")
    args = parser.parse_args(argv)

    try:
        reports = args.work / "reports" / STAGE
        route_log = read(args.work / "logs" / STAGE / "5_2_route.log")

        # Routing and antenna violations
        drc = drc_violations(read(reports / "5_route_drc.rpt"), route_log)
        antennas = antenna_violations(route_log)
        print(f"detailed routing: {sum(drc.values())} DRC violations"
              + "".join(f", {count} {kind}" for kind, count in sorted(drc.items())))
        print(f"antenna check: {antennas} net violations")

        # Slack at each corner
        worst = {}
        for corner in CORNERS:
            setup, hold = corner_slacks(read(args.work / f"sta_{corner}.log"), corner)
            print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
            worst[corner] = min(setup, hold)

        differences = None
        if args.compare:
            differences = spice_differences(read(args.compare[0]), read(args.compare[1]))
    except MeasureError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"violations = {sum(drc.values()) + antennas}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst[corner]:.4f}")
    if differences is not None:
        print(f"netlist_differences = {differences}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
