"""Tests of the model parameters read from the transistor deck"""

import math

import numpy as np
import pytest

from dac8 import MeasureError
from dac8.parameters import (CELLS, PERIOD, SIDES, capacitance_from_ac, cell_parameters, configurations,
                             dynamics, kit_cells, load_parameters, write_deck)

HOLD = 1.55
STEPS = (0.1, -0.1)


def held_currents(high_side, current, conductance, load_voltage, load_conductance):
    """Hold currents of every configuration of a circuit that obeys the model exactly."""
    held = {}
    for name, levels in configurations():
        values = np.zeros((2, 2))
        for side in range(2):
            for point, voltage in enumerate((HOLD, HOLD + STEPS[side])):
                total = -load_conductance[side] * (load_voltage[side] - voltage)
                for cell in range(CELLS):
                    if (high_side[cell] if levels[cell] else 1 - high_side[cell]) == side:
                        total += current[cell, side] + conductance[cell, side] * (voltage - HOLD)
                values[side, point] = total
        held[name] = values
    return held


def known_circuit(high_side):
    rng = np.random.default_rng(3)
    current = 60e-6 * (1 + 0.01 * rng.standard_normal((CELLS, 2)))
    conductance = 2e-9 * (1 + rng.random((CELLS, 2)))
    return high_side, current, conductance, (1.7999, 1.7998), (1 / 502.0, 1 / 498.0)


@pytest.mark.parametrize("high_side", [(1,) * CELLS, (0,) * CELLS, (1,) * 7 + (0,) + (1,) * 12])
def test_cells_and_loads_are_recovered_for_either_polarity(high_side):
    high_side, current, conductance, load_voltage, load_conductance = known_circuit(high_side)
    held = held_currents(high_side, current, conductance, load_voltage, load_conductance)
    sides, found_current, found_conductance = cell_parameters(held, STEPS)
    assert sides == high_side
    assert np.allclose(found_current, current, rtol=1e-9)
    assert np.allclose(found_conductance, conductance, rtol=1e-6)
    voltage, load = load_parameters(held, sides, found_current, found_conductance, HOLD, STEPS)
    assert voltage == pytest.approx(load_voltage, abs=1e-9)
    assert load == pytest.approx(load_conductance, rel=1e-9)


def test_a_cell_that_does_not_steer_fails():
    high_side, current, conductance, load_voltage, load_conductance = known_circuit((1,) * CELLS)
    held = held_currents(high_side, current, conductance, load_voltage, load_conductance)
    held["low_5"] = held["low"].copy()
    with pytest.raises(MeasureError, match="cell 5 does not steer"):
        cell_parameters(held, STEPS)


def test_a_load_that_does_not_conduct_fails():
    high_side, current, conductance, load_voltage, _ = known_circuit((1,) * CELLS)
    held = held_currents(high_side, current, conductance, load_voltage, (-1e-3, 2e-3))
    sides, found_current, found_conductance = cell_parameters(held, STEPS)
    with pytest.raises(MeasureError, match="side P has load conductance"):
        load_parameters(held, sides, found_current, found_conductance, HOLD, STEPS)


def clocked_record(latency, tau, area_on, area_off, feedthrough):
    """VOUT of one cell on at the first falling edge and off at the third, with the model's
    pole, a triangular glitch after each step and the same clock kick in every cycle."""
    time = np.arange(0, 81e-9, 5e-12)
    falls = PERIOD * np.arange(1, 5) + 0.1e-9
    rises = falls - PERIOD / 2
    corners = np.sort(np.concatenate((rises - 50e-12, rises + 50e-12, falls - 50e-12, falls + 50e-12)))
    clock = np.interp(time, corners, np.tile([0.0, 1.8, 1.8, 0.0], falls.size))

    # steps through the pole, each with a glitch of known area
    vout = np.full(time.shape, 0.1)
    width = 1e-9
    for edge, sign, area in ((falls[0], 1, area_on), (falls[2], -1, area_off)):
        start = edge + latency
        vout += np.where(time > start, sign * 0.0627 * (1 - np.exp(-(time - start) / tau)), 0.0)
        vout += area / width * np.clip(1 - np.abs(time - start - width) / width, 0.0, None)

    # clock kick after every rising edge
    for rise in rises:
        vout += feedthrough * np.clip(1 - np.abs(time - rise - 0.5e-9) / 0.5e-9, 0.0, None)
    return time, clock, vout


def test_latency_is_recovered_without_a_glitch():
    time, clock, vout = clocked_record(0.3e-9, 0.6e-9, 0.0, 0.0, 2e-3)
    latency, latencies, area_on, area_off = dynamics(time, clock, vout, 0.9, 0.6e-9)
    assert latency == pytest.approx(0.3e-9, abs=2e-12)
    assert latencies[0] == pytest.approx(latencies[1], abs=2e-12)
    assert area_on == pytest.approx(0.0, abs=0.005e-12)
    assert area_off == pytest.approx(0.0, abs=0.005e-12)


@pytest.mark.parametrize("area_on, area_off", [(2e-12, -1e-12), (-1e-12, 3e-12)])
def test_glitch_areas_keep_each_cycle_average(area_on, area_off):
    # A glitch moves the midpoint crossing, so the latency shifts, and the area must take
    # up the step times that shift to keep the cycle's average.
    step = 0.0627
    time, clock, vout = clocked_record(0.3e-9, 0.6e-9, area_on, area_off, 2e-3)
    latency, _, found_on, found_off = dynamics(time, clock, vout, 0.9, 0.6e-9)
    assert found_on - step * latency == pytest.approx(area_on - step * 0.3e-9, abs=0.01e-12)
    assert found_off + step * latency == pytest.approx(area_off + step * 0.3e-9, abs=0.01e-12)


def test_a_transient_without_a_step_fails():
    time, clock, _ = clocked_record(0.3e-9, 0.6e-9, 0.0, 0.0, 0.0)
    with pytest.raises(MeasureError, match="too little for one unary cell"):
        dynamics(time, clock, np.full(time.shape, 0.1), 0.9, 0.6e-9)
    with pytest.raises(MeasureError, match="falling clock edges"):
        dynamics(time, np.zeros(time.shape), np.full(time.shape, 0.1), 0.9, 0.6e-9)


def test_capacitance_from_the_output_impedance(tmp_path):
    frequency = 1e8
    conductance, capacitance = 1 / 500.0, 1.2e-12
    for side, value in zip(SIDES, (capacitance, 2 * capacitance)):
        impedance = 1 / complex(conductance, 2 * math.pi * frequency * value)
        (tmp_path / f"ac_{side}.txt").write_text(
            " frequency        v(out)           v(out)          \n"
            f" {frequency:.9e} {impedance.real:.9e} {impedance.imag:.9e}\n")
    found, found_conductance = capacitance_from_ac(tmp_path, "p", frequency)
    assert found == pytest.approx(capacitance, rel=1e-6)
    assert found_conductance == pytest.approx(conductance, rel=1e-6)
    assert capacitance_from_ac(tmp_path, "n", frequency)[0] == pytest.approx(2 * capacitance, rel=1e-6)
    with pytest.raises(MeasureError, match="one point at"):
        capacitance_from_ac(tmp_path, "p", 2e8)
    with pytest.raises(MeasureError, match="does not exist"):
        capacitance_from_ac(tmp_path, "x", frequency)


def test_deck_holds_every_configuration_and_the_ramps(tmp_path):
    deck = write_deck(tmp_path, "header.spice", "cells.spice", 1.8, ramp_starts=(0, 8)).read_text()
    assert deck.splitlines()[0] == "dac8 model parameters"
    for name, _ in configurations():
        assert f"wrdata hold_{name}.txt" in deck
    assert "dc vhold 1.550000 1.650000" in deck
    assert "wrdata ramp_8.txt" in deck
    assert "tran " in deck
    assert "tran " not in write_deck(tmp_path, "h", "c", 1.8, clocked=False).read_text()


def test_kit_cells_are_cut_from_the_library(tmp_path):
    library = tmp_path / "library.spice"
    library.write_text(".subckt sky130_fd_sc_hd__buf_2 A X\nR1 A X 1\n.ends\n"
                       ".subckt other A\n.ends\n"
                       ".subckt sky130_fd_sc_hd__clkbuf_4 A X\nR1 A X 2\n.ends\n")
    text = kit_cells(library)
    assert "buf_2" in text and "clkbuf_4" in text and "other" not in text
    library.write_text(".subckt sky130_fd_sc_hd__buf_2 A X\n.ends\n")
    with pytest.raises(MeasureError, match="clkbuf_4"):
        kit_cells(library)
