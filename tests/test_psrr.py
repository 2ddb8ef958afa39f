"""Tests of the psrr bench's post script"""

import re

import pytest
from post_scripts import printed_figures, run_post

from conftest import ROOT

POST = ROOT / "scripts" / "post_psrr.py"
AVDD = 1.618842495
GATES = [f"v(xdut.xrow.g{side}{kind}_{index})" for kind, count in (("u", 16), ("b", 4))
         for index in range(count) for side in "np"]


def write_operating_point(path, gate_levels):
    """One operating point as wrdata writes it, AVDD's source as the scale."""
    names = ["avdd_src", "v(avdd)", "v(outp)", "v(outn)", *GATES]
    values = [1.62, AVDD, 1.0273, AVDD, *gate_levels]
    path.write_text("".join(f" {name:<16}" for name in names) + "\n"
                    + "".join(f" {value:.9e} " for value in values) + "\n")


def bench_folder(folder, avdd=(47.0, 48.0), dvdd=(280.0, 191.0), full=None, off_rail=None, mid=66.0):
    """A run folder with gates at the rails and the deck's figures for codes 0 and 255."""
    for code in (0, 128, 255):
        levels = [AVDD * (index % 2) for index in range(len(GATES))]
        if off_rail == code:
            levels[5] = 0.8
        write_operating_point(folder / f"psrr_op_{code}.txt", levels)
    full = full or (min(avdd), min(dvdd))
    figures = {"avdd_mid_db": mid, "avdd_code0_db": avdd[0], "avdd_code255_db": avdd[1], "avdd_full_db": full[0],
               "dvdd_mid_db": 217.0, "dvdd_code0_db": dvdd[0], "dvdd_code255_db": dvdd[1], "dvdd_full_db": full[1]}
    (folder / "psrr_figures.txt").write_text("".join(f"{name} = {value:.9e}\n" for name, value in figures.items()))
    return folder


@pytest.mark.parametrize("avdd, dvdd, worse", [
    ((45.84, 46.98), (280.26, 191.27), ("0", "255")),
    ((46.98, 45.84), (191.27, 280.26), ("255", "0")),
])
def test_full_scale_is_the_worse_code_in_either_order(tmp_path, avdd, dvdd, worse):
    run = run_post(POST, bench_folder(tmp_path, avdd, dvdd))
    assert run.returncode == 0, run.stderr
    assert printed_figures(run.stdout)["gates_off_rail"] == 0
    assert f"AVDD full scale: code 0 {avdd[0]:.2f} dB, code 255 {avdd[1]:.2f} dB, the worse is code {worse[0]}" \
        in run.stdout
    assert f"the worse is code {worse[1]}" in run.stdout.splitlines()[-1]


@pytest.mark.parametrize("full, supply", [((48.0, 191.0), "avdd"), ((47.0, 280.0), "dvdd"), ((47.5, 191.0), "avdd")])
def test_full_scale_that_is_not_the_lower_fails(tmp_path, full, supply):
    run = run_post(POST, bench_folder(tmp_path, full=full))
    assert run.returncode != 0
    assert f"{supply}_full_db is" in run.stderr and "not the lower of code 0" in run.stderr


@pytest.mark.parametrize("code", [0, 128, 255])
def test_a_gate_off_its_rail_fails_at_every_code(tmp_path, code):
    run = run_post(POST, bench_folder(tmp_path, off_rail=code))
    assert run.returncode != 0
    assert f"code {code}: v(xdut.xrow.gpu_2) sits at 0.800 V" in run.stdout
    assert printed_figures(run.stdout)["gates_off_rail"] == 1


def test_missing_code_zero_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "psrr_op_0.txt").unlink()
    run = run_post(POST, tmp_path)
    assert run.returncode != 0
    assert "psrr_op_0.txt" in run.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", r"the deck printed no avdd_code0_db, avdd_code255_db, avdd_full_db"),
    (lambda text: text.replace("avdd_code0_db = ", "avdd_code0_db "), r"line 2: .* is not name = number"),
    (lambda text: text.replace("4.700000000e+01", "nan", 1), r"line 2: 'avdd_code0_db = nan' is not name = number"),
    (lambda text: text + "dvdd_full_db = 1\n", r"line 9: dvdd_full_db is printed twice"),
])
def test_garbled_figures_fail(tmp_path, edit, message):
    bench_folder(tmp_path)
    path = tmp_path / "psrr_figures.txt"
    path.write_text(edit(path.read_text()))
    run = run_post(POST, tmp_path)
    assert run.returncode != 0
    assert re.search(message, run.stderr), run.stderr


def test_missing_figures_file_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "psrr_figures.txt").unlink()
    run = run_post(POST, tmp_path)
    assert run.returncode != 0
    assert "psrr_figures.txt does not exist" in run.stderr
