"""Tests of the run's reference current and the measurements that follow it"""

import os
import re
import subprocess
import sys

import numpy as np
import pytest
from post_scripts import printed_figures
from test_parameters import held_currents, known_circuit
from test_settle import write_settle_record

from dac8 import MeasureError
from dac8.parameters import CELLS, FIXTURE, STEPS, cell_parameters, write_deck
from dac8.reference import NOMINAL_IREF, full_scale_share, lsb_current, run_iref, spice_number

from conftest import ROOT

LOW_IREF = 15.7e-6
DECKS = ["ramp_circuit.spice", "settle.sp", "glitch.sp", "psrr.sp"]


def run_post(script, folder, env):
    return subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True, env=env)


def low_iref_environment():
    return dict(os.environ, SIGNOFF_IREF="15.7u")


def nominal_environment():
    return {name: value for name, value in os.environ.items() if name != "SIGNOFF_IREF"}


# SPICE numbers and the run's IREF

@pytest.mark.parametrize("text, value", [("15.7u", 15.7e-6), ("62.75E-6", 62.75e-6), ("1meg", 1e6), ("1M", 1e-3),
                                         ("15.7uA", 15.7e-6), (" 2k ", 2e3), (1.57e-05, 15.7e-6)])
def test_spice_numbers_read_with_their_scale(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "15.7x", "15.7 u", "1..5u", "u"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(MeasureError, match="not a SPICE number"):
        spice_number(text)


def test_a_run_without_the_parameter_takes_the_decks_default():
    assert run_iref({}) == NOMINAL_IREF


def test_a_run_with_the_parameter_takes_it():
    assert run_iref({"SIGNOFF_IREF": "15.7u"}) == pytest.approx(LOW_IREF, rel=1e-12)


@pytest.mark.parametrize("text", ["", "low", "0", "-15.7u"])
def test_a_garbled_or_non_positive_parameter_fails(text):
    with pytest.raises(MeasureError, match="SIGNOFF_IREF"):
        run_iref({"SIGNOFF_IREF": text})


def test_lsb_and_full_scale_follow_iref():
    assert lsb_current(NOMINAL_IREF) == pytest.approx(3.921875e-6, rel=1e-12)
    assert lsb_current(LOW_IREF) == pytest.approx(0.98125e-6, rel=1e-12)
    assert full_scale_share(NOMINAL_IREF) == 1.0
    assert full_scale_share(LOW_IREF) == pytest.approx(0.2502, rel=1e-3)


@pytest.mark.parametrize("deck", DECKS)
def test_every_deck_defaults_to_the_nominal_iref(deck):
    text = (ROOT / "benches" / deck).read_text()
    defaults = re.findall(r"(?m)^\.param iref=(\S+)$", text)
    assert len(defaults) == 1
    assert spice_number(defaults[0]) == NOMINAL_IREF
    assert re.search(r"(?m)^IREF avdd iref \{iref\}$", text)


# model parameters

def scaled_circuit(scale):
    """A circuit whose cells carry their nominal share of scale times the nominal IREF."""
    high_side, _, conductance, load_voltage, load_conductance = known_circuit((1,) * CELLS)
    units = np.array([16.0] * 16 + [1.0, 2.0, 4.0, 8.0])
    current = np.outer(units * lsb_current(scale * NOMINAL_IREF), np.ones(2))
    return held_currents(high_side, current, conductance, load_voltage, load_conductance), current


def test_cells_at_the_low_iref_steer_against_its_own_lsb():
    held, current = scaled_circuit(LOW_IREF / NOMINAL_IREF)
    _, found, _ = cell_parameters(held, STEPS, iref=LOW_IREF)
    assert np.allclose(found, current, rtol=1e-9)


def test_the_low_irefs_one_lsb_cell_fails_against_the_nominal_lsb():
    held, _ = scaled_circuit(LOW_IREF / NOMINAL_IREF)
    with pytest.raises(MeasureError, match="cell 16 does not steer"):
        cell_parameters(held, STEPS)


def test_the_deck_sets_iref_once_before_the_fixture(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    lines = write_deck(tmp_path, "header.spice", "cells.spice", 1.8, iref=LOW_IREF).read_text().splitlines()
    fixture = lines.index(f".include {FIXTURE}")
    settings = [index for index, line in enumerate(lines) if line.startswith(".param iref=")]
    assert len(settings) == 1 and settings[0] < fixture
    assert spice_number(lines[settings[0]].partition("=")[2]) == pytest.approx(LOW_IREF, rel=1e-12)


def test_the_deck_leaves_iref_to_a_header_that_sets_it(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_IREF", "15.7u")
    text = write_deck(tmp_path, "header.spice", "cells.spice", 1.8, iref=LOW_IREF).read_text()
    assert not re.search(r"(?m)^\.param iref=", text)


def test_the_fixture_leaves_iref_to_its_deck():
    text = FIXTURE.read_text()
    assert not re.search(r"(?m)^\.param iref=", text)
    assert re.search(r"(?m)^IREF avdd iref \{iref\}$", text)


# post scripts

def test_settling_at_the_low_iref_reads_its_own_lsb(tmp_path):
    folder = write_settle_record(tmp_path, -0.125, 0.125)
    run = run_post(ROOT / "scripts" / "post_settle.py", folder, env=low_iref_environment())
    assert run.returncode == 0, run.stderr
    figures = printed_figures(run.stdout)
    assert figures["lsb_mv"] == pytest.approx(0.25e3 / 255, rel=1e-6)
    assert figures["step_v"] == pytest.approx(0.25, rel=1e-6)


def test_a_low_iref_step_fails_at_the_nominal_iref(tmp_path):
    run = run_post(ROOT / "scripts" / "post_settle.py", write_settle_record(tmp_path, -0.125, 0.125),
                   env=nominal_environment())
    assert run.returncode != 0
    assert "below the least full-scale step 0.8" in run.stderr


def test_settling_fails_on_a_garbled_iref(tmp_path):
    run = run_post(ROOT / "scripts" / "post_settle.py", write_settle_record(tmp_path),
                   env=dict(os.environ, SIGNOFF_IREF="62.75u"))
    assert run.returncode == 0, run.stderr
    run = run_post(ROOT / "scripts" / "post_settle.py", tmp_path, env=dict(os.environ, SIGNOFF_IREF="62.75 uA"))
    assert run.returncode != 0
    assert "SIGNOFF_IREF" in run.stderr


def write_ramp(folder, volts_per_code, error_cell=None, error_lsb=0.0):
    """ramp_binary.txt and the 16 ramp_unary files of an ideal ramp, with one unary cell off by error_lsb."""
    def write(path, codes, vout):
        lines = [f" {'v-sweep':<16} {'v(outp)-v(outn)':<16}"]
        lines += [f" {code:.9e}  {value:.9e} " for code, value in zip(codes, vout)]
        path.write_text("\n".join(lines) + "\n")

    binary = np.arange(16)
    write(folder / "ramp_binary.txt", binary, volts_per_code * (binary - 135.5))
    unary = np.arange(0, 241, 16)
    levels = volts_per_code * (unary - 135.5)
    if error_cell is not None:
        levels[error_cell + 1:] += error_lsb * volts_per_code
    for start in range(16):
        write(folder / f"ramp_unary_{start}.txt", unary, levels)
    return folder


def test_ramp_at_the_low_iref_reads_its_span_and_inl(tmp_path):
    volts_per_code = 2 * 500 * lsb_current(LOW_IREF)
    run = run_post(ROOT / "scripts" / "post_ramp.py", write_ramp(tmp_path, volts_per_code, 7, 0.5),
                   env=low_iref_environment())
    assert run.returncode == 0, run.stderr
    figures = printed_figures(run.stdout)
    assert figures["span_v"] == pytest.approx(255.5 * volts_per_code, rel=1e-5)
    assert figures["inl_lsb"] == pytest.approx(63.5 / 255.5, rel=1e-4)


def test_a_low_iref_ramp_fails_at_the_nominal_iref(tmp_path):
    run = run_post(ROOT / "scripts" / "post_ramp.py", write_ramp(tmp_path, 2 * 500 * lsb_current(LOW_IREF)),
                   env=nominal_environment())
    assert run.returncode != 0
    assert "below the minimum 0.8" in run.stderr
