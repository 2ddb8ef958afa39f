"""Tests of the switching instants and their spread"""

import numpy as np
import pytest
from post_scripts import printed_figures, run_post

from dac8 import MeasureError
from dac8.measure import spread, switching_instants

from conftest import ROOT

POST = ROOT / "scripts" / "post_skew.py"
AVDD = 1.8
EDGE = 10e-9
RAMP = 100e-12


def gate_pair(t, delay, turn_on=True):
    """GN rising and GP falling over RAMP, crossing delay after EDGE."""
    start = EDGE + delay - RAMP / 2
    rising = AVDD * np.clip((t - start) / RAMP, 0.0, 1.0)
    falling = AVDD - rising
    return (rising, falling) if turn_on else (falling, rising)


def record(delays, turn_on=True, grid=1e-12):
    t = np.arange(0.0, 20e-9, grid)
    return t, {name: gate_pair(t, delay, turn_on) for name, delay in delays.items()}


# switching_instants

def test_instants_are_the_gate_crossings():
    t, gates = record({"u0": 300e-12, "u1": 315e-12, "b3": 290e-12})
    instants = switching_instants(t, gates, EDGE, 5e-9, "rise")
    assert instants == pytest.approx({"u0": 300e-12, "u1": 315e-12, "b3": 290e-12}, abs=0.5e-12)


def test_turning_off_reads_the_falling_crossing():
    t, gates = record({"u0": 410e-12, "b0": 400e-12}, turn_on=False)
    instants = switching_instants(t, gates, EDGE, 5e-9, "fall")
    assert instants == pytest.approx({"u0": 410e-12, "b0": 400e-12}, abs=0.5e-12)


def test_swapped_gates_fail():
    # A cell whose GN and GP are swapped crosses the other way
    t, gates = record({"u0": 300e-12, "u1": 300e-12})
    gates["u1"] = gates["u1"][::-1]
    with pytest.raises(MeasureError, match="cell u1: the gates cross the wrong way"):
        switching_instants(t, gates, EDGE, 5e-9, "rise")


def test_a_cell_that_never_switches_fails():
    t, gates = record({"u0": 300e-12})
    gates["u2"] = (np.full(t.size, AVDD), np.zeros(t.size))
    with pytest.raises(MeasureError, match="cell u2: the gates cross 0 times"):
        switching_instants(t, gates, EDGE, 5e-9, "rise")


def test_a_crossing_outside_the_window_fails():
    t, gates = record({"u0": 300e-12, "u1": 6e-9})
    with pytest.raises(MeasureError, match="cell u1: the gates cross 0 times"):
        switching_instants(t, gates, EDGE, 5e-9, "rise")


@pytest.mark.parametrize("gates", [{}, {"u0": (np.zeros(3),)}, {"u0": (np.zeros(3), np.zeros(4))}])
def test_missing_or_garbled_gates_fail(gates):
    with pytest.raises(MeasureError):
        switching_instants(np.array([0.0, 10e-9, 20e-9]), gates, EDGE, 5e-9, "rise")


def test_unknown_direction_fails():
    t, gates = record({"u0": 300e-12})
    with pytest.raises(MeasureError, match="direction"):
        switching_instants(t, gates, EDGE, 5e-9, "both")


# spread

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 3.5, "c": 2.0}, {"c": 2.0, "b": 3.5, "a": 1.0}])
def test_spread_in_either_order(values):
    assert spread(values) == (2.5, "a", "b")


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": "late"}])
def test_spread_of_bad_values_fails(values):
    with pytest.raises(MeasureError):
        spread(values)


# post script

def write_skew_record(folder, late_cell=None, late_by=0.0):
    """A skew bench record: CLK falling at 20 ns steps, every cell on at 60 ns and off at 100 ns."""
    t = np.arange(0.0, 110e-9, 5e-12)
    clock = np.zeros(t.size)
    for rise in np.arange(10e-9, 110e-9, 20e-9):
        clock += AVDD * (np.clip((t - rise + 50e-12) / 100e-12, 0, 1) - np.clip((t - rise - 9.95e-9) / 100e-12, 0, 1))
    columns = {"v(clk)": clock, "v(dvdd_src)": np.full(t.size, AVDD), "v(avdd)": np.full(t.size, AVDD)}
    names = [f"u{index}" for index in range(16)] + [f"b{index}" for index in range(4)]
    for name in names:
        delay = 300e-12 + (late_by if name == late_cell else 0.0)
        on = np.clip((t - 60e-9 - delay + RAMP / 2) / RAMP, 0, 1)
        off = np.clip((t - 100e-9 - delay + RAMP / 2) / RAMP, 0, 1)
        gate_n = AVDD * (on - off)
        kind, index = name[0], name[1:]
        columns[f"v(xdut.xrow.gn{kind}_{index})"] = gate_n
        columns[f"v(xdut.xrow.gp{kind}_{index})"] = AVDD - gate_n
    names = ["time", *columns]
    table = np.column_stack([t, *columns.values()])
    lines = ["".join(f" {name:<16}" for name in names)]
    lines += ["".join(f" {value:.9e} " for value in row) for row in table]
    (folder / "skew.txt").write_text("\n".join(lines) + "\n")


def test_post_script_reads_a_late_cell(tmp_path):
    write_skew_record(tmp_path, late_cell="b2", late_by=12e-12)
    run = run_post(POST, tmp_path)
    assert run.returncode == 0, run.stderr
    figures = printed_figures(run.stdout)
    assert figures["spread_ps"] == pytest.approx(12.0, abs=0.5)
    assert figures["delay_ns"] == pytest.approx(0.312, abs=0.001)
    assert "(b2)" in run.stdout


def test_post_script_without_record_fails(tmp_path):
    run = run_post(POST, tmp_path)
    assert run.returncode != 0
