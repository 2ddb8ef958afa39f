"""Tests of the model parameters read from the transistor deck"""

import math
import re

import numpy as np
import pytest

from dac8 import MeasureError
from dac8.parameters import (CELLS, CLOCK_LOAD, clock_tree_load, EDGES_PER_CELL, ENCODER, FIXTURE, FORCE_SOURCES, PERIOD, SIDES, TOGGLED,
                             TRANSIENT_STOP, UNARY, CellDynamics, capacitance_from_ac, cell_edges, cell_parameters,
                             cell_step, configurations, dynamics, encoder_cells, kit_cells, load_parameters, per_cell,
                             write_deck, write_loaded_deck)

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


# Steps of VOUT of the toggled cells, unary cell 8 and the binary cells, in volts
STEPS_VOUT = (0.0627, 0.0039, 0.0078, 0.0157, 0.0314)


def clocked_record(latencies, tau, areas_on, areas_off, feedthrough, steps=STEPS_VOUT):
    """VOUT of each toggled cell turning on and off on its schedule, with the model's pole,
    a triangular glitch after each step and the same clock kick in every cycle."""
    edges = len(TOGGLED) * EDGES_PER_CELL
    time = np.arange(0, edges * PERIOD + 1e-9, 5e-12)
    falls = PERIOD * np.arange(1, edges + 1) + 0.1e-9
    rises = falls - PERIOD / 2
    corners = np.sort(np.concatenate((rises - 50e-12, rises + 50e-12, falls - 50e-12, falls + 50e-12)))
    clock = np.interp(time, corners, np.tile([0.0, 1.8, 1.8, 0.0], falls.size))

    # steps through the pole, each with a glitch of known area
    vout = np.full(time.shape, 0.1)
    width = 1e-9
    for position, step in enumerate(steps):
        on_edge, off_edge = cell_edges(position)
        for edge, sign, area in ((falls[on_edge], 1, areas_on[position]), (falls[off_edge], -1, areas_off[position])):
            start = edge + latencies[position]
            vout += np.where(time > start, sign * step * (1 - np.exp(-(time - start) / tau)), 0.0)
            vout += area / width * np.clip(1 - np.abs(time - start - width) / width, 0.0, None)

    # clock kick after every rising edge
    for rise in rises:
        vout += feedthrough * np.clip(1 - np.abs(time - rise - 0.5e-9) / 0.5e-9, 0.0, None)
    return time, clock, vout


LATENCIES = (0.3e-9, 0.7e-9, 0.5e-9, 0.4e-9, 0.35e-9)
NO_AREA = (0.0,) * len(TOGGLED)


def test_each_cells_latency_is_recovered_without_a_glitch():
    time, clock, vout = clocked_record(LATENCIES, 0.6e-9, NO_AREA, NO_AREA, 2e-3)
    measured = dynamics(time, clock, vout, 0.9, 0.6e-9, STEPS_VOUT)
    for cell, latency in zip(measured, LATENCIES):
        assert cell.latency == pytest.approx(latency, abs=2e-12)
        assert cell.latencies[0] == pytest.approx(cell.latencies[1], abs=2e-12)
        assert cell.midpoints[0] == pytest.approx(latency + 0.6e-9 * math.log(2), abs=2e-12)
        assert cell.area_on == pytest.approx(0.0, abs=0.005e-12)
        assert cell.area_off == pytest.approx(0.0, abs=0.005e-12)


def test_glitch_areas_keep_each_cycle_average():
    # A glitch moves the midpoint crossing, so the latency shifts, and the area must take
    # up the step times that shift to keep the cycle's average.
    areas_on = (2e-12, -0.3e-12, 0.1e-12, -1e-12, 0.5e-12)
    areas_off = (-1e-12, 0.4e-12, -0.2e-12, 3e-12, -0.5e-12)
    time, clock, vout = clocked_record(LATENCIES, 0.6e-9, areas_on, areas_off, 2e-3)
    measured = dynamics(time, clock, vout, 0.9, 0.6e-9, STEPS_VOUT)
    for index, cell in enumerate(measured):
        step, latency = STEPS_VOUT[index], LATENCIES[index]
        assert cell.area_on - step * cell.latency == pytest.approx(areas_on[index] - step * latency, abs=0.01e-12)
        assert cell.area_off + step * cell.latency == pytest.approx(areas_off[index] + step * latency, abs=0.01e-12)


@pytest.mark.parametrize("steps", [(0.0627, 0.0078, 0.0039, 0.0157, 0.0314),
                                   (0.0627, 0.0039, 0.0078, 0.0157, -0.0314),
                                   (0.0313, 0.0039, 0.0078, 0.0157, 0.0314)])
def test_a_step_unlike_the_cells_current_fails(steps):
    time, clock, vout = clocked_record(LATENCIES, 0.6e-9, NO_AREA, NO_AREA, 2e-3, steps)
    with pytest.raises(MeasureError, match="held current gives"):
        dynamics(time, clock, vout, 0.9, 0.6e-9, STEPS_VOUT)


def test_a_transient_without_a_step_or_its_edges_fails():
    time, clock, vout = clocked_record(LATENCIES, 0.6e-9, NO_AREA, NO_AREA, 0.0)
    with pytest.raises(MeasureError, match="held current gives"):
        dynamics(time, clock, np.full(time.shape, 0.1), 0.9, 0.6e-9, STEPS_VOUT)
    with pytest.raises(MeasureError, match="falling clock edges"):
        dynamics(time, np.zeros(time.shape), vout, 0.9, 0.6e-9, STEPS_VOUT)
    short = time < 300e-9
    with pytest.raises(MeasureError, match="falling clock edges"):
        dynamics(time[short], clock[short], vout[short], 0.9, 0.6e-9, STEPS_VOUT)
    with pytest.raises(MeasureError, match="6 steps for 5"):
        dynamics(time, clock, vout, 0.9, 0.6e-9, STEPS_VOUT + (0.01,))


def test_the_first_cell_alone_needs_only_its_own_edges():
    time, clock, vout = clocked_record(LATENCIES, 0.6e-9, (1e-12,) + NO_AREA[1:], NO_AREA, 2e-3)
    first = time < EDGES_PER_CELL * PERIOD + 1e-9
    measured = dynamics(time[first], clock[first], vout[first], 0.9, 0.6e-9, STEPS_VOUT[:1])
    assert len(measured) == 1
    assert measured[0].area_on - STEPS_VOUT[0] * measured[0].latency == pytest.approx(
        1e-12 - STEPS_VOUT[0] * LATENCIES[0], abs=0.01e-12)


def test_unary_cells_share_the_loaded_cell_and_binary_cells_keep_their_own():
    unloaded = [CellDynamics(latency, (latency, latency), (0.0, 0.0), 1e-12 * (index + 1), -1e-12 * (index + 1))
                for index, latency in enumerate(LATENCIES)]
    loaded = CellDynamics(0.32e-9, (0.32e-9, 0.32e-9), (0.0, 0.0), 0.7e-12, -0.6e-12)
    latency, skew, area_on, area_off = per_cell(unloaded, loaded)
    assert latency == 0.32e-9
    assert np.all(skew[:UNARY] == 0.0)
    assert np.all(area_on[:UNARY] == 0.7e-12)
    assert np.all(area_off[:UNARY] == -0.6e-12)
    assert skew[UNARY:] == pytest.approx(np.array(LATENCIES[1:]) - LATENCIES[0], abs=1e-18)
    assert area_on[UNARY:] == pytest.approx([2e-12, 3e-12, 4e-12, 5e-12], abs=1e-18)
    assert area_off[UNARY:] == pytest.approx([-2e-12, -3e-12, -4e-12, -5e-12], abs=1e-18)
    with pytest.raises(MeasureError, match="4 cells measured"):
        per_cell(unloaded[:4], loaded)


@pytest.mark.parametrize("high_side, sign", [((1,) * CELLS, 1), ((0,) * CELLS, -1)])
def test_cell_step_follows_the_side_it_joins(high_side, sign):
    current = np.zeros((CELLS, 2))
    current[UNARY + 1] = (7.8e-6, 8.0e-6)
    step = cell_step(high_side, current, (1 / 500.0, 1 / 400.0), UNARY + 1)
    expected = 7.8e-6 * 500 + 8.0e-6 * 400 if sign > 0 else 7.8e-6 * 500 + 8.0e-6 * 400
    assert step == pytest.approx(sign * expected, rel=1e-12)


def pulse_times(line):
    """Delay and width of a PULSE source line, in seconds."""
    match = re.search(r"pulse\(\s*\S+\s+\S+\s+(\S+)n\s+\S+\s+\S+\s+(\S+)n", line, flags=re.I)
    assert match, line
    return float(match.group(1)) * 1e-9, float(match.group(2)) * 1e-9


def test_fixture_toggles_the_cells_on_the_measured_schedule():
    lines = {line.split()[0].upper(): line for line in FIXTURE.read_text().splitlines()
             if line[:1].upper() == "V"}
    delay, high = pulse_times(lines["VCLK"])
    first_fall = delay + 100e-12 + high + 50e-12
    assert first_fall == pytest.approx(PERIOD, abs=1e-12)
    falls = first_fall + PERIOD * np.arange(len(TOGGLED) * EDGES_PER_CELL)
    sources = [FORCE_SOURCES[cell].upper() for cell in TOGGLED]
    for position, source in enumerate(sources):
        delay, width = pulse_times(lines[source])
        on_edge, off_edge = cell_edges(position)
        assert int(np.argmax(falls > delay)) == on_edge
        assert int(np.argmax(falls > delay + width)) == off_edge
        assert falls[on_edge] - delay < PERIOD / 2
    others = [name for name in FORCE_SOURCES if name.upper() not in sources]
    assert all("pulse" not in lines[name.upper()].lower() for name in others)
    assert TRANSIENT_STOP > falls[-1]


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


def test_decks_hold_every_configuration_the_ramps_and_the_transients(tmp_path):
    deck = write_deck(tmp_path, "header.spice", "cells.spice", 1.8, ramp_starts=(0, 8)).read_text()
    assert deck.splitlines()[0] == "dac8 model parameters"
    for name, _ in configurations():
        assert f"wrdata hold_{name}.txt" in deck
    assert "dc vhold 1.550000 1.650000" in deck
    assert "wrdata ramp_8.txt" in deck
    assert "tran " in deck and "rtc_encoder" not in deck
    assert "tran " not in write_deck(tmp_path, "h", "c", 1.8, clocked=False).read_text()
    clocked = write_loaded_deck(tmp_path, "header.spice", "cells.spice").read_text().splitlines()
    assert clocked[0].startswith("dac8 model latency")
    includes = [line.split()[1] for line in clocked if line.startswith(".include")]
    assert includes.index(str(FIXTURE)) < includes.index(str(CLOCK_LOAD))
    assert str(ENCODER) not in includes
    assert any(line.startswith("XENC_") and " clk " in line for line in clocked)
    assert any(line.startswith("tran ") for line in clocked)


def test_kit_cells_are_cut_from_the_library(tmp_path):
    library = tmp_path / "library.spice"
    library.write_text(".subckt sky130_fd_sc_hd__buf_2 A X\nR1 A X 1\n.ends\n"
                       ".subckt other A\n.ends\n"
                       ".subckt sky130_fd_sc_hd__clkbuf_4 A X\nR1 A X 2\n.ends\n")
    names = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4"]
    text = kit_cells(library, names)
    assert "buf_2" in text and "clkbuf_4" in text and "other" not in text
    assert "buf_2" not in kit_cells(library, ["sky130_fd_sc_hd__clkbuf_4"])
    library.write_text(".subckt sky130_fd_sc_hd__buf_2 A X\n.ends\n")
    with pytest.raises(MeasureError, match="clkbuf_4"):
        kit_cells(library, names)


def test_the_encoders_kit_cells_are_read_from_its_netlist(tmp_path):
    netlist = tmp_path / "rtc_encoder.spice"
    netlist.write_text("* built from sky130_fd_sc_hd__fake_1 cells\n"
                       ".subckt rtc_encoder CLK DVDD DVSS\n"
                       "Xa CLK DVSS DVSS DVDD DVDD n1 sky130_fd_sc_hd__clkbuf_16\n"
                       "Xb n1 DVSS DVSS DVDD DVDD\n+ n2 sky130_fd_sc_hd__inv_1\n"
                       "Xc n2 DVSS DVSS DVDD DVDD n3 sky130_fd_sc_hd__inv_1\n"
                       ".ends rtc_encoder\n")
    assert encoder_cells(netlist) == ["sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__inv_1"]
    with pytest.raises(MeasureError, match="make encoder"):
        encoder_cells(tmp_path / "none.spice")
    netlist.write_text(".subckt other A\n.ends\n")
    with pytest.raises(MeasureError, match="no rtc_encoder"):
        encoder_cells(netlist)


# the encoder's clock tree as a load on CLK

TREE = """* routed encoder
.subckt rtc_encoder CLK RST_N DVDD DVSS
Xroot CLK DVSS DVSS DVDD DVDD net_root sky130_fd_sc_hd__clkbuf_16
Xleft net_root DVSS DVSS DVDD DVDD leaf_a sky130_fd_sc_hd__clkbuf_8
Xright net_root DVSS DVSS DVDD DVDD leaf_b sky130_fd_sc_hd__clkbuf_8
Xflop leaf_a RST_N DVSS DVSS DVDD DVDD q sky130_fd_sc_hd__dfrtp_1
Xgate RST_N DVSS DVSS DVDD DVDD n1 sky130_fd_sc_hd__buf_2
Cwire_CLK CLK DVSS 8f
Cwire_net_root net_root DVSS 11f
Cwire_leaf_a leaf_a DVSS 12f
Cwire_q q DVSS 3f
Cwire_n1 n1 DVSS 2f
.ends rtc_encoder
"""


def test_clock_tree_load_takes_two_stages_and_their_wires(tmp_path):
    netlist = tmp_path / "rtc_encoder.spice"
    netlist.write_text(TREE)
    lines = clock_tree_load(netlist)
    assert lines[0] == "XENC_root clk 0 0 dvdd dvdd enc_net_root sky130_fd_sc_hd__clkbuf_16"
    cells = [line.split()[0] for line in lines if line.startswith("X")]
    assert cells == ["XENC_root", "XENC_left", "XENC_right"]
    wires = {line.split()[1]: line.split()[3] for line in lines if line.startswith("C")}
    assert wires == {"clk": "8f", "enc_net_root": "11f", "enc_leaf_a": "12f"}


def test_clock_tree_load_one_stage(tmp_path):
    netlist = tmp_path / "rtc_encoder.spice"
    netlist.write_text(TREE)
    lines = clock_tree_load(netlist, depth=1)
    assert [line.split()[0] for line in lines] == ["XENC_root", "CENC_wire_CLK", "CENC_wire_net_root"]


def test_clock_tree_load_without_a_clock_pin_fails(tmp_path):
    netlist = tmp_path / "rtc_encoder.spice"
    netlist.write_text(TREE.replace("CLK", "CLOCK"))
    with pytest.raises(MeasureError, match="no cell at stage 1"):
        clock_tree_load(netlist)


def test_clock_tree_load_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="run make encoder"):
        clock_tree_load(tmp_path / "missing.spice")
