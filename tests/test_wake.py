"""Tests of the wake-up time"""

import math

import numpy as np
import pytest
from post_scripts import printed_figures, run_post

from dac8 import MeasureError
from dac8.measure import wake_time

from conftest import ROOT

POST = ROOT / "scripts" / "post_wake.py"
RELEASE = 100e-9
TAU = 100e-9
CODES = 119.5


def approach(final, tau=TAU, stop=3.6e-6, step=1e-9):
    """y rising from 0 to final with time constant tau after RELEASE."""
    t = np.arange(0.0, stop, step)
    y = final * (1 - np.exp(-np.clip(t - RELEASE, 0, None) / tau))
    return t, y


# wake_time

@pytest.mark.parametrize("final", [0.4687, -0.4687, 0.1173])
def test_wake_of_an_exponential(final):
    # |y - final| = |final| exp(-T / tau) = 0.5 |final| / CODES
    t, y = approach(final)
    wake = wake_time(t, y, RELEASE, t[-1] - 1e-6, CODES)
    assert wake.time == pytest.approx(TAU * math.log(2 * CODES), rel=2e-3)
    assert wake.final == pytest.approx(final, rel=1e-6)
    assert wake.lsb == pytest.approx(abs(final) / CODES, rel=1e-6)


def test_a_slower_approach_takes_longer():
    t, fast = approach(0.4687, tau=50e-9)
    _, slow = approach(0.4687, tau=200e-9)
    assert wake_time(t, slow, RELEASE, 2.6e-6, CODES).time == pytest.approx(
        4 * wake_time(t, fast, RELEASE, 2.6e-6, CODES).time, rel=5e-3)


def test_overshoot_counts_until_it_returns():
    # a bump of 5 LSB at 500 ns, back within 0.5 LSB by 600 ns
    t, y = approach(0.4687, tau=20e-9)
    lsb = 0.4687 / CODES
    y = y + 5 * lsb * np.clip(1 - np.abs(t - 500e-9) / 100e-9, 0, None)
    wake = wake_time(t, y, RELEASE, 2.6e-6, CODES)
    assert wake.time == pytest.approx(590e-9 - RELEASE, abs=2e-9)


def test_an_unsettled_tail_fails():
    t, y = approach(0.4687, tau=1.5e-6)
    with pytest.raises(MeasureError, match="has not settled"):
        wake_time(t, y, RELEASE, t[-1] - 1e-6, CODES)


def test_no_output_fails():
    t = np.arange(0.0, 3e-6, 1e-9)
    with pytest.raises(MeasureError, match="final value is 0"):
        wake_time(t, np.zeros(t.size), RELEASE, 2e-6, CODES)


def test_a_window_before_the_release_fails():
    t, y = approach(0.4687)
    with pytest.raises(MeasureError, match="not after the release"):
        wake_time(t, y, RELEASE, 50e-9, CODES)


@pytest.mark.parametrize("bad", [np.nan, "x"])
def test_garbled_output_fails(bad):
    t, y = approach(0.4687)
    y = y.astype(object)
    y[10] = bad
    with pytest.raises(MeasureError):
        wake_time(t, y, RELEASE, t[-1] - 1e-6, CODES)


# post_wake.py

def write_wake_record(folder, pd_falls=(RELEASE,), final=0.4687):
    t, vout = approach(final)
    pd = np.full(t.size, 1.8)
    for index, fall in enumerate(pd_falls):
        level = 0.0 if index % 2 == 0 else 1.8
        pd = np.where(t >= fall, level, pd)
    columns = {"v(pd)": pd, "v(outp)": 1.8 - 0.25 + vout / 2, "v(outn)": 1.8 - 0.25 - vout / 2}
    names = ["time", *columns]
    table = np.column_stack([t, *columns.values()])
    lines = ["".join(f" {name:<16}" for name in names)]
    lines += ["".join(f" {value:.9e} " for value in row) for row in table]
    (folder / "wake.txt").write_text("\n".join(lines) + "\n")


def test_post_script_reads_the_wake(tmp_path):
    write_wake_record(tmp_path)
    run = run_post(POST, tmp_path)
    assert run.returncode == 0, run.stderr
    figures = printed_figures(run.stdout)
    assert figures["wake_us"] == pytest.approx(TAU * math.log(239) * 1e6, rel=5e-3)
    assert figures["lsb_mv"] == pytest.approx(3.922, rel=1e-3)
    assert figures["vout_mv"] == pytest.approx(468.7, rel=1e-4)


def test_post_script_with_pd_toggling_fails(tmp_path):
    write_wake_record(tmp_path, pd_falls=(RELEASE, 300e-9, 400e-9))
    run = run_post(POST, tmp_path)
    assert run.returncode != 0
    assert "PD must fall exactly once" in run.stderr


def test_post_script_without_record_fails(tmp_path):
    run = run_post(POST, tmp_path)
    assert run.returncode != 0
