"""Tests of the IREF source resistance sweep's table"""

import subprocess
import sys

import pytest
from test_psrr import bench_folder

from dac8 import MeasureError

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import plot_iref_resistance  # noqa: E402

CORNERS = ["tt", "ss_cold"]
RESISTANCES = [1e6, 3e6]


def sweep_folder(root, figures, netlist="* unary_array, extracted by Magic\n"):
    """A spec folder with one psrr_iref run for each (corner, resistance) of figures."""
    for (corner, resistance), (code0, mid, code255) in figures.items():
        run = root / "psrr_iref" / f"{corner}_riref_{resistance}"
        run.mkdir(parents=True)
        bench_folder(run, avdd=(code0, code255), mid=mid)
        (run / "cells.spice").write_text(netlist)
    return root


FIGURES = {
    ("tt", "1meg"): (41.2, 65.0, 42.3),
    ("tt", "3meg"): (48.3, 67.8, 47.2),
    ("ss_cold", "1meg"): (39.7, 63.5, 40.8),
    ("ss_cold", "3meg"): (44.8, 66.0, 45.9),
}


@pytest.mark.parametrize("value, suffix, ohms", [("1", "meg", 1e6), ("3", "meg", 3e6), ("30", "k", 30e3),
                                                 ("2.2", "g", 2.2e9), ("470", "", 470.0)])
def test_resistance(value, suffix, ohms):
    assert plot_iref_resistance.resistance(value, suffix) == pytest.approx(ohms)


def test_unknown_suffix_fails():
    with pytest.raises(MeasureError, match=r"riref 3x has an unknown suffix 'x'"):
        plot_iref_resistance.resistance("3", "x")
    with pytest.raises(MeasureError, match=r"riref 'ten' is not a SPICE value"):
        plot_iref_resistance.spice_resistance("ten")
    assert plot_iref_resistance.spice_resistance(" 10Meg") == 10e6


@pytest.mark.parametrize("corners, resistances, message", [
    (["tt", "ss_cold", "ff_hot"], RESISTANCES, r"no run at ff_hot at 1 Mohm, ff_hot at 3 Mohm"),
    (CORNERS, [1e6, 3e6, 10e6], r"no run at ss_cold at 10 Mohm, tt at 10 Mohm"),
    (["tt"], RESISTANCES, r"runs outside the sweep, at ss_cold at 1 Mohm, ss_cold at 3 Mohm"),
])
def test_a_sweep_other_than_the_runs_fails(tmp_path, corners, resistances, message):
    with pytest.raises(MeasureError, match=message):
        plot_iref_resistance.read_sweep(sweep_folder(tmp_path, FIGURES), corners, resistances)


def test_sweep_reads_every_code_and_takes_the_worse_full_scale(tmp_path):
    sweep, corners, resistances, netlist = plot_iref_resistance.read_sweep(sweep_folder(tmp_path, FIGURES), CORNERS, RESISTANCES)
    assert corners == ["tt", "ss_cold"]
    assert resistances == [1e6, 3e6]
    assert netlist == "extracted array"
    assert sweep["ss_cold", 1e6] == {0: 39.7, 128: 63.5, 255: 40.8}
    text = plot_iref_resistance.table(sweep, corners, resistances)
    # code 0 is the worse at 1 Mohm, code 255 at 3 Mohm on tt
    assert "| tt | 1 Mohm | 41.20 dB | 65.00 dB | 42.30 dB | 41.20 dB |" in text
    assert "| tt | 3 Mohm | 48.30 dB | 67.80 dB | 47.20 dB | 47.20 dB |" in text
    assert text.index("| tt | 1 Mohm") < text.index("| tt | 3 Mohm") < text.index("| ss_cold | 1 Mohm")


def test_a_missing_run_fails(tmp_path):
    figures = dict(FIGURES)
    del figures["ss_cold", "3meg"]
    with pytest.raises(MeasureError, match=r"no run at ss_cold at 3 Mohm"):
        plot_iref_resistance.read_sweep(sweep_folder(tmp_path, figures), CORNERS, RESISTANCES)


def test_no_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match=r"no run of psrr_iref under"):
        plot_iref_resistance.read_sweep(tmp_path, CORNERS, RESISTANCES)


def test_a_misnamed_run_fails(tmp_path):
    sweep_folder(tmp_path, FIGURES)
    (tmp_path / "psrr_iref" / "tt_riref_1meg").rename(tmp_path / "psrr_iref" / "tt_1meg")
    with pytest.raises(MeasureError, match=r"tt_1meg is not named CORNER_riref_VALUE"):
        plot_iref_resistance.read_sweep(tmp_path, CORNERS, RESISTANCES)


def test_a_run_that_fails_its_checks_fails(tmp_path):
    sweep_folder(tmp_path, FIGURES)
    run = tmp_path / "psrr_iref" / "tt_riref_3meg"
    bench_folder(run, avdd=(48.3, 47.2), full=(48.3, 191.0))
    with pytest.raises(MeasureError, match=r"avdd_full_db is 48\.3000 dB, not the lower"):
        plot_iref_resistance.read_sweep(tmp_path, CORNERS, RESISTANCES)


def test_a_garbled_figure_fails(tmp_path):
    sweep_folder(tmp_path, FIGURES)
    path = tmp_path / "psrr_iref" / "ss_cold_riref_1meg" / "psrr_figures.txt"
    path.write_text(path.read_text().replace("avdd_mid_db = ", "avdd_mid_db: "))
    with pytest.raises(MeasureError, match=r"line 1: 'avdd_mid_db: .*' is not name = number"):
        plot_iref_resistance.read_sweep(tmp_path, CORNERS, RESISTANCES)


def test_script_writes_the_table_and_the_plot(tmp_path):
    folder = sweep_folder(tmp_path / "spec", FIGURES)
    output = tmp_path / "plot.png"
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_iref_resistance.py"), str(folder),
                          "--resistances", "1meg,3meg", "--corner", *CORNERS, "--out", str(output)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "| ss_cold | 3 Mohm | 44.80 dB | 66.00 dB | 45.90 dB | 44.80 dB |" in run.stdout
    assert output.stat().st_size > 10000
    assert (folder / "iref_resistance.md").read_text().startswith("| Corner |")
