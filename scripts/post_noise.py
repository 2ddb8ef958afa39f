#!/usr/bin/env python3
"""Output noise of the noise bench"""

import re
import sys

import numpy as np
from benchpath import figure, run_folder

from dac8 import MeasureError
from dac8.noise import (BOLTZMANN, KELVIN, density_at, device_densities, group_power, integrated, read_density,
                        read_raw_point, thermal_density)
from dac8.reference import lsb_current, run_iref
from dac8.waves import read_wrdata

CODE = 128
LOAD_CHECK_AMPS = 0.5e-3
SPOT_HZ = 1e6
BAND_HZ = (1e3, 25e6)
DIODE_SPOT_HZ = 10e6
LOAD_TOLERANCE = 0.02
DIODE_GAMMA_RANGE = (0.3, 3.0)
TOTAL_TOLERANCE = 0.01
SPOT_TOLERANCE = 1e-3
GROUPS = {
    "unary sources": r"^[a-z]\.xdut\.xua\.",
    "binary sources": r"^[a-z]\.xdut\.xbs\.",
    "bias": r"^[a-z]\.xdut\.xbias\.",
    "loads": r"^[a-z]\.xdut\.xload\.",
    "switches": r"^[a-z]\.xdut\.xs[ub]\d+\.",
    "drivers and clock": r"^[a-z]\.xdut\.x(d[ub]\d+|clk)\.",
}
VCN_DIODE = "m.xdut.xbias.xd.msky130_fd_pr__nfet_g5v0d10v5"
TOTAL_LINE = re.compile(r"^\s*total_1k_1g_uv\s*=\s*(\S+)\s*$", re.MULTILINE)


def ngspice_total(path):
    """ngspice's own integral of the output density over the whole sweep, in V."""
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"{path} does not exist") from None
    found = TOTAL_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one line 'total_1k_1g_uv = number', found {len(found)}")
    try:
        total = float(found[0]) * 1e-6
    except ValueError:
        raise MeasureError(f"{path}: total_1k_1g_uv is {found[0]!r}, not a number") from None
    if not total > 0:
        raise MeasureError(f"{path}: total_1k_1g_uv is {found[0]}, not positive")
    return total


def main():
    folder = run_folder()
    op = read_wrdata(folder / "noise_op.txt", names=["v(outp)", "v(outn)", "v(tcheck)", "v(lcheck_p)",
                                                     "v(dcheck)", "v(xdut.vcn)"], min_rows=1)
    temperature = float(op["v(tcheck)"][0])
    kelvin = temperature + KELVIN
    print(f"circuit temperature {temperature:.2f} C", flush=True)

    # check one load side against 4kTR
    side = float(op["v(lcheck_p)"][0]) / LOAD_CHECK_AMPS
    expected = thermal_density(side, temperature)
    load = read_density(folder / "noise_load.txt")
    ratios = load.density / expected
    print(f"load side {side:.2f} ohm: {load.density[0] * 1e9:.4f} nV/sqrt(Hz) against 4kTR "
          f"{expected * 1e9:.4f}", flush=True)
    figure("load_ratio", float(ratios[np.argmax(abs(ratios - 1))]))
    if np.any(abs(ratios - 1) > LOAD_TOLERANCE):
        raise MeasureError(f"the kit load makes {ratios.min():.3f} to {ratios.max():.3f} times 4kTR")

    # check the code at the operating point
    vout = float(op["v(outp)"][0] - op["v(outn)"][0])
    lsb_amps = lsb_current(run_iref())
    ideal = side * lsb_amps * (2 * CODE - 271)
    print(f"VOUT {vout * 1e3:.2f} mV at code {CODE}, {ideal * 1e3:.2f} mV from the loads", flush=True)
    if abs(vout - ideal) > side * lsb_amps:
        raise MeasureError(f"VOUT {vout * 1e3:.2f} mV is over half a code from {ideal * 1e3:.2f} mV")

    # check that the VCN diode makes positive noise near thermal
    voltage = read_density(folder / "noise_diode.txt", "onoise_spectrum")
    current = read_density(folder / "noise_diode.txt", "inoise_spectrum")
    conductance = density_at(current, DIODE_SPOT_HZ) / density_at(voltage, DIODE_SPOT_HZ)
    gamma = density_at(current, DIODE_SPOT_HZ) ** 2 / (4 * BOLTZMANN * kelvin * conductance)
    print(f"VCN diode alone at {float(op['v(dcheck)'][0]):.4f} V (VCN in the core "
          f"{float(op['v(xdut.vcn)'][0]):.4f} V): {1e6 * conductance:.1f} uS, "
          f"{density_at(current, DIODE_SPOT_HZ) * 1e12:.3f} pA/sqrt(Hz) at "
          f"{DIODE_SPOT_HZ / 1e6:g} MHz", flush=True)
    figure("diode_gamma", gamma)
    if not DIODE_GAMMA_RANGE[0] <= gamma <= DIODE_GAMMA_RANGE[1]:
        raise MeasureError(f"the VCN diode makes {gamma:.3f} times 4kT gm, outside {DIODE_GAMMA_RANGE}")

    # read the output density and check its integral against ngspice's
    output = read_density(folder / "noise_density.txt")
    own = integrated(output, output.frequency[0], output.frequency[-1])
    reference = ngspice_total(folder / "noise_total.txt")
    print(f"{output.frequency[0]:.3g} to {output.frequency[-1]:.3g} Hz: {own * 1e6:.3f} uV rms, "
          f"ngspice {reference * 1e6:.3f} uV rms", flush=True)
    if abs(own / reference - 1) > TOTAL_TOLERANCE:
        raise MeasureError(f"the integral {own * 1e6:.4f} uV differs from ngspice's {reference * 1e6:.4f} uV")

    # split the spot density by block
    spot = density_at(output, SPOT_HZ)
    parts = read_raw_point(folder / "noise_parts.raw")
    if abs(parts.get("frequency", 0) / SPOT_HZ - 1) > SPOT_TOLERANCE:
        raise MeasureError(f"the contributions are at {parts.get('frequency')} Hz, not {SPOT_HZ:g} Hz")
    devices = device_densities(parts)
    power = sum(density ** 2 for density in devices.values())
    sums = (("the sum of the devices", power ** 0.5), ("the analysis", parts.get("onoise_spectrum", 0)))
    for name, reference in sums:
        if abs(reference / spot - 1) > SPOT_TOLERANCE:
            raise MeasureError(f"{name} gives {reference * 1e9:.4f} nV/sqrt(Hz) at {SPOT_HZ / 1e6:g} MHz, "
                               f"the density table {spot * 1e9:.4f}")
    shares = {name: 100 * value / power for name, value in group_power(devices, GROUPS, "bench").items()}
    for name, share in shares.items():
        print(f"{name}: {share:.2f}% of the power at {SPOT_HZ / 1e6:g} MHz", flush=True)
    flicker = sum(value ** 2 for name, value in parts.items()
                  if name.startswith("onoise") and name.endswith("1overf"))
    if VCN_DIODE not in devices:
        raise MeasureError(f"no contribution of the VCN diode {VCN_DIODE}")
    print(f"VCN diode in the core: {devices[VCN_DIODE] * 1e12:.3f} pV/sqrt(Hz) at the output", flush=True)
    figure("sources_share_pct", shares["unary sources"] + shares["binary sources"])
    figure("loads_share_pct", shares["loads"])
    figure("flicker_share_pct", 100 * flicker / power)

    # figures at the output
    floor = thermal_density(2 * side, temperature)
    print(f"loads alone give {floor * 1e9:.3f} nV/sqrt(Hz), {100 * (floor / spot) ** 2:.1f}% "
          f"of the power at {SPOT_HZ / 1e6:g} MHz", flush=True)
    figure("load_floor_nv", floor * 1e9)
    figure("density_1mhz_nv", spot * 1e9)
    figure("rms_1k_25m_uv", integrated(output, *BAND_HZ) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
