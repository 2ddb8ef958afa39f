"""wrdata reader tests"""

import shutil
import subprocess

import numpy as np
import pytest

from dac8 import MeasureError
from dac8.waves import read_wrdata


def header(names, width=15):
    return "".join(f" {name:<{width}}" for name in names)


# Written by ngspice 45 from cases/rc.sp: every name as " %-15s" (numdgt 8 + 7)
TRAN_NAMES = ["v(in)", "v(x1.n1)", "v(x1.xtail.node_near_output)", "v(in)-v(out)",
              "v(in) - v(x1.n1)", "i(vin)"]
TRAN_HEADER = header(["time"] + TRAN_NAMES)
AC_HEADER = header(["frequency", "v(out)", "v(out)", "v(x1.n1)", "v(x1.n1)"])
DC_HEADER = header(["v-sweep", "v(out)", "i(vin)"])

# Divider of the deck at DC: 10k load over 1k + 1k + 100 + 10k
DIVIDER = 10e3 / 12.1e3


def write(path, lines):
    path.write_text("".join(line + "\n" for line in lines), encoding="utf-8")
    return path


def tran_lines(cases):
    return (cases / "rc_tran.txt").read_text(encoding="utf-8").splitlines()


# Real files from ngspice 45

def test_tran_header_layout(cases):
    assert tran_lines(cases)[0] == TRAN_HEADER


def test_tran_names_and_time(cases):
    waves = read_wrdata(cases / "rc_tran.txt", names=["v(in)", "i(vin)"])
    assert waves.scale_name == "time"
    assert list(waves) == TRAN_NAMES
    assert waves.time.size == 68
    assert waves.time[0] == 0.0 and waves.time[-1] == pytest.approx(6e-9, rel=1e-12)
    assert np.all(np.diff(waves.time) > 0)


def test_tran_columns_line_up(cases):
    waves = read_wrdata(cases / "rc_tran.txt")
    difference = waves["v(in)"] - waves["v(x1.n1)"]
    assert np.allclose(waves["v(in) - v(x1.n1)"], difference, rtol=1e-7, atol=1e-12)
    assert np.max(waves["v(in)"]) == pytest.approx(1.0)
    assert waves["v(in)"][np.isclose(waves.time, 1.1e-9, rtol=1e-9, atol=0)].tolist() == [1.0]
    assert np.min(waves["i(vin)"]) < -5e-4


def test_names_ignore_case_and_blanks(cases):
    waves = read_wrdata(cases / "rc_tran.txt")
    assert waves["V(X1.XTAIL.NODE_NEAR_OUTPUT)"] is waves["v(x1.xtail.node_near_output)"]
    assert waves["v(in)-v(x1.n1)"] is waves["v(in) - v(x1.n1)"]
    assert "V(IN)" in waves and "v(out)" not in waves


def test_ac_file_is_complex(cases):
    assert (cases / "rc_ac.txt").read_text(encoding="utf-8").splitlines()[0] == AC_HEADER
    waves = read_wrdata(cases / "rc_ac.txt", complex_values=True)
    assert list(waves) == ["v(out)", "v(x1.n1)"]
    assert waves.frequency[0] == 1e6 and waves.frequency[-1] == 1e9
    out = waves["v(out)"]
    assert out.dtype == complex
    assert out[0] == pytest.approx(8.26255233e-01 - 1.34297327e-02j, rel=1e-8)
    assert abs(out[0]) == pytest.approx(DIVIDER, rel=1e-3)
    assert np.all(np.diff(np.abs(out)) < 0)
    assert np.angle(out[0]) < 0


def test_ac_file_read_as_real_fails(cases):
    with pytest.raises(MeasureError, match=r"complex_values=True"):
        read_wrdata(cases / "rc_ac.txt")


def test_real_file_read_as_complex_fails(cases):
    with pytest.raises(MeasureError, match=r"no complex data"):
        read_wrdata(cases / "rc_tran.txt", complex_values=True)


def test_dc_sweep(cases):
    assert (cases / "rc_dc.txt").read_text(encoding="utf-8").splitlines()[0] == DC_HEADER
    waves = read_wrdata(cases / "rc_dc.txt")
    assert waves.scale_name == "v-sweep"
    assert waves.scale.tolist() == [0.0, 0.25, 0.5, 0.75, 1.0]
    assert np.allclose(waves["v(out)"], DIVIDER * waves.scale, rtol=1e-8, atol=0)
    assert np.allclose(waves["i(vin)"], -waves.scale / 12.1e3, rtol=1e-8, atol=0)
    with pytest.raises(MeasureError, match=r"'v-sweep', not time"):
        waves.time


def test_falling_sweep(tmp_path):
    path = write(tmp_path / "down.txt", [
        header(["v-sweep", "v(out)"]),
        " 1.00000000e+00  8.00000000e-01 ",
        " 5.00000000e-01  4.00000000e-01 ",
        " 0.00000000e+00  0.00000000e+00 ",
    ])
    waves = read_wrdata(path)
    assert waves.scale.tolist() == [1.0, 0.5, 0.0]
    with pytest.raises(MeasureError, match=r"'v-sweep', not frequency"):
        waves.frequency


def test_ngspice_writes_the_same_layout(cases, tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the wrdata layout cannot be checked")
    shutil.copy(cases / "rc.sp", tmp_path / "rc.sp")
    run = subprocess.run([ngspice, "-b", "rc.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    for name, complex_values in (("rc_tran.txt", False), ("rc_ac.txt", True), ("rc_dc.txt", False)):
        fresh = read_wrdata(tmp_path / name, complex_values=complex_values)
        stored = read_wrdata(cases / name, complex_values=complex_values)
        assert list(fresh) == list(stored)
        assert (tmp_path / name).read_text().splitlines()[0] == \
            (cases / name).read_text().splitlines()[0]
        assert np.allclose(fresh.scale, stored.scale, rtol=1e-6, atol=0)
        for vector in stored:
            assert np.allclose(fresh[vector], stored[vector], rtol=1e-5, atol=1e-12), vector


# Header layout

def test_field_width_follows_numdgt(tmp_path):
    path = write(tmp_path / "wide.txt", [
        header(["time", "v(a) - v(b)", "v(x1.long_node_name_here)"], width=18),
        " 0.00000000000e+00  1.00000000000e+00 -2.00000000000e+00 ",
        " 1.00000000000e-09  3.00000000000e+00 -4.00000000000e+00 ",
    ])
    waves = read_wrdata(path)
    assert list(waves) == ["v(a) - v(b)", "v(x1.long_node_name_here)"]
    assert waves["v(x1.long_node_name_here)"].tolist() == [-2.0, -4.0]


def test_long_name_with_blanks(tmp_path):
    path = write(tmp_path / "long.txt", [
        header(["time", "v(x1.xtail.node) - v(out)", "i(vin)"]),
        " 0.00000000e+00  1.00000000e+00  2.00000000e+00 ",
        " 1.00000000e-09  1.00000000e+00  2.00000000e+00 ",
    ])
    assert list(read_wrdata(path)) == ["v(x1.xtail.node) - v(out)", "i(vin)"]


def test_trimmed_header(cases, tmp_path):
    lines = tran_lines(cases)
    lines[0] = lines[0].rstrip()
    path = write(tmp_path / "trimmed.txt", lines)
    assert list(read_wrdata(path)) == TRAN_NAMES


def test_ambiguous_header_fails(tmp_path):
    path = write(tmp_path / "ambiguous.txt", [
        header(["time", "v(x1.xa.node_one) - v(x1.xb.node_two)"]),
        " 0.00000000e+00  1.00000000e+00  2.00000000e+00 ",
        " 1.00000000e-09  1.00000000e+00  2.00000000e+00 ",
    ])
    with pytest.raises(MeasureError, match=r"line 1: the header splits into 3 names in 2 ways"):
        read_wrdata(path)


def test_header_short_of_columns_fails(cases, tmp_path):
    lines = tran_lines(cases)
    lines[0] = lines[0][:-16]
    path = write(tmp_path / "short.txt", lines)
    with pytest.raises(MeasureError, match=r"line 1: the header does not split into 7 fields"):
        read_wrdata(path)


# Missing or garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"nothing\.txt does not exist"):
        read_wrdata(tmp_path / "nothing.txt")


def test_empty_file_fails(tmp_path):
    path = write(tmp_path / "empty.txt", [])
    with pytest.raises(MeasureError, match=r"is empty"):
        read_wrdata(path)


def test_missing_header_fails(cases, tmp_path):
    path = write(tmp_path / "bare.txt", tran_lines(cases)[1:])
    with pytest.raises(MeasureError, match=r"line 1 holds numbers.*wr_vecnames"):
        read_wrdata(path)


def test_header_only_fails(cases, tmp_path):
    path = write(tmp_path / "header.txt", tran_lines(cases)[:1])
    with pytest.raises(MeasureError, match=r"0 data row"):
        read_wrdata(path)


def test_unknown_name_fails(cases):
    with pytest.raises(MeasureError, match=r"no vector 'v\(out\)'.*v\(x1\.n1\)"):
        read_wrdata(cases / "rc_tran.txt", names=["v(in)", "v(out)"])
    waves = read_wrdata(cases / "rc_tran.txt")
    with pytest.raises(MeasureError, match=r"no vector 'v\(nokit\)'"):
        waves["v(nokit)"]


def test_ragged_row_fails(cases, tmp_path):
    lines = tran_lines(cases)
    lines[10] = lines[10].rsplit(None, 1)[0]
    path = write(tmp_path / "ragged.txt", lines)
    with pytest.raises(MeasureError, match=r"line 11: 6 values, but the header names 7"):
        read_wrdata(path)


def test_blank_row_fails(cases, tmp_path):
    lines = tran_lines(cases)
    lines[12] = ""
    path = write(tmp_path / "blank.txt", lines)
    with pytest.raises(MeasureError, match=r"line 13: 0 values, but the header names 7"):
        read_wrdata(path)


def test_non_numeric_value_fails(cases, tmp_path):
    lines = tran_lines(cases)
    lines[5] = lines[5].replace("0.00000000e+00", "0.0000000Oe+00", 2)
    path = write(tmp_path / "garbled.txt", lines)
    with pytest.raises(MeasureError, match=r"line 6: '0\.0000000Oe\+00' in column 'v\(in\)'"):
        read_wrdata(path)


def test_nan_fails(cases, tmp_path):
    lines = tran_lines(cases)
    tokens = lines[20].split()
    tokens[3] = "nan"
    lines[20] = " " + "  ".join(tokens)
    path = write(tmp_path / "nan.txt", lines)
    message = r"line 21: column 'v\(x1\.xtail\.node_near_output\)' is nan"
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_time_going_back_fails(cases, tmp_path):
    lines = tran_lines(cases)
    lines[30], lines[31] = lines[31], lines[30]
    path = write(tmp_path / "back.txt", lines)
    with pytest.raises(MeasureError, match=r"line 32: time is not increasing"):
        read_wrdata(path)


def test_repeated_time_fails(cases, tmp_path):
    lines = tran_lines(cases)
    lines[40] = lines[39]
    path = write(tmp_path / "repeat.txt", lines)
    with pytest.raises(MeasureError, match=r"line 41: time is not increasing"):
        read_wrdata(path)


def test_nested_sweep_fails(tmp_path):
    path = write(tmp_path / "nested.txt", [
        header(["v-sweep", "v(out)"]),
        " 0.00000000e+00  0.00000000e+00 ",
        " 1.00000000e+00  4.00000000e-01 ",
        " 0.00000000e+00  0.00000000e+00 ",
    ])
    with pytest.raises(MeasureError, match=r"line 4: v-sweep is not monotonic"):
        read_wrdata(path)


def test_scale_alone_fails(tmp_path):
    path = write(tmp_path / "scale.txt", [
        header(["time"]),
        " 0.00000000e+00 ",
        " 1.00000000e-09 ",
    ])
    with pytest.raises(MeasureError, match=r"scale 'time' and no vectors"):
        read_wrdata(path)


def test_without_singlescale_fails(tmp_path):
    path = write(tmp_path / "pairs.txt", [
        header(["time", "v(in)", "time", "v(out)"]),
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 ",
        " 2.00000000e-13  1.00000000e+00  2.00000000e-13  5.00000000e-01 ",
    ])
    with pytest.raises(MeasureError, match=r"scale 'time' repeats.*wr_singlescale"):
        read_wrdata(path)
