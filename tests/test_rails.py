"""Tests of the rail network reader and solve"""

import math
import subprocess
import sys

import numpy as np
import pytest

from dac8 import MeasureError
from dac8.rails import (Label, Network, Unit, cell_members, join, on_rail, pin_nodes, ramp_linearity, read_devices,
                        read_network, solve, unit_errors_lsb, unit_sources, unit_weights, worst_unit)

from conftest import ROOT

UM_PER_UNIT = 0.005
UNIT = ("AVSS", "VBN", "VCN", 2.0, 4.0, "sky130_fd_pr__nfet_01v8")
MILLIAMP = 1e-3
LADDER = ["AVSS.n1", "AVSS.n2", "AVSS.n3", "AVSS.n4"]


def ladder_currents():
    return {name: MILLIAMP for name in LADDER}


def test_ladder_voltages_match_the_hand_solution(cases):
    # four 10 ohm steps, 1 mA into each node: 4, 3, 2 and 1 mA flow in the steps from the pin
    network = read_network(cases / "rails_ladder_network.txt", UM_PER_UNIT)
    volts = solve(network, ladder_currents(), ["AVSS"])
    assert [volts[name] * 1e3 for name in LADDER] == pytest.approx([40, 70, 90, 100], rel=1e-9)
    assert volts["AVSS"] == 0.0


def test_two_pins_hold_both_ends(cases):
    network = read_network(cases / "rails_ladder_two_pins_network.txt", UM_PER_UNIT)
    assert network.nodes["AVSS"] == [(0.0, 0.0), (5.0, 0.0)]
    volts = solve(network, ladder_currents(), ["AVSS"])
    assert [volts[name] * 1e3 for name in LADDER] == pytest.approx([20, 30, 30, 20], rel=1e-9)


def test_places_are_in_um(cases):
    network = read_network(cases / "rails_ladder_network.txt", UM_PER_UNIT)
    assert network.nodes["AVSS.n3"] == [pytest.approx((3.0, 0.0))]
    assert all(ohms == 10 for _, _, ohms in network.resistors)


def test_join_keeps_each_block_and_its_pins(cases):
    one = read_network(cases / "rails_ladder_network.txt", UM_PER_UNIT)
    two = read_network(cases / "rails_ladder_two_pins_network.txt", UM_PER_UNIT)
    joined = join({"a": one, "b": two})
    currents = {f"a/{name}": MILLIAMP for name in LADDER}
    currents["b/AVSS.n2"] = 2 * MILLIAMP
    volts = solve(joined, currents, ["a/AVSS", "b/AVSS"])
    assert volts["a/AVSS.n4"] == pytest.approx(0.1, rel=1e-9)
    # 2 mA into node 2 of 5: 20 and 30 ohm in parallel to the pins
    assert volts["b/AVSS.n2"] == pytest.approx(2e-3 * 12, rel=1e-9)


def strip(x0, x1):
    """A metal strip along the ladder, 1 um high, as the piece under a label."""
    return [[(x0, -0.5), (x1, -0.5), (x1, 0.5), (x0, 0.5)]]


def test_pins_pair_with_the_labels_on_their_metal(cases):
    one = read_network(cases / "rails_ladder_network.txt", UM_PER_UNIT)
    pairs = pin_nodes(one, "AVSS", [Label((0.3, 0.1), strip(-0.2, 0.5))])
    assert pairs == [((0.3, 0.1), (0.0, 0.0), pytest.approx(math.hypot(0.3, 0.1)))]

    # a label on a long piece of metal takes its nearest node, in either order
    two = read_network(cases / "rails_ladder_two_pins_network.txt", UM_PER_UNIT)
    left, right = Label((1.0, 0.0), strip(-0.2, 5.2)), Label((4.5, 0.0), strip(-0.2, 5.2))
    assert [pair[1] for pair in pin_nodes(two, "AVSS", [left, right])] == [(0.0, 0.0), (5.0, 0.0)]
    assert [pair[1] for pair in pin_nodes(two, "AVSS", [right, left])] == [(5.0, 0.0), (0.0, 0.0)]


def test_pins_off_their_labels_fail(cases):
    one = read_network(cases / "rails_ladder_network.txt", UM_PER_UNIT)
    two = read_network(cases / "rails_ladder_two_pins_network.txt", UM_PER_UNIT)
    with pytest.raises(MeasureError, match="no AVSS node lies on the metal"):
        pin_nodes(one, "AVSS", [Label((3.0, 0.0), strip(2.5, 3.5))])
    with pytest.raises(MeasureError, match="has no AVSS label"):
        pin_nodes(two, "AVSS", [Label((0.0, 0.0), strip(-0.2, 0.2))])
    with pytest.raises(MeasureError, match="no AVSS node lies on the metal"):
        pin_nodes(one, "AVSS", [Label((0.0, 0.0), strip(-0.2, 0.2)), Label((5.0, 0.0), strip(4.8, 5.2))])
    with pytest.raises(MeasureError, match="no label"):
        pin_nodes(one, "AVSS", [])
    with pytest.raises(MeasureError, match="no node named"):
        pin_nodes(one, "DVSS", [Label((0.0, 0.0), strip(-0.2, 0.2))])


def test_units_are_found_by_size_gate_and_rail(cases):
    units = unit_sources(read_devices(cases / "rails_ladder.spice"), *UNIT)
    found = {unit.device: (unit.node, unit.cell) for unit in units}
    assert found == {"X0": ("AVSS.n1", "A_0"), "X1": ("AVSS.n2", "A_0"),
                     "X2": ("AVSS.n3", "A_1"), "X3": ("AVSS.n4", "A_1")}


def test_ladder_from_its_units(cases):
    network = read_network(cases / "rails_ladder_network.txt", UM_PER_UNIT)
    units = unit_sources(read_devices(cases / "rails_ladder.spice"), *UNIT)
    volts = solve(network, {unit.node: MILLIAMP for unit in units}, ["AVSS"])
    assert [volts[unit.node] * 1e3 for unit in units] == pytest.approx([40, 70, 90, 100], rel=1e-9)


def test_units_per_cell_are_held_to_the_design():
    units = [Unit(f"X{index}", f"AVSS.t{index}", "A_0" if index < 2 else "A_1") for index in range(3)]
    assert cell_members(units, {"A_0": 2, "A_1": 1}) == {"A_0": [0, 1], "A_1": [2]}
    with pytest.raises(MeasureError, match="found 3 unit sources, expected 4"):
        cell_members(units, {"A_0": 2, "A_1": 2})
    with pytest.raises(MeasureError, match="A_0 has 2, expected 1, A_1 has 1, expected 2"):
        cell_members(units, {"A_0": 1, "A_1": 2})
    with pytest.raises(MeasureError, match="not a cell"):
        cell_members(units, {"A_0": 2, "A_2": 1})


def test_a_unit_on_the_rail_twice_or_without_a_cascode_fails(cases, tmp_path):
    text = (cases / "rails_ladder.spice").read_text()
    shorted = tmp_path / "shorted.spice"
    shorted.write_text(text.replace("X0 S0 VBN", "X0 AVSS.n2 VBN"))
    with pytest.raises(MeasureError, match="2 diffusions on AVSS"):
        unit_sources(read_devices(shorted), *UNIT)
    open_cell = tmp_path / "open.spice"
    open_cell.write_text(text.replace("X5 A_0 VCN S0", "X5 A_0 VCN S9"))
    with pytest.raises(MeasureError, match="0 cells"):
        unit_sources(read_devices(open_cell), *UNIT)


def test_rail_names():
    assert on_rail("AVSS", "AVSS")
    assert on_rail("AVSS.t12", "AVSS")
    assert not on_rail("AVSS_1", "AVSS")
    assert not on_rail("VBN", "AVSS")


def test_weights_and_errors():
    # 1 mV at gm/ID 7.5 takes 0.75% off a unit
    assert unit_weights([0.0, 1e-3], 7.5) == pytest.approx([1.0, 0.9925], rel=1e-12)
    errors = unit_errors_lsb([1.0, 0.9925])
    assert errors == pytest.approx([0.0075 / 1.99250, -0.0075 / 1.99250], rel=1e-9)
    with pytest.raises(MeasureError, match="turns the unit off"):
        unit_weights([0.0, 0.2], 7.5)
    with pytest.raises(MeasureError, match="gm/ID"):
        unit_weights([0.0], -7.5)


@pytest.mark.parametrize("errors, names", [([0.1, -0.3, 0.2], ["a", "b", "c"]),
                                           ([0.2, -0.3, 0.1], ["c", "b", "a"])])
def test_worst_unit_in_both_orders(errors, names):
    worst = worst_unit(errors, names)
    assert worst.value == -0.3
    assert worst.key == "b"


def test_equal_sources_give_a_straight_ramp():
    ramp = ramp_linearity(np.full(16, 16.0), [1.0, 2.0, 4.0, 8.0])
    assert abs(ramp.inl.value) < 1e-12
    assert abs(ramp.dnl.value) < 1e-12


@pytest.mark.parametrize("heavy, light", [(3, 12), (12, 3)])
def test_ramp_takes_the_worst_cell_in_both_orders(heavy, light):
    cells = np.full(16, 16.0)
    cells[heavy] += 0.5
    cells[light] -= 0.3
    ramp = ramp_linearity(cells, [1.0, 2.0, 4.0, 8.0])
    assert ramp.dnl.value == pytest.approx(0.5, abs=0.01)
    assert abs(ramp.inl.value) > 0.3


def test_binary_error_shows_in_the_dnl():
    ramp = ramp_linearity(np.full(16, 16.0), [1.0, 2.0, 4.0, 8.5])
    assert abs(ramp.dnl.value) == pytest.approx(0.5, abs=0.01)
    with pytest.raises(MeasureError, match="need 16 cell"):
        ramp_linearity(np.full(15, 16.0), [1.0, 2.0, 4.0, 8.0])


def test_floating_part_is_singular():
    network = Network({"AVSS": [(0, 0)], "AVSS.n1": [(1, 0)], "AVSS.n2": [(2, 0)], "AVSS.n3": [(3, 0)]},
                      [("AVSS", "AVSS.n1", 1.0), ("AVSS.n2", "AVSS.n3", 1.0)])
    with pytest.raises(MeasureError, match="singular"):
        solve(network, {"AVSS.n1": MILLIAMP}, ["AVSS"])
    with pytest.raises(MeasureError, match="no pin"):
        solve(network, {"AVSS.n1": MILLIAMP}, [])
    with pytest.raises(MeasureError, match="not in the network"):
        solve(network, {"AVSS.n9": MILLIAMP}, ["AVSS"])


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_network(tmp_path / "none.res.ext", UM_PER_UNIT)
    with pytest.raises(MeasureError, match="no such file"):
        read_devices(tmp_path / "none.spice")


@pytest.mark.parametrize("old, new, message", [
    ('"AVSS.n2" "AVSS.n3" 10', '"AVSS.n2" "AVSS.n3" ten', "unparsed"),
    ('"AVSS.n2" "AVSS.n3" 10', '"AVSS.n2" "AVSS.n3" -10', "must be positive"),
    ('"AVSS.n2" "AVSS.n3" 10', '"AVSS.n2" "AVSS.n7" 10', "no rnode line"),
    ('rnode "AVSS.n4" 0 0 800 0 0', 'rnode "AVSS.n4" 0 0 800 0', "unparsed"),
    ("scale 1000 1 500000", "capacitor 1000 1 500000", "unparsed"),
])
def test_garbled_network_fails(cases, tmp_path, old, new, message):
    path = tmp_path / "garbled.res.ext"
    text = (cases / "rails_ladder_network.txt").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        read_network(path, UM_PER_UNIT)


@pytest.mark.parametrize("old, new, message", [
    ("X3 S1 VBN", "M3 S1 VBN", "unexpected line"),
    ("X3 S1 VBN AVSS.n4 AVSS.b sky130_fd_pr__nfet_01v8 ad=0.58", "X3 w=2 S1", "unparsed device"),
    ("w=2 l=4\nX4", "w=2\nX4", "has no l"),
])
def test_garbled_netlist_fails(cases, tmp_path, old, new, message):
    path = tmp_path / "garbled.spice"
    text = (cases / "rails_ladder.spice").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        unit_sources(read_devices(path), *UNIT)


def test_driver_fails_on_a_missing_layout(tmp_path):
    print("running scripts/rails.py on a missing GDS")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "rails.py"), "--block",
                             f"unary_array={tmp_path / 'none.gds'}", "--out", str(tmp_path / "rails")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.gds: no such file" in result.stderr
