"""Noise table tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from dac8 import MeasureError
from dac8.noise import (BOLTZMANN, KELVIN, Density, check_density, density_at, device_densities, group_power,
                        integrated, read_density, read_raw_point, thermal_density)

import post_scripts
from post_scripts import printed_figures

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "scripts" / "post_noise.py"

# The case noise_density.txt is typed in: 100 nV/sqrt(Hz) at 1 kHz falling as 1/f in power
# to 10 nV at 100 kHz, flat to 100 MHz, then falling as 1/f^2 to 1 nV at 1 GHz.
CASE_1K_25M = math.sqrt(1e-14 * 1e3 * math.log(100) + 1e-16 * (25e6 - 1e5))
CASE_1K_1G = math.sqrt(1e-14 * 1e3 * math.log(100) + 1e-16 * (1e8 - 1e5) + 9e-9)


def write_table(path, frequency, columns):
    """A wrdata file of a noise analysis with the given columns."""
    names = ["frequency"] + list(columns)
    lines = ["".join(f" {name:<16s}" for name in names)]
    for row in zip(frequency, *columns.values()):
        lines.append("".join(f" {value:.9e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


# reading and interpolating

def test_case_table_reads(cases):
    table = read_density(cases / "noise_density.txt")
    assert table.frequency.size == 7
    assert density_at(table, 1e6) == pytest.approx(10e-9, rel=1e-9)
    assert density_at(table, 1e3 * math.sqrt(10)) == pytest.approx(1e-7 * 10 ** -0.25, rel=1e-6)
    assert density_at(table, 1e9) == pytest.approx(1e-9, rel=1e-9)


def test_case_table_integrates(cases):
    table = read_density(cases / "noise_density.txt")
    assert integrated(table, 1e3, 25e6) == pytest.approx(CASE_1K_25M, rel=1e-6)
    assert integrated(table, 1e3, 1e9) == pytest.approx(CASE_1K_1G, rel=1e-6)
    assert CASE_1K_25M == pytest.approx(50.359e-6, rel=1e-4)


def test_flat_and_falling_densities_integrate_exactly():
    flat = Density(np.array([1e3, 2e4, 25e6]), np.full(3, 10e-9))
    assert integrated(flat, 1e3, 25e6) == pytest.approx(10e-9 * math.sqrt(25e6 - 1e3), rel=1e-12)
    assert integrated(flat, 2e3, 1e6) == pytest.approx(10e-9 * math.sqrt(1e6 - 2e3), rel=1e-12)
    pink = Density(np.array([1e3, 1e5, 1e7]), np.sqrt(1e-12 / np.array([1e3, 1e5, 1e7])))
    assert integrated(pink, 1e3, 1e7) == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-12)


def test_a_doubled_density_doubles_the_figures(cases):
    table = read_density(cases / "noise_density.txt")
    double = Density(table.frequency, 2 * table.density)
    assert integrated(double, 1e3, 25e6) == pytest.approx(2 * CASE_1K_25M, rel=1e-6)
    assert density_at(double, 1e6) == pytest.approx(20e-9, rel=1e-9)


def test_thermal_density_of_one_kilohm():
    assert thermal_density(1000, 26.85) == pytest.approx(4.0703e-9, rel=1e-4)
    assert thermal_density(500, -20) == pytest.approx(math.sqrt(4 * BOLTZMANN * (KELVIN - 20) * 500), rel=1e-12)
    assert thermal_density(2000, 85) > thermal_density(1000, 85) > thermal_density(1000, -20)


# bad tables and bands

@pytest.mark.parametrize("start, stop, message", [
    (1e3, 2e9, r"stop = 2e\+09 Hz is outside the table"),
    (500, 25e6, r"start = 500 Hz is outside the table"),
    (25e6, 1e3, r"band .* is empty"),
])
def test_band_outside_the_table_fails(cases, start, stop, message):
    table = read_density(cases / "noise_density.txt")
    with pytest.raises(MeasureError, match=message):
        integrated(table, start, stop)


def test_spot_outside_the_table_fails(cases):
    table = read_density(cases / "noise_density.txt")
    with pytest.raises(MeasureError, match=r"frequency = 10 Hz is outside"):
        density_at(table, 10)


@pytest.mark.parametrize("density, message", [
    ([1e-8, -1e-9, 1e-8], r"density is -1e-09 at 10000 Hz, not positive"),
    ([1e-8, 0.0, 1e-8], r"density is 0 at 10000 Hz, not positive"),
    ([1e-8, math.nan, 1e-8], r"not finite"),
])
def test_bad_densities_fail(density, message):
    with pytest.raises(MeasureError, match=message):
        check_density([1e3, 1e4, 1e5], density)


@pytest.mark.parametrize("frequency", [[1e3, 1e3, 1e5], [0.0, 1e4, 1e5], [1e3, 1e4]])
def test_bad_frequencies_fail(frequency):
    with pytest.raises(MeasureError):
        check_density(frequency, [1e-8, 1e-8, 1e-8])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        read_density(tmp_path / "noise_density.txt")


def test_missing_vector_fails(tmp_path):
    path = write_table(tmp_path / "noise.txt", [1e3, 1e4], {"inoise_spectrum": [1e-12, 1e-12]})
    with pytest.raises(MeasureError, match="no vector 'onoise_spectrum'"):
        read_density(path)


def test_garbled_file_fails(tmp_path, cases):
    text = (cases / "noise_density.txt").read_text().replace("1.000000000e-08", "1.0000x0000e-08", 1)
    path = tmp_path / "noise_density.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="is not a number"):
        read_density(path)


# contributions of each device

def write_raw(path, entries):
    """A one-point ASCII raw file as ngspice writes it, from (name, value) pairs."""
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(entries)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(entries)]
    lines.append("Values:")
    lines += [(" 0\t" if index == 0 else "\t") + f"{value:.15e}" for index, (_, value) in enumerate(entries)]
    path.write_text("\n".join(lines) + "\n\n")
    return path


def test_case_parts_read(cases):
    values = read_raw_point(cases / "noise_parts_raw.txt")
    assert values["frequency"] == 1e6
    devices = device_densities(values)
    assert devices == {"m.xdut.xua.x0.msky130_fd_pr__nfet_01v8": 3e-9,
                       "m.xdut.xbias.xd.msky130_fd_pr__nfet_g5v0d10v5": 0.0,
                       "r.xdut.xload.xrp1.rbody": 4e-9, "riref": 0.0}
    assert math.sqrt(sum(value ** 2 for value in devices.values())) == pytest.approx(values["onoise_spectrum"])


def test_groups_take_the_first_match(cases):
    devices = device_densities(read_raw_point(cases / "noise_parts_raw.txt"))
    power = group_power(devices, {"unary": r"xdut\.xua\.", "loads": r"xload", "core": r"xdut"}, "bench")
    assert power == pytest.approx({"unary": 9e-18, "loads": 16e-18, "core": 0.0, "bench": 0.0})
    power = group_power(devices, {"core": r"xdut", "unary": r"xdut\.xua\."}, "bench")
    assert power == pytest.approx({"core": 25e-18, "unary": 0.0, "bench": 0.0})


@pytest.mark.parametrize("old, new, message", [
    ("\t1.800000000000000e-09", "\t-1.800000000000000e-09", r"1overf is -1\.8e-09, below zero"),
    ("\t3.000000000000000e-09", "\t-3.000000000000000e-09", r"nfet_01v8 is -3e-09, below zero"),
    ("\t4.000000000000000e-09\n\t0", "\tnan\n\t0", r"rbody is nan"),
    ("No. Points: 1", "No. Points: 2", r"2 points, expected the one"),
    ("No. Variables: 14", "No. Variables: 13", r"'Values:' line"),
    ("Flags: real", "Flags: complex", r"flags 'complex'"),
    ("\t5.000000000000000e-09\n", "\n", r"13 values for 14 variables"),
])
def test_garbled_parts_fail(tmp_path, cases, old, new, message):
    text = (cases / "noise_parts_raw.txt").read_text()
    assert old in text
    path = tmp_path / "noise_parts.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        device_densities(read_raw_point(path))


def test_parts_without_a_summary_fail(tmp_path):
    path = write_raw(tmp_path / "noise_parts.raw", [("frequency", 1e6), ("onoise_spectrum", 5e-9)])
    with pytest.raises(MeasureError, match="no onoise contribution"):
        device_densities(read_raw_point(path))


def test_missing_parts_fail(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        read_raw_point(tmp_path / "noise_parts.raw")


# post script

def bench_folder(folder, celsius=27.0, load_scale=1.0, total_scale=1.0, vout_codes=-15, unary=8e-9):
    """Files of a noise run: a 500 ohm load side, a diode of 100 uS with gamma 2/3, the case density,
    and 10 nV/sqrt(Hz) at 1 MHz from a source of 8 nV (4.8 of it flicker) and a load of 6 nV."""
    side = 500.0
    kelvin = celsius + KELVIN
    frequency = [1e5, 1e6, 1e7, 1e8]
    write_table(folder / "noise_op.txt", [1.0], {
        "v(outp)": [1.7], "v(outn)": [1.7 - vout_codes * side * 62.75e-6 / 16],
        "v(tcheck)": [celsius], "v(lcheck_p)": [side * 0.5e-3], "v(dcheck)": [1.25], "v(xdut.vcn)": [1.25]})
    thermal = math.sqrt(4 * BOLTZMANN * kelvin * side) * load_scale
    write_table(folder / "noise_load.txt", frequency, {"onoise_spectrum": [thermal] * 4})
    current = math.sqrt(4 * BOLTZMANN * kelvin * 100e-6 * 2 / 3)
    write_table(folder / "noise_diode.txt", frequency,
                {"onoise_spectrum": [current / 100e-6] * 4, "inoise_spectrum": [current] * 4})
    (folder / "noise_density.txt").write_text((ROOT / "tests" / "cases" / "noise_density.txt").read_text())
    write_raw(folder / "noise_parts.raw", [
        ("frequency", 1e6),
        ("onoise.m.xdut.xua.x0.msky130_fd_pr__nfet_01v8", unary),
        ("onoise.m.xdut.xua.x0.msky130_fd_pr__nfet_01v8.1overf", 0.6 * unary),
        ("onoise.m.xdut.xua.x0.msky130_fd_pr__nfet_01v8.id", 0.8 * unary),
        ("onoise.m.xdut.xbias.xd.msky130_fd_pr__nfet_g5v0d10v5", 0.0),
        ("onoise_r.xdut.xload.xrp1.rbody", 6e-9),
        ("onoise_r.xdut.xload.xrp1.rbody_thermal", 6e-9),
        ("onoise_spectrum", math.hypot(unary, 6e-9))])
    (folder / "noise_total.txt").write_text(f"total_1k_1g_uv = {CASE_1K_1G * 1e6 * total_scale:.9e}\n")
    return folder


def run_post(folder):
    return post_scripts.run_post(POST, folder)


def test_post_prints_the_figures(tmp_path):
    result = run_post(bench_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    found = printed_figures(result.stdout)
    assert found["density_1mhz_nv"] == pytest.approx(10.0, rel=1e-6)
    assert found["rms_1k_25m_uv"] == pytest.approx(CASE_1K_25M * 1e6, rel=1e-5)
    assert found["load_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert found["diode_gamma"] == pytest.approx(2 / 3, rel=1e-6)
    assert found["sources_share_pct"] == pytest.approx(64.0, rel=1e-6)
    assert found["loads_share_pct"] == pytest.approx(36.0, rel=1e-6)
    assert found["flicker_share_pct"] == pytest.approx(23.04, rel=1e-6)
    assert found["load_floor_nv"] == pytest.approx(math.sqrt(4 * BOLTZMANN * (27 + KELVIN) * 1000) * 1e9, rel=1e-6)


@pytest.mark.parametrize("settings, message", [
    ({"load_scale": 0.5}, "times 4kTR"),
    ({"total_scale": 1.05}, "differs from ngspice"),
    ({"vout_codes": 15}, "over half a code"),
    ({"vout_codes": -17}, "over half a code"),
    ({"unary": 9e-9}, "the density table 10.0000"),
])
def test_post_fails_on_a_bad_run(tmp_path, settings, message):
    result = run_post(bench_folder(tmp_path, **settings))
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("name", ["noise_op.txt", "noise_load.txt", "noise_diode.txt", "noise_density.txt",
                                  "noise_total.txt", "noise_parts.raw"])
def test_post_fails_on_a_missing_file(tmp_path, name):
    (bench_folder(tmp_path) / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_post_fails_on_a_garbled_total(tmp_path):
    (bench_folder(tmp_path) / "noise_total.txt").write_text("total_1k_1g_uv = nan-ish\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
