"""Cascode and source headroom tests"""

from pathlib import Path

import pytest

from dac8 import MeasureError
from dac8.headroom import CELLS, asserted_cells, headroom, operating_point, unit_count

import post_scripts
from post_scripts import printed_figures

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "scripts" / "post_headroom.py"

AVDD = 1.8
NODE_A = 0.90
SOURCE = 0.40
CASCODE_VDSAT = 0.17
SOURCE_VDSAT = 0.23


def make_op(code, avdd=AVDD, outp=1.6, outn=1.4):
    """An operating point with every cell alike: cascode margin 330 mV, source margin 170 mV."""
    op = {"v(avdd)": avdd, "v(outp)": outp, "v(outn)": outn, "v(iref)": 0.81, "v(xdut.vcn)": 1.25}
    for cell, asserted in asserted_cells(code).items():
        op[f"gate_n_{cell}"] = avdd if asserted else 0.0
        op[f"gate_p_{cell}"] = 0.0 if asserted else avdd
        op[f"node_a_{cell}"] = NODE_A
        op[f"cascode_vds_{cell}"] = NODE_A - SOURCE
        op[f"cascode_vdsat_{cell}"] = CASCODE_VDSAT
        op[f"source_vds_{cell}"] = SOURCE
        for unit in range(unit_count(cell)):
            op[f"source_vdsat_{cell}_{unit}"] = SOURCE_VDSAT
    return op


def lower_node_a(op, cell, node_a):
    """Move node A of a cell, and with it the cascode's vds."""
    op[f"node_a_{cell}"] = node_a
    op[f"cascode_vds_{cell}"] = node_a - op[f"source_vds_{cell}"]


def write_wrdata(path, vectors):
    """Write one row of vectors as ngspice's wrdata does, after a scale column."""
    names = ["avdd_src"] + list(vectors)
    values = [AVDD] + list(vectors.values())
    header = "".join(f" {name:<15}" for name in names)
    row = "".join(f" {value:.8e} " for value in values)
    path.write_text(header + "\n" + row + "\n")


def write_bench_files(folder, code, op):
    """Split an operating point into the files of the headroom bench."""
    write_wrdata(folder / f"headroom_{code}.txt",
                 {name: op[name] for name in ("v(avdd)", "v(outp)", "v(outn)", "v(iref)", "v(xdut.vcn)")})
    for cell in CELLS:
        vectors = {name: op[f"{name}_{cell}"] for name in
                   ("node_a", "gate_n", "gate_p", "cascode_vds", "cascode_vdsat", "source_vds")}
        for unit in range(unit_count(cell)):
            vectors[f"source_vdsat_{unit}"] = op[f"source_vdsat_{cell}_{unit}"]
        write_wrdata(folder / f"headroom_{code}_{cell}.txt", vectors)


def run_post(folder):
    return post_scripts.run_post(POST, folder)


def test_cells_and_units():
    assert len(CELLS) == 20
    assert [unit_count(cell) for cell in ("u0", "u15", "b0", "b1", "b2", "b3")] == [16, 16, 1, 2, 4, 8]
    with pytest.raises(MeasureError):
        unit_count("b4")


@pytest.mark.parametrize("code, unary, binary", [
    (0, 0, (False, False, False, False)),
    (128, 8, (False, False, False, False)),
    (255, 15, (True, True, True, True)),
    (37, 2, (True, False, True, False)),
])
def test_asserted_cells_follow_the_code(code, unary, binary):
    asserted = asserted_cells(code)
    assert [asserted[f"u{index}"] for index in range(16)] == [index < unary for index in range(16)]
    assert tuple(asserted[f"b{bit}"] for bit in range(4)) == binary


@pytest.mark.parametrize("code", [-1, 256, 12.0, True])
def test_bad_code_fails(code):
    with pytest.raises(MeasureError):
        asserted_cells(code)


def test_known_margins():
    result = headroom([operating_point(make_op(code), code) for code in (0, 128, 255)])
    assert result.cascode_margin == pytest.approx(NODE_A - SOURCE - CASCODE_VDSAT)
    assert result.source_margin == pytest.approx(SOURCE - SOURCE_VDSAT)
    assert result.node_a_min == pytest.approx(NODE_A)
    assert result.vcn == pytest.approx(1.25)
    assert result.vbn == pytest.approx(0.81)
    assert result.out_drop == pytest.approx(AVDD - 1.4)


def test_cascode_out_of_saturation_reads_negative():
    op = make_op(0)
    lower_node_a(op, "u4", SOURCE + 0.15)
    result = headroom([operating_point(op, 0)])
    assert result.cascode_margin == pytest.approx(0.15 - CASCODE_VDSAT)
    assert result.cascode_margin < 0
    assert result.cascode_worst == (0, "u4")
    assert result.node_a_min == pytest.approx(SOURCE + 0.15)


@pytest.mark.parametrize("first, second", [(("u3", 0.70), ("b2", 0.75)), (("u3", 0.75), ("b2", 0.70))])
def test_worst_cascode_in_either_order(first, second):
    low = make_op(0)
    high = make_op(255)
    lower_node_a(low, *first)
    lower_node_a(high, *second)
    result = headroom([operating_point(low, 0), operating_point(high, 255)])
    worst = (0, first[0]) if first[1] < second[1] else (255, second[0])
    assert result.cascode_worst == worst
    assert result.node_a_worst == worst
    assert result.cascode_margin == pytest.approx(min(first[1], second[1]) - SOURCE - CASCODE_VDSAT)


@pytest.mark.parametrize("worst_unit", [0, 15])
def test_worst_unit_sets_the_source_margin(worst_unit):
    op = make_op(128)
    op[f"source_vdsat_u5_{worst_unit}"] = 0.31
    op[f"source_vdsat_u5_{15 - worst_unit}"] = 0.27
    result = headroom([operating_point(op, 128)])
    assert result.source_worst == (128, "u5")
    assert result.source_margin == pytest.approx(SOURCE - 0.31)


@pytest.mark.parametrize("codes", [(0, 255), (255, 0)])
def test_worst_source_and_drop_in_either_order(codes):
    ops = {0: make_op(0, outp=1.0, outn=1.62), 255: make_op(255, outp=1.58, outn=1.05)}
    ops[255]["source_vds_b3"] = 0.33
    result = headroom([operating_point(ops[code], code) for code in codes])
    assert result.source_worst == (255, "b3")
    assert result.source_margin == pytest.approx(0.33 - SOURCE_VDSAT)
    assert result.out_drop_code == 0
    assert result.out_drop == pytest.approx(AVDD - 1.0)


def test_gate_off_rail_fails():
    op = make_op(128)
    op["gate_p_u12"] = 0.9
    with pytest.raises(MeasureError, match="gate_p_u12"):
        operating_point(op, 128)


def test_code_that_did_not_reach_the_switches_fails():
    with pytest.raises(MeasureError, match="gate_n_u0"):
        operating_point(make_op(0), 255)


@pytest.mark.parametrize("name, value", [
    ("cascode_vdsat_u7", 0.0),
    ("source_vdsat_b1_1", -0.2),
    ("node_a_b0", float("nan")),
    ("v(xdut.vcn)", float("inf")),
    ("v(avdd)", 0.0),
])
def test_bad_value_fails(name, value):
    op = make_op(128)
    op[name] = value
    with pytest.raises(MeasureError):
        operating_point(op, 128)


@pytest.mark.parametrize("name", ["source_vdsat_u15_15", "cascode_vds_b3", "v(outn)", "gate_n_b0"])
def test_missing_vector_fails(name):
    op = make_op(128)
    del op[name]
    with pytest.raises(MeasureError, match="no vector"):
        operating_point(op, 128)


def test_bad_point_lists_fail():
    with pytest.raises(MeasureError):
        headroom([])
    with pytest.raises(MeasureError):
        headroom([make_op(0)])
    point = operating_point(make_op(0), 0)
    with pytest.raises(MeasureError, match="twice"):
        headroom([point, point])
    with pytest.raises(MeasureError):
        operating_point([1.0, 2.0], 0)
    op = make_op(0)
    op["v(outp)"] = [1.6, 1.5]
    with pytest.raises(MeasureError, match="one"):
        operating_point(op, 0)


def test_post_script_prints_the_figures(tmp_path):
    ops = {code: make_op(code) for code in (0, 128, 255)}
    lower_node_a(ops[128], "u8", 0.62)
    for code, op in ops.items():
        write_bench_files(tmp_path, code, op)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = printed_figures(result.stdout)
    assert found["cascode_margin_mv"] == pytest.approx((0.62 - SOURCE - CASCODE_VDSAT) * 1e3, abs=1e-3)
    assert found["source_margin_mv"] == pytest.approx((SOURCE - SOURCE_VDSAT) * 1e3, abs=1e-3)
    assert found["node_a_min_v"] == pytest.approx(0.62)
    assert found["vcn_v"] == pytest.approx(1.25)
    assert found["out_drop_v"] == pytest.approx(AVDD - 1.4)
    assert "code 128, cell u8" in result.stdout


def test_post_script_fails_on_a_missing_file(tmp_path):
    for code in (0, 128, 255):
        write_bench_files(tmp_path, code, make_op(code))
    (tmp_path / "headroom_255_b2.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "headroom_255_b2.txt" in result.stderr


def test_post_script_fails_on_a_garbled_file(tmp_path):
    for code in (0, 128, 255):
        write_bench_files(tmp_path, code, make_op(code))
    text = (tmp_path / "headroom_128.txt").read_text()
    (tmp_path / "headroom_128.txt").write_text(text.replace("1.25000000e+00", "garbled", 1))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
