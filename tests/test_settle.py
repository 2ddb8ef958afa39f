"""Tests of full-scale settling to the record's own LSB"""

import math
import sys

import numpy as np
import pytest
from post_scripts import printed_figures, run_post

from dac8 import MeasureError
from dac8.measure import full_scale_settling

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import plot_datasheet  # noqa: E402

POST = ROOT / "scripts" / "post_settle.py"
TAU = 0.6e-9
LN_510 = math.log(510)
NOMINAL_BAND = 0.5 * 1.0 / 255


def two_steps(low, high, tau_there=TAU, tau_back=TAU, delay=0.3e-9, grid=0.01e-9):
    """RC steps from low to high at 80 ns and back at 120 ns, each starting delay after its edge."""
    t = np.arange(0.0, 145e-9 + grid / 2, grid)
    y = np.full(t.size, float(low))
    for start, stop, old, new, tau in ((80e-9, 120e-9, low, high, tau_there), (120e-9, 145e-9, high, low, tau_back)):
        inside = (t > start + delay) & (t <= stop)
        y[inside] = new + (old - new) * np.exp(-(t[inside] - start - delay) / tau)
        y[(t > start) & (t <= start + delay)] = old
    return t, y


def settle(t, y, min_step=0.8):
    return full_scale_settling(t, y, (80e-9, 100e-9), (120e-9, 140e-9), 2e-9, 255, min_step)


# full_scale_settling

def test_known_step_settles_to_half_its_own_lsb():
    result = settle(*two_steps(-0.5, 0.5))
    assert result.finals == pytest.approx((0.5, -0.5), abs=1e-9)
    assert result.lsb == pytest.approx(1.0 / 255, rel=1e-9)
    assert result.band == pytest.approx(0.5 / 255, rel=1e-9)
    assert result.times == pytest.approx((0.3e-9 + TAU * LN_510,) * 2, abs=2e-12)


def test_the_band_follows_a_doubled_step():
    # A fixed band would read 0.69 tau less settling for the doubled step
    single = settle(*two_steps(-0.5, 0.5))
    double = settle(*two_steps(-1.0, 1.0))
    assert double.lsb == pytest.approx(2 * single.lsb, rel=1e-9)
    assert double.band == pytest.approx(2 * single.band, rel=1e-9)
    assert double.times == pytest.approx(single.times, abs=2e-12)
    fixed = 0.3e-9 + TAU * math.log(2.0 / NOMINAL_BAND)
    assert double.times[0] < fixed - 0.6 * TAU


def test_a_step_down_first_reads_the_same():
    result = settle(*two_steps(0.45, -0.45))
    assert result.lsb == pytest.approx(0.9 / 255, rel=1e-9)
    assert result.times == pytest.approx((0.3e-9 + TAU * LN_510,) * 2, abs=2e-12)


@pytest.mark.parametrize("tau_there, tau_back", [(TAU, 2 * TAU), (2 * TAU, TAU)])
def test_each_step_keeps_its_own_time_in_either_order(tau_there, tau_back):
    result = settle(*two_steps(-0.5, 0.5, tau_there, tau_back))
    assert result.times == pytest.approx((0.3e-9 + tau_there * LN_510, 0.3e-9 + tau_back * LN_510), abs=3e-12)


def test_a_step_below_the_least_fails():
    with pytest.raises(MeasureError, match=r"are 0\.5 apart, below the least full-scale step 0\.8"):
        settle(*two_steps(-0.25, 0.25))


def test_a_record_with_no_step_fails():
    t, _ = two_steps(-0.5, 0.5)
    with pytest.raises(MeasureError, match=r"0\.3 and 0\.3 are .* apart, below the least"):
        settle(t, np.full(t.size, 0.3))


def test_garbled_record_fails():
    t, y = two_steps(-0.5, 0.5)
    broken = y.copy()
    broken[9000] = math.nan
    with pytest.raises(MeasureError, match=r"y\[9000\] is nan"):
        settle(t, broken)
    with pytest.raises(MeasureError, match=r"t has .* samples but y has"):
        settle(t, y[:-1])
    with pytest.raises(MeasureError, match=r"time is not increasing"):
        settle(t[::-1], y)


def test_step_still_moving_at_its_stop_fails():
    with pytest.raises(MeasureError, match=r"still outside"):
        settle(*two_steps(-0.5, 0.5, tau_back=4e-9))


@pytest.mark.parametrize("there, back, window, codes, message", [
    ((80e-9, 100e-9), (120e-9, 150e-9), 2e-9, 255, r"stop of step back = 1\.5e-07 is outside the record"),
    ((80e-9, 81e-9), (120e-9, 140e-9), 2e-9, 255, r"step there: the final window .* does not start after the edge"),
    ((80e-9,), (120e-9, 140e-9), 2e-9, 255, r"step there is \(8e-08,\), not an \(edge, stop\) pair"),
    ((80e-9, 100e-9), (120e-9, 140e-9), 0.0, 255, r"final_window is 0"),
    ((80e-9, 100e-9), (120e-9, 140e-9), 2e-9, 127.5, r"codes is 127\.5"),
])
def test_bad_steps_fail(there, back, window, codes, message):
    t, y = two_steps(-0.5, 0.5)
    with pytest.raises(MeasureError, match=message):
        full_scale_settling(t, y, there, back, window, codes, 0.8)


# post script on a synthetic record

UNARY_NAMES = [f"v(du_{index})" for index in range(16)]
BINARY_NAMES = [f"v(db_{index})" for index in range(4)]


def ramp(t, start, stop, edges, width=0.1e-9):
    """A level that moves between start and stop with a linear edge at each time in edges."""
    level = np.full(t.size, float(start))
    for number, edge in enumerate(edges):
        old, new = (start, stop) if number % 2 == 0 else (stop, start)
        share = np.clip((t - edge) / width, 0.0, 1.0)
        level = np.where(t >= edge, old + (new - old) * share, level)
    return level


def write_settle_record(folder, low=-0.5, high=0.5, tau_there=TAU, tau_back=TAU, grid=0.05e-9):
    """A settle.txt of the bench's layout: 50 MHz CLK, data after the rising edges at 70 and 110 ns,
    the switch gates and the RC steps after the falling edges at 80 and 120 ns."""
    avdd = dvdd = 1.8
    t = np.arange(0.0, 145e-9 + grid / 2, grid)
    columns = {"v(clk)": np.zeros(t.size)}
    for rise in 9.95e-9 + 20e-9 * np.arange(7):
        columns["v(clk)"] = np.maximum(columns["v(clk)"], ramp(t, 0.0, dvdd, (rise, rise + 10e-9)))
    _, vout = two_steps(low, high, tau_there, tau_back, grid=grid)
    columns["v(outp)"] = avdd - 0.25 + vout / 2
    columns["v(outn)"] = avdd - 0.25 - vout / 2
    columns["v(avdd)"] = np.full(t.size, avdd)
    columns["v(dvdd_src)"] = np.full(t.size, dvdd)
    rises = 10e-9 + 20e-9 * np.arange(7)
    columns["v(xdut.xrow.ck)"] = np.maximum.reduce([ramp(t, 0.0, avdd, (rise + 0.1e-9, rise + 10.1e-9)) for rise in rises])
    columns["v(xdut.xrow.ckb)"] = avdd - columns["v(xdut.xrow.ck)"]
    for name in UNARY_NAMES[:15] + BINARY_NAMES:
        columns[name] = ramp(t, 0.0, dvdd, (70.6e-9, 110.6e-9))
    columns[UNARY_NAMES[15]] = np.zeros(t.size)
    for kind, count in (("u", 16), ("b", 4)):
        for index in range(count):
            moving = kind == "b" or index < 15
            gn = ramp(t, 0.0, avdd, (80.2e-9, 120.2e-9)) if moving else np.zeros(t.size)
            columns[f"v(xdut.xrow.gn{kind}_{index})"] = gn
            columns[f"v(xdut.xrow.gp{kind}_{index})"] = avdd - gn
    names = ["time", *columns]
    table = np.column_stack([t, *columns.values()])
    lines = ["".join(f" {name:<16}" for name in names)]
    lines += ["".join(f" {value:.9e} " for value in row) for row in table]
    (folder / "settle.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_post_script_reads_a_synthetic_record(tmp_path):
    run = run_post(POST, write_settle_record(tmp_path))
    assert run.returncode == 0, run.stderr
    figures = printed_figures(run.stdout)
    assert figures["lsb_mv"] == pytest.approx(1e3 / 255, rel=1e-6)
    assert figures["step_v"] == pytest.approx(1.0, rel=1e-6)
    assert figures["settle_ns"] == pytest.approx((0.3e-9 + TAU * LN_510) * 1e9, abs=0.01)
    assert figures["hold_margin_ns"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("tau_there, tau_back", [(TAU, 1.5 * TAU), (1.5 * TAU, TAU)])
def test_post_script_takes_the_slower_step(tmp_path, tau_there, tau_back):
    run = run_post(POST, write_settle_record(tmp_path, -0.45, 0.45, tau_there, tau_back))
    assert run.returncode == 0, run.stderr
    figures = printed_figures(run.stdout)
    assert figures["lsb_mv"] == pytest.approx(0.9e3 / 255, rel=1e-6)
    assert figures["settle_ns"] == pytest.approx((0.3e-9 + 1.5 * TAU * LN_510) * 1e9, abs=0.01)


def test_post_script_fails_on_a_halved_step(tmp_path):
    run = run_post(POST, write_settle_record(tmp_path, -0.25, 0.25))
    assert run.returncode != 0
    assert "below the least full-scale step 0.8" in run.stderr


def test_post_script_fails_on_a_garbled_record(tmp_path):
    path = write_settle_record(tmp_path) / "settle.txt"
    lines = path.read_text().splitlines()
    lines[1500] = lines[1500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    run = run_post(POST, tmp_path)
    assert run.returncode != 0
    assert "line 1501" in run.stderr and "is not a number" in run.stderr


def test_post_script_fails_without_a_record(tmp_path):
    run = run_post(POST, tmp_path)
    assert run.returncode != 0
    assert "settle.txt" in run.stderr


def test_datasheet_plot_draws_the_band_of_the_records_own_lsb(tmp_path):
    folder = tmp_path / "spec" / "settle" / "ff_hot"
    folder.mkdir(parents=True)
    write_settle_record(folder, -0.45, 0.45)
    (folder / "cells.spice").write_text("* unary_array, extracted by Magic\n")
    output = tmp_path / "settle_ff_hot.png"
    plot_datasheet.plot_settle(plot_datasheet.Runs([tmp_path / "spec"]), "test", "ff_hot", output)
    assert output.stat().st_size > 10000
