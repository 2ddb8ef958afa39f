"""Band plot tests"""

import subprocess
import sys

import pytest

from dac8 import MeasureError
from dac8.band import BAND_RECORD, BAND_TONES_HZ, coherent_bin

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "plot_band.py"
sys.path.insert(0, str(ROOT / "scripts"))

import plot_band  # noqa: E402

HEADER = "tone_hz,frequency_hz,tone_bin,points,rtc_en,sfdr_dbc,spur_bin,thd_dbc"
CORNERS = ("tt", "ss_cold", "ff_hot")


def write_run(root, name, shift=0.0, rows=None):
    """A band run whose SFDR falls and THD rises with the tone, plain thermometer 10 dB worse."""
    folder = root / "band" / name
    folder.mkdir(parents=True)
    if rows is None:
        rows = []
        for index, tone in enumerate(BAND_TONES_HZ):
            tone_bin = coherent_bin(tone, BAND_RECORD)
            for rtc_en in (1, 0):
                sfdr = 80.0 - 2 * index - 10 * (1 - rtc_en) - shift
                thd = -82.0 + 2 * index + 10 * (1 - rtc_en) + shift
                rows.append(f"{tone:g},{tone_bin * 50e6 / BAND_RECORD:.6f},{tone_bin},{BAND_RECORD},{rtc_en},"
                            f"{sfdr:.4f},{7 * tone_bin},{thd:.4f}")
    (folder / "band.csv").write_text("\n".join([HEADER, *rows]) + "\n")
    (folder / "cells.spice").write_text("* unary_array, extracted by Magic\n* switch_row, extracted by Magic\n")
    return folder


def write_corners(root, samples=(1, 2)):
    for number, corner in enumerate(CORNERS):
        for sample in samples:
            write_run(root, f"{corner}_sample_{sample}", shift=number + 0.5 * (sample - 1))


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# one run's file

def test_results_read_every_tone(tmp_path):
    results = plot_band.read_results(write_run(tmp_path, "tt_sample_1") / "band.csv")
    assert len(results) == 2 * len(BAND_TONES_HZ)
    frequency, sfdr, thd = results[(1e6, 0)]
    assert frequency == pytest.approx(5237 * 50e6 / BAND_RECORD, abs=1e-3)
    assert (sfdr, thd) == (64.0, -66.0)
    assert results[(1e3, 1)][1:] == (80.0, -82.0)


def good_rows(tmp_path):
    return (write_run(tmp_path / "good", "tt_sample_1") / "band.csv").read_text().splitlines()[1:]


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[:-1], r"no line for 1e\+06 Hz RTC_EN 0"),
    (lambda rows: rows + rows[:1], r"line 10: tone 1000 Hz, RTC_EN 1 again"),
    (lambda rows: [rows[0].replace(",80.0000,", ",minus,")] + rows[1:], r"line 2: .* is not eight numbers"),
    (lambda rows: [rows[0] + ",3"] + rows[1:], r"line 2: .* is not eight numbers"),
    (lambda rows: [rows[0].replace("1000,", "2000,", 1)] + rows[1:], r"tone 2000 Hz, RTC_EN 1 is not in the band"),
    (lambda rows: [rows[0].replace(",5,", ",7,", 1)] + rows[1:], r"bin 7 of 262144 points"),
    (lambda rows: [rows[0].replace(",-82.0000", ",1.0000")] + rows[1:], r"above the carrier"),
    (lambda rows: [rows[0].replace(",80.0000,", ",nan,")] + rows[1:], r"is not eight numbers"),
])
def test_garbled_results_fail(tmp_path, edit, message):
    rows = edit(good_rows(tmp_path))
    folder = write_run(tmp_path, "tt_sample_1", rows=rows)
    with pytest.raises(MeasureError, match=message):
        plot_band.read_results(folder / "band.csv")


def test_wrong_header_fails(tmp_path):
    folder = write_run(tmp_path, "tt_sample_1")
    path = folder / "band.csv"
    path.write_text(path.read_text().replace(HEADER, "tone,sfdr,thd"))
    with pytest.raises(MeasureError, match="the first line is not"):
        plot_band.read_results(path)


def test_missing_results_fail(tmp_path):
    folder = write_run(tmp_path, "tt_sample_1")
    (folder / "band.csv").unlink()
    with pytest.raises(MeasureError, match=r"band\.csv does not exist"):
        plot_band.read_results(folder / "band.csv")


# the runs at every corner

def test_table_gives_each_corners_spread(tmp_path):
    write_corners(tmp_path)
    runs = plot_band.read_runs(tmp_path, CORNERS)
    assert list(runs) == list(CORNERS)
    text = plot_band.tables(runs)
    assert "| Tone | RTC | tt | ss_cold | ff_hot |" in text
    assert "| 0.9537 kHz | on | 79.5 to 80.0 | 78.5 to 79.0 | 77.5 to 78.0 |" in text
    assert "| 998.9 kHz | off | -66.0 to -65.5 | -65.0 to -64.5 | -64.0 to -63.5 |" in text


def test_worst_sample_in_either_order(tmp_path):
    write_run(tmp_path, "tt_sample_1", shift=3.0)
    write_run(tmp_path, "tt_sample_2", shift=-1.0)
    runs = plot_band.read_runs(tmp_path, ["tt"])
    frequencies, sfdr, thd = plot_band.worst_samples(runs, "tt", 1)
    assert sfdr == [77.0, 75.0, 73.0, 71.0]
    assert thd == [-79.0, -77.0, -75.0, -73.0]
    assert frequencies[1] == pytest.approx(53 * 50e6 / BAND_RECORD, abs=1e-3)


@pytest.mark.parametrize("names, corners, message", [
    (["tt_sample_1", "ss_cold_sample_1"], CORNERS, "no run of band at ff_hot"),
    (["tt_sample_1", "ss_cold_sample_1", "ff_hot_sample_1", "ss_hot_sample_1"], CORNERS, "runs at ss_hot, outside"),
    (["tt_sample_1", "tt_sample_2", "ss_cold_sample_1"], ["tt", "ss_cold"], "the corners ran other samples"),
    (["tt"], ["tt"], "tt ran without mismatch"),
])
def test_runs_other_than_the_corners_fail(tmp_path, names, corners, message):
    for name in names:
        write_run(tmp_path, name)
    with pytest.raises(MeasureError, match=message):
        plot_band.read_runs(tmp_path, corners)


def test_script_writes_the_table_and_the_plot(tmp_path):
    write_corners(tmp_path / "spec")
    output = tmp_path / "plots" / "band.png"
    result = run_script(tmp_path / "spec", "--out", output)
    assert result.returncode == 0, result.stderr
    assert "6 runs read" in result.stdout
    assert "| 99.75 kHz | off | 65.5 to 66.0 | 64.5 to 65.0 | 63.5 to 64.0 |" in result.stdout
    assert f"wrote {output}" in result.stdout
    assert output.stat().st_size > 10000
    assert (tmp_path / "spec" / "band.md").read_text().startswith("SFDR to Nyquist")


def test_script_without_runs_fails(tmp_path):
    result = run_script(tmp_path / "nothing", "--out", tmp_path / "band.png")
    assert result.returncode != 0
    assert "no run of band" in result.stderr
    assert not (tmp_path / "band.png").exists()
