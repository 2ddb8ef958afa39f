"""Latch closing measurement tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dac8 import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("latch_closing", ROOT / "logic" / "flow" / "latch_closing.py")
latch_closing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(latch_closing)

AVDD = 1.6
DVDD = 1.8
NS = 1e-9


class Record(dict):
    """Waveforms on one time axis, as read_wrdata gives them."""

    def __init__(self, time, **waves):
        super().__init__(waves)
        self.time = time


def ramp(time, edges, low, high, start_high=False, width=0.02 * NS):
    """A signal that toggles with a linear edge at each given midpoint."""
    level = np.full_like(time, high if start_high else low)
    for number, edge in enumerate(edges):
        rising = (number % 2 == 0) != start_high
        share = np.clip((time - edge) / width + 0.5, 0.0, 1.0)
        before, after = (low, high) if rising else (high, low)
        level = np.where(time >= edge - width / 2, before + (after - before) * share, level)
    return level


def record(delays, disturbed, phase=0.25 * NS):
    """Two clock cycles in which input k moves delays[k] after each rising edge."""
    time = np.linspace(0.0, 40 * NS, 40001)
    rises = [10 * NS, 30 * NS]
    waves = {"v(clk)": ramp(time, [10 * NS, 20 * NS, 30 * NS], 0.0, DVDD),
             "v(xdut.xrow.ck)": ramp(time, [rises[0] + phase, 20.1 * NS, rises[1] + phase], 0.0, AVDD),
             "v(xdut.xrow.ckb)": ramp(time, [rises[0] + phase * 0.8, 20.1 * NS, rises[1] + phase * 0.8],
                                0.0, AVDD, start_high=True)}
    for index, name in enumerate(latch_closing.INPUTS):
        waves[f"v({name})"] = ramp(time, [rise + delays[index] for rise in rises], 0.0, DVDD)
        kind, number = ("u", index) if index < latch_closing.UNARY else ("b", index - latch_closing.UNARY)
        gate_edges = [rise + delays[index] + 0.1 * NS for rise in rises] if index in disturbed else []
        waves[f"v(xdut.xrow.gn{kind}_{number})"] = ramp(time, gate_edges, 0.0, AVDD)
        waves[f"v(xdut.xrow.gp{kind}_{number})"] = ramp(time, gate_edges, 0.0, AVDD, start_high=True)
    return Record(time, **waves)


# judge

def test_judge_reads_delays_and_disturbed_drivers():
    delays = [(-0.1 + 0.05 * index) * NS for index in range(len(latch_closing.INPUTS))]
    phases, results = latch_closing.judge(record(delays, {0, 1, 19}), AVDD, DVDD)
    assert phases == pytest.approx(0.25 * NS, abs=2e-12)
    assert [delay for delay, _ in results] == pytest.approx(delays, abs=2e-12)
    assert [index for index, (_, moved) in enumerate(results) if moved] == [0, 1, 19]


def test_judge_takes_the_later_clock_phase():
    delays = [0.5 * NS] * len(latch_closing.INPUTS)
    phases, _ = latch_closing.judge(record(delays, set(), phase=0.4 * NS), AVDD, DVDD)
    assert phases == pytest.approx(0.4 * NS, abs=2e-12)


def test_judge_refuses_an_input_that_does_not_move_twice():
    waves = record([0.5 * NS] * len(latch_closing.INPUTS), set())
    waves["v(bin_2)"] = np.zeros_like(waves.time)
    with pytest.raises(MeasureError, match="bin_2 crosses half of DVDD 0 times"):
        latch_closing.judge(waves, AVDD, DVDD)


def test_judge_refuses_a_record_without_two_clock_edges():
    waves = record([0.5 * NS] * len(latch_closing.INPUTS), set())
    waves["v(clk)"] = np.where(waves.time < 10 * NS, 0.0, DVDD)
    with pytest.raises(MeasureError, match="fewer than two rising edges"):
        latch_closing.judge(waves, AVDD, DVDD)


# closing time

def test_closing_time_in_both_orders():
    results = [(0.0, True), (0.1, True), (0.2, False), (0.3, False)]
    assert latch_closing.closing_time(results) == 0.2
    assert latch_closing.closing_time(results[::-1]) == 0.2


def test_closing_time_follows_the_last_disturbed_driver():
    results = [(0.3, False), (0.0, True), (0.2, True), (0.1, False), (0.4, False)]
    assert latch_closing.closing_time(results) == 0.3


def test_closing_time_needs_both_ends():
    with pytest.raises(MeasureError, match="too early"):
        latch_closing.closing_time([(0.0, True), (0.1, True)])
    with pytest.raises(MeasureError, match="too late"):
        latch_closing.closing_time([(0.0, False), (0.1, False)])
