#!/usr/bin/env python3
# gm/ID table lookup

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ("nfet_01v8", "pfet_01v8")
AXES = ("l_um", "vsb", "vds")
COLUMNS = ("l_um", "vsb", "vds", "vgs", "id_per_w", "gm_id", "gds_id", "vth",
           "vdsat", "cgg_per_w", "ft")
LOG_COLUMNS = ("id_per_w", "cgg_per_w", "ft")
REPORT = (
    ("vgs", "V"),
    ("id_per_w", "A/um"),
    ("gm_id", "1/V"),
    ("gds_id", "1/V"),
    ("vth", "V"),
    ("vdsat", "V"),
    ("cgg_per_w", "F/um"),
    ("ft", "Hz"),
)


class QueryError(Exception):
    pass


def load_table(folder, device, corner):
    if device not in DEVICES:
        raise QueryError(f"unknown device {device}, known devices: {', '.join(DEVICES)}")
    path = folder / f"gmid_{device}_{corner}.csv"
    if not path.is_file():
        present = sorted(item.stem.split(f"gmid_{device}_")[1] for item in folder.glob(f"gmid_{device}_*.csv"))
        hint = f"corners present: {', '.join(present)}" if present else f"no {device} tables present"
        raise QueryError(f"missing table {path} ({hint}); scripts/gmid_tables.py generates the tables")

    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    header = lines[0].split(",")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise QueryError(f"{path} lacks columns {', '.join(missing)}")
    try:
        rows = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise QueryError(f"unparsed line in {path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise QueryError(f"{path} has rows of another width than its header")
    return path, {name: rows[:, header.index(name)] for name in COLUMNS}


def bracket(grid, value, name, unit):
    if value < grid[0] - 1e-9 or value > grid[-1] + 1e-9:
        raise QueryError(f"{name} {value:g} {unit} is outside the table range {grid[0]:g} to {grid[-1]:g} {unit}")
    index = int(np.searchsorted(grid, value - 1e-9))
    if abs(grid[index] - value) <= 1e-9:
        return [(grid[index], 1.0)]
    low, high = grid[index - 1], grid[index]
    weight = (value - low) / (high - low)
    return [(low, 1.0 - weight), (high, weight)]


def curve(table, l, vsb, vds):
    mask = (np.abs(table["l_um"] - l) < 1e-9) & (np.abs(table["vsb"] - vsb) < 1e-9) & (np.abs(table["vds"] - vds) < 1e-9)
    order = np.argsort(table["vgs"][mask])
    points = {name: table[name][mask][order] for name in COLUMNS}
    if len(points["vgs"]) < 2:
        raise QueryError(f"table has no VGS sweep at L {l:g} um, VSB {vsb:g} V, VDS {vds:g} V")
    return points


def at_vgs(points, vgs):
    grid = points["vgs"]
    if vgs < grid[0] - 1e-9 or vgs > grid[-1] + 1e-9:
        raise QueryError(f"vgs {vgs:g} V is outside the table range {grid[0]:g} to {grid[-1]:g} V")
    values = {}
    for name in COLUMNS[3:]:
        if name in LOG_COLUMNS:
            values[name] = float(np.exp(np.interp(vgs, grid, np.log(points[name]))))
        else:
            values[name] = float(np.interp(vgs, grid, points[name]))
    return values


def vgs_for_current(points, id_per_w, where):
    current = points["id_per_w"]
    if np.any(np.diff(current) <= 0):
        raise QueryError(f"drain current is not monotonic in VGS at {where}")
    if id_per_w < current[0] or id_per_w > current[-1]:
        raise QueryError(f"id_per_w {id_per_w:.4g} A/um is outside the table range "
                          f"{current[0]:.4g} to {current[-1]:.4g} A/um at {where}")
    return float(np.interp(np.log(id_per_w), np.log(current), points["vgs"]))


def lookup(table, l, vsb, vds, vgs=None, id_per_w=None):
    grids = {axis: np.unique(table[axis]) for axis in AXES}
    weights = [
        bracket(grids["l_um"], l, "l", "um"),
        bracket(grids["vsb"], vsb, "vsb", "V"),
        bracket(grids["vds"], vds, "vds", "V"),
    ]

    # Blend the bracketing sweeps
    result = {name: 0.0 for name, _ in REPORT}
    for l_grid, l_weight in weights[0]:
        for vsb_grid, vsb_weight in weights[1]:
            for vds_grid, vds_weight in weights[2]:
                weight = l_weight * vsb_weight * vds_weight
                points = curve(table, l_grid, vsb_grid, vds_grid)
                where = f"L {l_grid:g} um, VSB {vsb_grid:g} V, VDS {vds_grid:g} V"
                point_vgs = vgs if id_per_w is None else vgs_for_current(points, id_per_w, where)
                values = at_vgs(points, point_vgs)
                values["vgs"] = point_vgs
                for name, _ in REPORT:
                    if name in LOG_COLUMNS:
                        result[name] += weight * np.log(values[name])
                    else:
                        result[name] += weight * values[name]
    for name in LOG_COLUMNS:
        result[name] = float(np.exp(result[name]))
    if id_per_w is not None:
        result["id_per_w"] = id_per_w
    return result


def main():
    parser = argparse.ArgumentParser(
        description="Interpolate the gm/ID tables at one bias point.",
        epilog="example: gmid_lookup.py nfet_01v8 ss_cold --l 2 --vds 0.35 --vsb 0 --id-per-w 5e-6")
    parser.add_argument("device", help=f"one of {', '.join(DEVICES)}")
    parser.add_argument("corner", help="corner name of the table, for example tt")
    parser.add_argument("--l", type=float, required=True, help="channel length in um")
    parser.add_argument("--vds", type=float, required=True, help="|VDS| in V")
    parser.add_argument("--vsb", type=float, default=0.0, help="|VSB| in V (default 0)")
    target = parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--vgs", type=float, help="|VGS| in V")
    target.add_argument("--id-per-w", type=float, help="|ID| per width in A/um")
    target.add_argument("--id", type=float, help="|ID| in A, needs --w")
    parser.add_argument("--w", type=float, help="width in um, scales the results to one device")
    parser.add_argument("--tables", type=Path, default=ROOT / "tables", help="table folder")
    args = parser.parse_args()

    try:
        if args.id is not None and args.w is None:
            raise QueryError("--id needs --w")
        if args.w is not None and args.w <= 0:
            raise QueryError("--w must be positive")
        id_per_w = args.id_per_w if args.id is None else args.id / args.w
        if id_per_w is not None and id_per_w <= 0:
            raise QueryError("the drain current must be positive (PMOS tables use magnitudes)")
        path, table = load_table(args.tables, args.device, args.corner)
        result = lookup(table, args.l, args.vsb, args.vds, vgs=args.vgs, id_per_w=id_per_w)
    except QueryError as error:
        sys.exit(f"gmid_lookup: {error}")

    print(f"{args.device} {args.corner}: L {args.l:g} um, VDS {args.vds:g} V, VSB {args.vsb:g} V")
    for name, unit in REPORT:
        print(f"  {name:<10} {result[name]:>11.4g} {unit}")
    if args.w is not None:
        print(f"  at W {args.w:g} um:")
        print(f"  {'id':<10} {result['id_per_w'] * args.w:>11.4g} A")
        print(f"  {'gm':<10} {result['id_per_w'] * args.w * result['gm_id']:>11.4g} S")
        print(f"  {'cgg':<10} {result['cgg_per_w'] * args.w:>11.4g} F")


if __name__ == "__main__":
    main()
