"""Datasheet plot tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dac8 import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402


def write_spectrum(path, bins, rtc, thermometer):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = "".join(f"{bin_},{bin_ * 50e6 / 8192:.6g},{a:.3f},{b:.3f}\n" for bin_, a, b in zip(bins, rtc, thermometer))
    path.write_text("bin,frequency_hz,rtc_dbc,thermometer_dbc\n" + rows)
    return path


def synthetic_sfdr(root, corner="tt_sample_1"):
    """A model run folder with a tone in bin 31 and a spur in bin 45, higher for plain thermometer coding."""
    folder = root / "sfdr" / corner
    bins = np.arange(64)
    levels = {}
    for name, spur in (("rtc", -72.0), ("thermometer", -58.0)):
        levels[name] = np.full(64, -110.0)
        levels[name][31] = 0.0
        levels[name][45] = spur
    write_spectrum(folder / "spectrum_31.csv", bins, levels["rtc"], levels["thermometer"])
    (folder / "cells.spice").write_text("* unary_array, extracted by Magic\n* switch_row, extracted by Magic\n")
    return folder


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# spectrum reader

def test_spectrum_reads_both_columns(tmp_path):
    folder = synthetic_sfdr(tmp_path)
    bins, rtc, thermometer = plot_datasheet.read_spectrum(folder / "spectrum_31.csv")
    assert bins.dtype.kind == "i" and list(bins[:3]) == [0, 1, 2]
    assert rtc[31] == 0.0 and thermometer[31] == 0.0
    assert thermometer[45] == -58.0
    assert rtc[45] == -72.0


HEADER = "bin,frequency_hz,rtc_dbc,thermometer_dbc\n"


@pytest.mark.parametrize("text, message", [
    (HEADER + "0,0,-100,-100\n1,6103,-90,-90,3\n", r"line 3: 5 columns"),
    (HEADER + "0,0,-100,-100\n1,6103,minus,-90\n", r"line 3: .* is not four numbers"),
    (HEADER + "0,0,-100,-100\n2,1,-90,-90\n1,2,-80,-80\n", r"not increasing whole numbers"),
    (HEADER + "0,0,-100,-100\n1.5,1,-90,-90\n", r"not increasing whole numbers"),
    (HEADER + "0,0,-100,-100\n1,1,-90,3.0\n", r"reads 3\.00 dBc, above the carrier"),
    (HEADER + "0,0,-100,-100\n1,1,nan,-90\n", r"not finite"),
    (HEADER + "0,0,-100,-100\n", r"1 bin\(s\)"),
    ("bin dBc\n0 -100\n1 -90\n", r"the first line is"),
    ("", r"the first line is"),
])
def test_garbled_spectrum_fails(tmp_path, text, message):
    path = tmp_path / "spectrum_31.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        plot_datasheet.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        plot_datasheet.read_spectrum(tmp_path / "spectrum_31.csv")


def test_spectrum_plot_is_written(tmp_path):
    synthetic_sfdr(tmp_path / "spec")
    result = run_script(tmp_path / "spec", "--only", "spectrum", "--corner", "tt", "--out", tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    output = tmp_path / "plots" / "spectrum_tt.png"
    assert output.stat().st_size > 1000
    assert f"wrote {output}" in result.stdout


def test_spectrum_plot_without_the_spectrum_file_fails(tmp_path):
    (synthetic_sfdr(tmp_path / "spec") / "spectrum_31.csv").unlink()
    result = run_script(tmp_path / "spec", "--only", "spectrum", "--corner", "tt", "--out", tmp_path / "plots")
    assert result.returncode != 0
    assert "0 spectrum files" in result.stderr


# run folders

def test_runs_pick_each_corner(tmp_path):
    for name in ("tt_sample_1", "tt_sample_2", "ss_cold_sample_1", "ss", "ff_hot"):
        (tmp_path / "ramp" / name).mkdir(parents=True)
    runs = plot_datasheet.Runs([tmp_path])
    assert [folder.name for folder in runs.folders("ramp", "tt")] == ["tt_sample_1", "tt_sample_2"]
    assert [folder.name for folder in runs.folders("ramp", "ss")] == ["ss"]
    assert [folder.name for folder in runs.folders("ramp", "ss_cold")] == ["ss_cold_sample_1"]
    with pytest.raises(MeasureError, match="no run of bench ramp at ss_hot"):
        runs.folders("ramp", "ss_hot")


def test_runs_take_the_first_root_that_has_the_bench(tmp_path):
    for root, bench in (("first", "settle"), ("second", "settle"), ("second", "glitch")):
        (tmp_path / root / bench / "tt").mkdir(parents=True)
    runs = plot_datasheet.Runs([tmp_path / "first", tmp_path / "second"])
    assert runs.folders("settle", "tt") == [tmp_path / "first" / "settle" / "tt"]
    assert runs.folders("glitch", "tt") == [tmp_path / "second" / "glitch" / "tt"]


def test_titles_name_the_netlist_and_the_samples(tmp_path):
    extracted = tmp_path / "ramp" / "tt_sample_1"
    schematic = tmp_path / "settle" / "ss_cold"
    for folder, text in ((extracted, "* unary_array, extracted by Magic\n"), (schematic, "* unary_array\n")):
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench\n" + text)
    assert plot_datasheet.title_line("signoff sim", "tt", [extracted]) == \
        "signoff sim, tt, mismatch sample 1, extracted array"
    assert plot_datasheet.title_line("signoff sim", "ss_cold", [schematic]) == \
        "signoff sim, ss_cold, no mismatch, schematic array"
    both = tmp_path / "ramp" / "tt_sample_2"
    both.mkdir()
    (both / "cells.spice").write_text("* unary_array\n")
    assert plot_datasheet.title_line("signoff run", "tt", [extracted, both]) == \
        "signoff run, tt, 2 mismatch samples, extracted array and schematic array"
    (schematic / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="cells.spice does not exist"):
        plot_datasheet.netlist_kind(schematic)


@pytest.mark.parametrize("lines, kind", [
    (["* unary_array, extracted by Magic", "* binary_sources, extracted by Magic"], "extracted array and binary sources"),
    (["* binary_sources, extracted by Magic", "* unary_array, extracted by Magic"], "extracted array and binary sources"),
    (["* unary_array", "* binary_sources, extracted by Magic"], "extracted binary sources"),
    (["* unary_array", "* binary_sources"], "schematic array"),
    (["* switch_row, extracted by Magic", "* unary_array, extracted by Magic", "* binary_sources, extracted by Magic"],
     "extracted array, binary sources and switching row"),
])
def test_netlist_names_each_extracted_block(tmp_path, lines, kind):
    (tmp_path / "cells.spice").write_text("\n".join(lines) + "\n")
    assert plot_datasheet.netlist_kind(tmp_path) == kind


def test_missing_run_folder_fails(tmp_path):
    result = run_script(tmp_path / "nothing", "--only", "settle", "--out", tmp_path / "plots")
    assert result.returncode != 0
    assert "no run folder" in result.stderr


def test_missing_bench_fails(tmp_path):
    (tmp_path / "spec" / "ramp").mkdir(parents=True)
    result = run_script(tmp_path / "spec", "--only", "glitch", "--out", tmp_path / "plots")
    assert result.returncode != 0
    assert "no run of bench glitch at tt" in result.stderr
