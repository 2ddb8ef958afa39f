"""Tests of the standby and pd_full post scripts"""

import sys

import numpy as np
import pytest
from post_scripts import printed_figures, run_post

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

from make_pd_stimulus import PD_FALL_NS, PD_RISE_NS, rises_ns  # noqa: E402
from post_pd_full import read_codes  # noqa: E402

from dac8 import MeasureError  # noqa: E402
from dac8.rtc import selections  # noqa: E402

STANDBY = ROOT / "scripts" / "post_standby.py"
PD_FULL = ROOT / "scripts" / "post_pd_full.py"
SUPPLY = 1.8
LSB = 3.922e-3


def write_record(path, columns, t):
    names = ["time", *columns]
    table = np.column_stack([t, *columns.values()])
    lines = ["".join(f" {name:<16}" for name in names)]
    lines += ["".join(f" {value:.9e} " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


# post_standby.py

def write_standby(folder, avdd_ua=(0.3, 0.5), dvdd_ua=(0.05, 0.02), clock_falls=400.5e-9, pdh=SUPPLY, output=0.0):
    """CLK high, then low from clock_falls, with the given core currents in each window."""
    t = np.arange(0.0, 800.5e-9, 1e-9)
    low = t >= clock_falls
    iref = np.full(t.size, 0.7)
    resistor = (SUPPLY - iref) / 10e6
    avdd = np.where(low, avdd_ua[1], avdd_ua[0]) * 1e-6 + resistor
    dvdd = np.where(low, dvdd_ua[1], dvdd_ua[0]) * 1e-6
    columns = {"v(clk)": np.where(low, 0.0, SUPPLY), "v(avdd)": np.full(t.size, SUPPLY), "v(iref)": iref,
               "v(dvdd)": np.full(t.size, SUPPLY), "i(vavdd)": -avdd, "i(vdvdd)": -dvdd,
               "v(xdut.xcore.pdh)": np.full(t.size, pdh)}
    for name in ("unary_0", "unary_15", "bin_0", "bin_3"):
        columns[f"v(xdut.{name})"] = np.full(t.size, output)
    write_record(folder / "standby.txt", columns, t)


@pytest.mark.parametrize("avdd_ua, dvdd_ua, worst", [((0.3, 0.5), (0.05, 0.02), 0.52), ((0.5, 0.3), (0.02, 0.05), 0.52)])
def test_standby_takes_the_worse_clock_level(tmp_path, avdd_ua, dvdd_ua, worst):
    write_standby(tmp_path, avdd_ua, dvdd_ua)
    run = run_post(STANDBY, tmp_path)
    assert run.returncode == 0, run.stderr
    figures = printed_figures(run.stdout)
    assert figures["current_ua"] == pytest.approx(worst, abs=1e-4)
    assert figures["avdd_ua"] == pytest.approx(0.5, abs=1e-4)
    assert figures["dvdd_ua"] == pytest.approx(0.05, abs=1e-4)
    assert figures["iref_resistor_ua"] == pytest.approx(0.11, abs=1e-4)


def test_standby_with_the_clock_never_stopped_low_fails(tmp_path):
    write_standby(tmp_path, clock_falls=900e-9)
    run = run_post(STANDBY, tmp_path)
    assert run.returncode != 0
    assert "not low" in run.stderr


def test_standby_without_power_down_is_reported_with_its_current(tmp_path):
    write_standby(tmp_path, avdd_ua=(900.0, 900.0), pdh=0.0)
    run = run_post(STANDBY, tmp_path)
    assert run.returncode == 0, run.stderr
    assert "not powered down" in run.stdout
    assert printed_figures(run.stdout)["current_ua"] == pytest.approx(900.05, abs=1e-2)


def test_standby_with_an_encoder_output_high_is_reported(tmp_path):
    write_standby(tmp_path, output=SUPPLY)
    run = run_post(STANDBY, tmp_path)
    assert run.returncode == 0, run.stderr
    assert "high in power-down" in run.stdout


def test_standby_without_record_fails(tmp_path):
    assert run_post(STANDBY, tmp_path).returncode != 0


# post_pd_full.py

def test_the_bench_codes_hold_the_power_down_marks():
    pd_rise, pd_fall, rows = read_codes()
    assert (pd_rise, pd_fall) == pytest.approx((PD_RISE_NS * 1e-9, PD_FALL_NS * 1e-9))
    assert [row[1] for row in rows[:3]] == ["reset"] * 3


def test_codes_without_power_down_marks_fail(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text("# rise_ns,code_index,code\n10,reset,0\n70,0,115\n")
    with pytest.raises(MeasureError, match="not the rise and fall of PD"):
        read_codes(path)


def write_pd_full(folder, wrong_cell_after_wake=False, vout_error_lsb=0.0, pd_pulses=1):
    """A whole-circuit record that follows the bench's clock, PD and selections."""
    _, _, rows = read_codes()
    t = np.arange(0.0, 1600e-9, 0.1e-9)
    rises = np.array(rises_ns()) * 1e-9
    clk = np.zeros(t.size)
    for rise in rises:
        clk[(t >= rise) & (t < rise + 10e-9)] = SUPPLY
    pd = np.zeros(t.size)
    edges = [(PD_RISE_NS * 1e-9, PD_FALL_NS * 1e-9)]
    if pd_pulses == 2:
        edges.append((300e-9, 310e-9))
        edges[0] = (PD_RISE_NS * 1e-9, 290e-9)
    for start, stop in edges:
        pd[(t >= start) & (t < stop)] = SUPPLY

    # selection and output of each registered code from the falling edge after its rise
    code_rows = [row for row in rows if row[1] != "reset"]
    reference = selections([row[2] for row in code_rows], [True] * len(code_rows))
    unary = np.zeros(t.size, dtype=int)
    binary = np.zeros(t.size, dtype=int)
    vout = np.full(t.size, -271 * LSB / 2)
    for row, selection in zip(code_rows, reference):
        start = row[0] + 10.5e-9
        word = selection.unary
        if wrong_cell_after_wake and row[0] > PD_FALL_NS * 1e-9 and row[1] == "9":
            word ^= 1
        value = (2 * row[2] - 271) * LSB / 2
        if row[0] > PD_FALL_NS * 1e-9 and row[1] == "10":
            value += vout_error_lsb * LSB
        after = t >= start
        unary[after] = word
        binary[after] = selection.binary
        vout[after] = value
    # the outputs stay at AVDD until the bias wakes up after PD falls
    inside = (t >= PD_RISE_NS * 1e-9) & (t < PD_FALL_NS * 1e-9 + 20e-9)
    vout[inside] = 0.0
    columns = {"v(clk)": clk, "v(pd)": pd, "v(dvdd_src)": np.full(t.size, SUPPLY), "v(avdd)": np.full(t.size, SUPPLY),
               "v(outp)": SUPPLY - 0.27 + vout / 2, "v(outn)": SUPPLY - 0.27 - vout / 2}
    columns["v(outp)"][inside] = SUPPLY
    columns["v(outn)"][inside] = SUPPLY
    for kind, count, words in (("u", 16, unary), ("b", 4, binary)):
        for index in range(count):
            on = ((words >> index) & 1) * SUPPLY
            columns[f"v(xdut.xcore.xrow.gn{kind}_{index})"] = on.astype(float)
            columns[f"v(xdut.xcore.xrow.gp{kind}_{index})"] = SUPPLY - on
    write_record(folder / "pd_full.txt", columns, t)


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pd_full")
    write_pd_full(folder)
    return run_post(PD_FULL, folder)


def test_pd_full_reads_every_cycle(clean_run):
    assert clean_run.returncode == 0, clean_run.stderr
    figures = printed_figures(clean_run.stdout)
    assert figures["errors"] == 0
    assert figures["after_wake"] == 7
    assert figures["rest_mv"] == pytest.approx(0.0, abs=1e-6)
    assert "power-down cuts its cycle short" in clean_run.stdout


def test_pd_full_counts_a_wrong_cell_after_wake(tmp_path):
    write_pd_full(tmp_path, wrong_cell_after_wake=True)
    run = run_post(PD_FULL, tmp_path)
    assert run.returncode == 0, run.stderr
    assert printed_figures(run.stdout)["errors"] == 1


def test_pd_full_counts_a_wrong_output_after_wake(tmp_path):
    write_pd_full(tmp_path, vout_error_lsb=1.0)
    run = run_post(PD_FULL, tmp_path)
    assert run.returncode == 0, run.stderr
    figures = printed_figures(run.stdout)
    assert figures["errors"] == 1
    # the fitted line takes up part of a lone 1 LSB error
    assert 0.75 < figures["max_error_lsb"] <= 1.0


def test_pd_full_with_pd_toggling_fails(tmp_path):
    write_pd_full(tmp_path, pd_pulses=2)
    run = run_post(PD_FULL, tmp_path)
    assert run.returncode != 0
    assert "PD must rise once" in run.stderr


def test_pd_full_without_record_fails(tmp_path):
    assert run_post(PD_FULL, tmp_path).returncode != 0
