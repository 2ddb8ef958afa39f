"""Tests of the switching row's drawing: source pins over their sources, clock trunks alike to both ends"""

import sys

import gdstk
import pytest

from dac8 import MeasureError

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import binary_sources  # noqa: E402
import switch_row  # noqa: E402
import unary_array as array  # noqa: E402
from switch_row import MET1_LABEL, MET3_LABEL, clock_arms, source_pins  # noqa: E402


def write_row(path, labels=(), trunk=None, vias=(), name="switch_row"):
    """A small GDS with one top cell, labels as (text, x, y, layer) and a met3 trunk with via2 taps."""
    library = gdstk.Library("dac8", unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for text, x, y, layer in labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))
    if trunk:
        cell.add(gdstk.rectangle(*trunk, layer=switch_row.MET3[0], datatype=switch_row.MET3[1]))
    for x, y in vias:
        cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1),
                                 layer=switch_row.VIA2[0], datatype=switch_row.VIA2[1]))
    library.write_gds(str(path))
    return path


def pin_labels(skip=(), extra=()):
    names = [name for name in switch_row.SOURCE_PINS if name not in skip] + list(extra)
    return [(name, 2.0 * index, 0.2, MET1_LABEL) for index, name in enumerate(names)]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "switch_row.gds"
    switch_row.build(path)
    return path


# readback

def test_clock_arms_read_each_side_of_the_label(tmp_path):
    path = write_row(tmp_path / "row.gds", [("CK", 11.0, 0.25, MET3_LABEL)], ((0.0, 0.0), (30.0, 0.5)),
                     [(1.0, 0.25), (11.0, 0.25), (29.0, 0.25), (40.0, 0.25)])
    left, right, taps = clock_arms(path)
    assert (left, right) == pytest.approx((10.0, 18.0))
    assert taps == pytest.approx([1.0, 11.0, 29.0])


def test_clock_arms_refuse_bad_input(tmp_path):
    trunk = ((0.0, 0.0), (30.0, 0.5))
    with pytest.raises(MeasureError):
        clock_arms(tmp_path / "missing.gds")
    with pytest.raises(MeasureError):
        clock_arms(write_row(tmp_path / "a.gds", [("CK", 11.0, 0.25, MET3_LABEL)], trunk, [(1.0, 0.25)],
                             name="other"))
    with pytest.raises(MeasureError):
        clock_arms(write_row(tmp_path / "b.gds", [], trunk, [(1.0, 0.25), (29.0, 0.25)]))
    with pytest.raises(MeasureError):
        clock_arms(write_row(tmp_path / "c.gds", [("CK", 11.0, 2.0, MET3_LABEL)], trunk, [(1.0, 0.25), (29.0, 0.25)]))
    with pytest.raises(MeasureError):
        clock_arms(write_row(tmp_path / "d.gds", [("CK", 11.0, 0.25, MET3_LABEL)], trunk, [(1.0, 0.25)]))


def test_source_pins_read_every_label(tmp_path):
    pins = source_pins(write_row(tmp_path / "row.gds", pin_labels()))
    assert len(pins) == 20
    assert pins["A_0"] == pytest.approx((0.0, 0.2))
    assert pins["B_3"] == pytest.approx((38.0, 0.2))


@pytest.mark.parametrize("skip, extra", [(("A_7",), ()), ((), ("B_2",)), ((), ("A_16",))])
def test_source_pins_refuse_missing_repeated_or_unknown(tmp_path, skip, extra):
    with pytest.raises(MeasureError):
        source_pins(write_row(tmp_path / "row.gds", pin_labels(skip, extra)))


# drawing

def test_each_source_pin_lies_over_its_source(drawn):
    pins = source_pins(drawn)
    for index, slot in enumerate(array.ORDER):
        x, y = pins[f"A_{index}"]
        centre = array.slot_origin(slot % array.SIDE)[0]
        assert abs(x - centre) <= array.CELL_PITCH_X / 2, f"A_{index} at x {x} is not over column {slot % array.SIDE}"
        assert 0.0 <= y <= 0.5
    block_x = binary_sources.beside_array()[0][0][0]
    _, outer = array.ring_edges(binary_sources.block_bounds())
    for bit in range(4):
        x, y = pins[f"B_{bit}"]
        assert block_x + outer[0] <= x <= block_x + outer[2]
        assert 0.0 <= y <= 0.5
    assert pins["A_1"][0] == pytest.approx(-7.9)


@pytest.mark.parametrize("net", ["CK", "CKB"])
def test_clock_trunk_reaches_both_end_cells_alike(drawn, net):
    left, right, taps = clock_arms(drawn, net)
    assert left == pytest.approx(right, rel=0.02)
    assert len(taps) == 21
    xs = [x for x, _ in source_pins(drawn).values()]
    assert taps[0] == pytest.approx(min(xs) + switch_row.track_x(net))
    assert taps[-1] == pytest.approx(max(xs) + switch_row.track_x(net))
