#!/usr/bin/env python3
# SKY130 sizing tables for dac8

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"
RUN = ROOT / "build" / "tables"
SCRIPT = "scripts/gmid_tables.py"

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "temp": 27, "passives": "typical"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -20, "passives": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 85, "passives": "low"},
}
PASSIVES = {
    "typical": ("res_nom", "cap_nom", "res_typical__cap_typical"),
    "high": ("res_high", "cap_high", "res_high__cap_high"),
    "low": ("res_low", "cap_low", "res_low__cap_low"),
}
DEVICES = {"nfet_01v8": 1, "pfet_01v8": -1}

SWEEP_W = 5.0
SWEEP_L = (0.15, 0.5, 1.0, 2.0, 4.0)
SWEEP_VDS = (0.2, 0.35, 0.9)
SWEEP_VSB = (0.0, 0.35, 0.7)
SWEEP_VGS = (0.2, 1.8, 0.025)
SWEEP_PARAMS = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgso", "cgdo")
GMID_COLUMNS = ("l_um", "vsb", "vds", "vgs", "id_per_w", "gm_id", "gds_id",
                "vth", "vdsat", "cgg_per_w", "ft")

MISMATCH_CORNERS = ("tt", "ss_cold")
MISMATCH_SIZES = {
    "nfet_01v8": ((4, 2), (8, 2), (12, 3), (16, 4), (6, 6)),
    "pfet_01v8": ((8, 2), (16, 4)),
}
MISMATCH_VOV = (0.2, 0.3)
MISMATCH_VDS = 0.35
MISMATCH_SAMPLES = 40
MISMATCH_SEED = 1001
MISMATCH_COLUMNS = ("corner", "w_um", "l_um", "wl_um2", "vds", "vov", "vgs",
                    "id", "gm_id", "vdsat", "sigma_id_pct", "avt_id_mv_um",
                    "sigma_vt_mv", "avt_mv_um", "samples")

DELAY_L = 0.15
DELAY_WN = (0.42, 0.84, 1.68)
DELAY_RATIO = (1, 2, 3)
DELAY_LOAD_FF = (5, 20, 50, 100)
DELAY_EDGE = 100e-12
DELAY_START = 1e-9
DELAY_HALF = 20e-9
DELAY_COLUMNS = ("wn_um", "wp_um", "load_ff", "t_rise_ps", "t_fall_ps",
                 "slew_rise_ps", "slew_fall_ps")


class TableError(Exception):
    pass


def log(message):
    print(message, flush=True)


def sig4(value):
    if isinstance(value, str):
        return value
    return format(value, ".4g")


def corner_text(corner):
    spec = CORNERS[corner]
    return (f"corner {corner} (process {spec['process']}, {spec['vdd']:.2f} V, "
            f"{spec['temp']} C, passives {spec['passives']})")


def write_csv(path, comments, columns, rows):
    lines = [f"# {text}" for text in comments]
    lines.append(",".join(columns))
    for row in rows:
        lines.append(",".join(sig4(value) for value in row))
    path.write_text("\n".join(lines) + "\n")
    log(f"  wrote {path.relative_to(ROOT)} ({len(rows)} rows, {path.stat().st_size / 1024:.0f} kB)")


# Model loading

def model_lines(corner, mismatch=False):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    lib = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    spec = CORNERS[corner]
    process = spec["process"]
    res, cap, rescap = PASSIVES[spec["passives"]]
    files = [
        lib / "continuous" / f"parameters_fet_{process}.spice",
        lib / "continuous" / f"parameters_{res}.spice",
        lib / "continuous" / f"parameters_{cap}.spice",
        lib / "continuous" / "models_global.spice",
        lib / "continuous" / "models_fet.spice",
        lib / "continuous" / "models_bjt.spice",
        lib / "continuous" / "models_diodes.spice",
        lib / "continuous" / "models_resistors.spice",
        lib / "continuous" / "models_capacitors.spice",
        lib / "corners" / f"{process}.spice",
        lib / "corners" / process / "specialized_cells.spice",
        lib / "rescap" / f"{rescap}.spice",
        lib / "rescap" / f"{rescap}__lin.spice",
    ]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise TableError("model files missing: " + ", ".join(missing))
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {path}" for path in files]
    lines.append(f".temp {spec['temp']}")
    return lines


def fet(name, drain, gate, source, bulk, device, w, l):
    junction = 0.29 * w
    perimeter = 2 * (w + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} "
            f"w={w:g} l={l:g} ad={junction:.6g} as={junction:.6g} "
            f"pd={perimeter:.6g} ps={perimeter:.6g} nf=1")


def probe(instance, device, param):
    return f"@m.{instance}.msky130_fd_pr__{device}[{param}]"


# ngspice runs

def run_deck(path, text):
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    path.with_suffix(".log").write_text(output)
    if result.returncode != 0:
        raise TableError(f"ngspice failed on {path} (exit {result.returncode})")
    for line in output.splitlines():
        lowered = line.lower()
        if "error" in lowered or "singular" in lowered or "timestep too small" in lowered:
            raise TableError(f"ngspice reported a problem in {path}: {line.strip()}")
    return output


def read_wrdata(path):
    if not path.is_file():
        raise TableError(f"ngspice wrote no data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise TableError(f"{path} holds no data rows")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise TableError(f"unparsed line in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise TableError(f"{path} has {len(names)} names but rows of another width")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def read_prints(output, names):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            values[name.strip().lower()] = value.strip()
    found = {}
    for name in names:
        if name.lower() not in values:
            raise TableError(f"ngspice printed no value for {name}")
        try:
            found[name] = float(values[name.lower()])
        except ValueError:
            raise TableError(f"unparsed value for {name}: {values[name.lower()]}") from None
    return found


def wrap(command, words, width=400):
    lines, current = [], command
    for word in words:
        if len(current) + len(word) > width:
            lines.append(current)
            current = command
        current += " " + word
    lines.append(current)
    return lines


# gm/ID sweep

def gmid_table(corner, device):
    sign = DEVICES[device]
    start, stop, step = SWEEP_VGS
    curves = []
    lines = [f"* gm/ID sweep {device} {corner}"] + model_lines(corner)
    lines.append(f"vg g 0 {sign * start:g}")
    for index, vds in enumerate(SWEEP_VDS):
        lines.append(f"vd{index} d{index} 0 {sign * vds:g}")
    for index, vsb in enumerate(SWEEP_VSB):
        lines.append(f"vb{index} b{index} 0 {-sign * vsb:g}")
    for l_index, l in enumerate(SWEEP_L):
        for d_index, vds in enumerate(SWEEP_VDS):
            for b_index, vsb in enumerate(SWEEP_VSB):
                instance = f"xl{l_index}d{d_index}b{b_index}"
                lines.append(fet(instance, f"d{d_index}", "g", "0", f"b{b_index}", device, SWEEP_W, l))
                curves.append((instance, l, vsb, vds))

    vectors = [probe(instance, device, param) for instance, *_ in curves for param in SWEEP_PARAMS]
    data_path = RUN / corner / f"gmid_{device}.dat"
    data_path.unlink(missing_ok=True)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += wrap("save", vectors)
    lines.append(f"dc vg {sign * start:g} {sign * stop:g} {sign * step:g}")

    # Write every vector with one wrdata command because a second one would overwrite the file.
    lines += [f"wrdata {data_path.name} " + " ".join(vectors), ".endc", ".end"]
    run_deck(RUN / corner / f"gmid_{device}.cir", "\n".join(lines) + "\n")
    data = read_wrdata(data_path)

    # Check the sweep grid
    vgs_grid = np.round(np.arange(start, stop + step / 2, step), 6)
    scale = next(iter(data.values()))
    if len(scale) != len(vgs_grid) or np.max(np.abs(sign * scale - vgs_grid)) > 1e-6:
        raise TableError(f"{data_path}: sweep points differ from the VGS grid")

    rows = []
    for instance, l, vsb, vds in curves:
        values = {}
        for param in SWEEP_PARAMS:
            name = probe(instance, device, param).lower()
            if name not in data:
                raise TableError(f"{data_path}: vector {name} missing")
            values[param] = data[name]
        current = np.abs(values["id"])
        cgg = values["cgg"] + values["cgso"] + values["cgdo"]
        if np.any(current <= 0) or np.any(cgg <= 0):
            raise TableError(f"{data_path}: non-positive current or gate capacitance in {instance}")
        for point, vgs in enumerate(vgs_grid):
            rows.append((l, vsb, vds, vgs,
                         current[point] / SWEEP_W,
                         values["gm"][point] / current[point],
                         values["gds"][point] / current[point],
                         abs(values["vth"][point]),
                         abs(values["vdsat"][point]),
                         cgg[point] / SWEEP_W,
                         values["gm"][point] / (2 * math.pi * cgg[point])))
    rows.sort(key=lambda row: row[:4])
    polarity = "NMOS" if sign > 0 else "PMOS, magnitudes of every voltage and current"
    comments = [
        f"generated by {SCRIPT} for {corner_text(corner)}",
        f"{polarity}; W = {SWEEP_W:g} um, nf = 1; id_per_w in A/um, cgg_per_w in F/um "
        "(intrinsic cgg plus overlap cgso and cgdo), ft = gm/(2 pi cgg)",
    ]
    write_csv(TABLES / f"gmid_{device}_{corner}.csv", comments, GMID_COLUMNS, rows)


# Mismatch Monte Carlo

def mismatch_instances():
    instances = []
    for device, sizes in MISMATCH_SIZES.items():
        for w, l in sizes:
            for vov in MISMATCH_VOV:
                name = f"x{device[0]}w{w}l{l}v{round(vov * 1000)}"
                instances.append({"name": name, "device": device, "w": w, "l": l, "vov": vov})
    return instances


def mismatch_deck(corner, instances, gates, mismatch, seed, params):
    lines = [f"* mismatch {corner} seed {seed}"] + model_lines(corner, mismatch)
    if seed is not None:
        lines.append(f".option seed={seed}")
    for device, sign in DEVICES.items():
        lines.append(f"vd{device[0]} d{device[0]} 0 {sign * MISMATCH_VDS:g}")
    for item in instances:
        sign = DEVICES[item["device"]]
        gate = f"g_{item['name']}"
        lines.append(f"v{item['name'][1:]} {gate} 0 {sign * gates[item['name']]:.6g}")
        lines.append(fet(item["name"], f"d{item['device'][0]}", gate, "0", "0",
                         item["device"], item["w"], item["l"]))
    names = [probe(item["name"], item["device"], param) for item in instances for param in params]
    lines += [".control", "set num_threads=1", "set numdgt=10", "op"]
    lines += wrap("print", names)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def mismatch_corner(corner, instances):
    folder = RUN / corner / "mismatch"

    # Find VTH at the bias drain voltage
    strong = {item["name"]: 0.9 for item in instances}
    text, names = mismatch_deck(corner, instances, strong, False, None, ("vth",))
    found = read_prints(run_deck(folder / "vth.cir", text), names)
    gates = {}
    for item in instances:
        vth = abs(found[probe(item["name"], item["device"], "vth")])
        gates[item["name"]] = round(vth + item["vov"], 3)

    # Take the nominal operating point
    params = ("id", "gm", "vdsat")
    text, names = mismatch_deck(corner, instances, gates, False, None, params)
    nominal = read_prints(run_deck(folder / "nominal.cir", text), names)

    # Draw the mismatch samples
    currents = {item["name"]: [] for item in instances}
    shifts = {item["name"]: [] for item in instances}
    for sample in range(MISMATCH_SAMPLES):
        seed = MISMATCH_SEED + sample
        text, names = mismatch_deck(corner, instances, gates, True, seed, ("id", "delvto"))
        found = read_prints(run_deck(folder / f"sample{sample:02d}.cir", text), names)
        for item in instances:
            currents[item["name"]].append(abs(found[probe(item["name"], item["device"], "id")]))
            shifts[item["name"]].append(found[probe(item["name"], item["device"], "delvto")])
        if (sample + 1) % 10 == 0:
            log(f"  {corner}: {sample + 1}/{MISMATCH_SAMPLES} mismatch samples")

    # Check that the draws vary
    first = [shifts[item["name"]][0] for item in instances]
    if len(set(first)) < len(instances):
        raise TableError(f"{corner}: instances share one mismatch draw within a sample")
    for item in instances:
        draws = shifts[item["name"]]
        if len(set(draws)) < MISMATCH_SAMPLES or np.std(currents[item["name"]]) == 0:
            raise TableError(f"{corner}: mismatch draws of {item['name']} repeat between seeds")

    rows = {device: [] for device in MISMATCH_SIZES}
    for item in instances:
        name = item["name"]
        area = item["w"] * item["l"]
        current = abs(nominal[probe(name, item["device"], "id")])
        gm_id = nominal[probe(name, item["device"], "gm")] / current
        vdsat = abs(nominal[probe(name, item["device"], "vdsat")])
        samples = np.array(currents[name])
        sigma_rel = np.std(samples, ddof=1) / np.mean(samples)
        sigma_vt = np.std(np.array(shifts[name]), ddof=1)
        rows[item["device"]].append((
            corner, item["w"], item["l"], area, MISMATCH_VDS, item["vov"], gates[name],
            current, gm_id, vdsat, 100 * sigma_rel,
            1000 * sigma_rel / gm_id * math.sqrt(area),
            1000 * sigma_vt, 1000 * sigma_vt * math.sqrt(area), MISMATCH_SAMPLES))
    return rows


def mismatch_tables(corners):
    instances = mismatch_instances()
    rows = {device: [] for device in MISMATCH_SIZES}
    for corner in corners:
        log(f"[mismatch] {corner}: {len(instances)} devices, {MISMATCH_SAMPLES} samples")
        for device, corner_rows in mismatch_corner(corner, instances).items():
            rows[device] += corner_rows
    last = MISMATCH_SEED + MISMATCH_SAMPLES - 1
    for device, device_rows in rows.items():
        comments = [
            f"generated by {SCRIPT} for corners {', '.join(corners)}",
            f"method: sky130_fd_pr__{device} at |VDS| {MISMATCH_VDS:g} V and VSB 0, "
            f"VGS = VTH + vov from the nominal model, {MISMATCH_SAMPLES} Monte Carlo runs with "
            f"MC_MM_SWITCH=1 and .option seed={MISMATCH_SEED}..{last} (one seed a sample, every "
            "device in every run), sigma with N-1; avt_id_mv_um = sigma(ID)/ID / (gm/ID) * "
            "sqrt(W L), sigma_vt_mv is the spread of the drawn delvto, avt_mv_um = sigma_vt * sqrt(W L)",
        ]
        write_csv(TABLES / f"mismatch_{device}.csv", comments, MISMATCH_COLUMNS, device_rows)


# Inverter delay

def crossing(time_axis, wave, level, after, rising):
    start = np.searchsorted(time_axis, after)
    segment = wave[start:]
    above = segment >= level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    for edge in edges:
        if bool(above[edge + 1]) == rising:
            index = start + edge
            t0, t1 = time_axis[index], time_axis[index + 1]
            v0, v1 = wave[index], wave[index + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise TableError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after:.3g} s")


def delay_table(corner):
    vdd = CORNERS[corner]["vdd"]
    cells = [(wn, wn * ratio, load) for wn in DELAY_WN for ratio in DELAY_RATIO for load in DELAY_LOAD_FF]
    width = DELAY_HALF - DELAY_EDGE
    stop = DELAY_START + 2 * DELAY_HALF + DELAY_START
    lines = [f"* inverter delay {corner}"] + model_lines(corner)
    lines.append(f"vdd vdd 0 {vdd:g}")
    lines.append(f"vin in 0 pulse(0 {vdd:g} {DELAY_START:g} {DELAY_EDGE:g} {DELAY_EDGE:g} {width:g} {4 * DELAY_HALF:g})")
    for index, (wn, wp, load) in enumerate(cells):
        lines.append(fet(f"xn{index}", f"o{index}", "in", "0", "0", "nfet_01v8", wn, DELAY_L))
        lines.append(fet(f"xp{index}", f"o{index}", "in", "vdd", "vdd", "pfet_01v8", round(wp, 4), DELAY_L))
        lines.append(f"cl{index} o{index} 0 {load}f")
    data_path = RUN / corner / "delay.dat"
    data_path.unlink(missing_ok=True)
    vectors = ["v(in)"] + [f"v(o{index})" for index in range(len(cells))]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:g} 0 2p",
              f"wrdata {data_path.name} " + " ".join(vectors), ".endc", ".end"]
    run_deck(RUN / corner / "delay.cir", "\n".join(lines) + "\n")
    data = read_wrdata(data_path)
    time_axis = data["time"]
    fall_edge = DELAY_START
    rise_edge = DELAY_START + DELAY_HALF

    t_in_rise = crossing(time_axis, data["v(in)"], vdd / 2, fall_edge - DELAY_EDGE, True)
    t_in_fall = crossing(time_axis, data["v(in)"], vdd / 2, rise_edge - DELAY_EDGE, False)
    rows = []
    for index, (wn, wp, load) in enumerate(cells):
        wave = data[f"v(o{index})"]

        # Check that the output settles before each edge
        for moment, level in ((fall_edge, vdd), (rise_edge, 0.0), (time_axis[-1], vdd)):
            settled = np.interp(moment - 1e-12, time_axis, wave)
            if abs(settled - level) > 0.01 * vdd:
                raise TableError(f"{corner}: inverter {index} at {settled:.3f} V, not settled at {moment:.3g} s")

        t_out_fall = crossing(time_axis, wave, vdd / 2, fall_edge, False)
        t_out_rise = crossing(time_axis, wave, vdd / 2, rise_edge, True)
        slew_fall = crossing(time_axis, wave, 0.1 * vdd, fall_edge, False) - crossing(time_axis, wave, 0.9 * vdd, fall_edge, False)
        slew_rise = crossing(time_axis, wave, 0.9 * vdd, rise_edge, True) - crossing(time_axis, wave, 0.1 * vdd, rise_edge, True)
        rows.append((wn, round(wp, 4), load, 1e12 * (t_out_rise - t_in_fall), 1e12 * (t_out_fall - t_in_rise),
                     1e12 * slew_rise, 1e12 * slew_fall))
    comments = [
        f"generated by {SCRIPT} for {corner_text(corner)}",
        f"CMOS inverter of nfet_01v8 and pfet_01v8 at L {DELAY_L:g} um, ideal load capacitor, "
        f"input ramp {DELAY_EDGE * 1e12:g} ps from 0 to {vdd:g} V; delays 50% to 50%, slews 10% to 90% of the output",
    ]
    write_csv(TABLES / f"delay_{corner}.csv", comments, DELAY_COLUMNS, rows)


def main():
    parser = argparse.ArgumentParser(description="Generate the gm/ID, mismatch and delay tables.")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to generate (repeatable, default every corner)")
    parser.add_argument("--only", action="append", choices=("gmid", "mismatch", "delay"),
                        help="table kind to generate (repeatable, default every kind)")
    args = parser.parse_args()
    corners = [name for name in CORNERS if name in (args.corner or CORNERS)]
    kinds = args.only or ["gmid", "mismatch", "delay"]

    TABLES.mkdir(exist_ok=True)
    RUN.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    try:
        if "gmid" in kinds:
            for corner in corners:
                for device in DEVICES:
                    log(f"[gmid] {corner} {device}: {len(SWEEP_L) * len(SWEEP_VDS) * len(SWEEP_VSB)} bias curves")
                    gmid_table(corner, device)
        if "delay" in kinds:
            for corner in corners:
                log(f"[delay] {corner}: {len(DELAY_WN) * len(DELAY_RATIO) * len(DELAY_LOAD_FF)} inverters")
                delay_table(corner)
        if "mismatch" in kinds:
            if all(corner in corners for corner in MISMATCH_CORNERS):
                mismatch_tables(MISMATCH_CORNERS)
            elif args.only:
                raise TableError(f"the mismatch tables need corners {', '.join(MISMATCH_CORNERS)}")
            else:
                log(f"[mismatch] not rebuilt: the mismatch tables need corners {', '.join(MISMATCH_CORNERS)}")
    except TableError as error:
        sys.exit(f"gmid_tables: {error}")
    log(f"done in {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    main()
