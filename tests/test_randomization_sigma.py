"""Tests of the spurs bench's sigma and the sweep over it"""

import math
import subprocess
import sys
from collections import namedtuple

import numpy as np
import pytest

from dac8 import MeasureError

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import model_spurs  # noqa: E402
import plot_randomization_sigma  # noqa: E402

Cells = namedtuple("Cells", "current")
NOMINAL = Cells(np.ones((20, 2)))
HEADER = "seed,unary_sigma_pct,plain_dbc,rtc_dbc"


# sigma of a unary cell

def test_default_sigma_is_the_rows(monkeypatch):
    monkeypatch.delenv(model_spurs.SIGMA_VARIABLE, raising=False)
    assert model_spurs.unary_sigma() == 0.01


def test_sigma_from_the_run(monkeypatch):
    monkeypatch.setenv(model_spurs.SIGMA_VARIABLE, "0.25")
    assert model_spurs.unary_sigma() == pytest.approx(0.0025, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "0", "-1", "nan", "inf"])
def test_bad_sigma_fails(monkeypatch, text):
    monkeypatch.setenv(model_spurs.SIGMA_VARIABLE, text)
    with pytest.raises(MeasureError, match=model_spurs.SIGMA_VARIABLE):
        model_spurs.unary_sigma()


def test_default_draw_is_the_rows_seed():
    draw = model_spurs.mismatched(NOMINAL, 3, 0.01).current[:, 0] - 1
    normal = np.random.default_rng([4096, 3]).standard_normal(20)
    expected = 0.01 * normal * np.array([1.0] * 16 + [4.0, 2 * math.sqrt(2), 2.0, math.sqrt(2)])
    assert draw == pytest.approx(expected, rel=1e-12)


def test_doubled_sigma_doubles_every_deviation():
    single = model_spurs.mismatched(NOMINAL, 7, 0.005).current - 1
    double = model_spurs.mismatched(NOMINAL, 7, 0.01).current - 1
    assert double == pytest.approx(2 * single, rel=1e-9)
    assert not np.allclose(model_spurs.mismatched(NOMINAL, 8, 0.01).current - 1, double)


# the sweep's table

def write_run(root, sigma, plain, randomized, seeds=None, name=None):
    seeds = range(20) if seeds is None else seeds
    run = root / "spurs_sigma" / (name or f"tt_unary_sigma_pct_{sigma:g}")
    run.mkdir(parents=True)
    rows = [HEADER] + [f"{seed},{sigma:g},{a:.6f},{b:.6f}" for seed, a, b in zip(seeds, plain, randomized)]
    (run / "spurs_worst.csv").write_text("\n".join(rows) + "\n")
    return run


def spread(centre):
    """Twenty worst spurs whose median is centre."""
    return centre + np.linspace(-2.0, 2.0, 20)


def test_sweep_takes_medians_and_the_improvement_in_either_order(tmp_path):
    write_run(tmp_path, 0.2, spread(-69.7), spread(-70.0))
    write_run(tmp_path, 1, spread(-60.0), spread(-70.3))
    write_run(tmp_path, 0.25, spread(-71.0), spread(-70.0))
    sweep = plot_randomization_sigma.read_sweep(tmp_path, [1, 0.2, 0.25])
    assert list(sweep) == [0.2, 0.25, 1.0]
    assert sweep[0.2] == pytest.approx((-69.7, -70.0, 0.3))
    assert sweep[1.0] == pytest.approx((-60.0, -70.3, 10.3))
    assert sweep[0.25] == pytest.approx((-71.0, -70.0, -1.0))
    text = plot_randomization_sigma.table(sweep)
    assert "| 1% | -60.00 dBc | -70.30 dBc | 10.30 dB |" in text


@pytest.mark.parametrize("sigmas, message", [
    ([0.2, 0.5, 1], r"no run at 0\.5%"),
    ([0.2], r"runs outside the sweep, at 1%"),
])
def test_a_sweep_other_than_the_runs_fails(tmp_path, sigmas, message):
    write_run(tmp_path, 0.2, spread(-69.7), spread(-70.0))
    write_run(tmp_path, 1, spread(-60.0), spread(-70.3), name="tt_unary_sigma_pct_1.0")
    with pytest.raises(MeasureError, match=message):
        plot_randomization_sigma.read_sweep(tmp_path, sigmas)


def test_missing_seed_fails(tmp_path):
    write_run(tmp_path, 0.5, spread(-65.0)[:19], spread(-70.0)[:19], seeds=range(19))
    with pytest.raises(MeasureError, match=r"the seeds are not 0 to 19"):
        plot_randomization_sigma.read_sweep(tmp_path, [0.5])


def test_another_sigma_in_the_file_fails(tmp_path):
    run = write_run(tmp_path, 0.5, spread(-65.0), spread(-70.0))
    run.rename(tmp_path / "spurs_sigma" / "tt_unary_sigma_pct_2")
    with pytest.raises(MeasureError, match=r"the file's sigma is not the run's 2%"):
        plot_randomization_sigma.read_sweep(tmp_path, [2])


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("0,0.5,-67.", "0,0.5,minus", 1), r"line 2: .0,0\.5,minus.* is not four numbers"),
    (lambda text: text.replace(HEADER, "seed,plain,rtc"), r"the first line is not"),
    (lambda text: text + "20,0.5,-65.0\n", r"line 22: .* is not four numbers"),
])
def test_garbled_file_fails(tmp_path, edit, message):
    run = write_run(tmp_path, 0.5, spread(-65.0), spread(-70.0))
    path = run / "spurs_worst.csv"
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        plot_randomization_sigma.read_sweep(tmp_path, [0.5])


def test_missing_file_fails(tmp_path):
    run = write_run(tmp_path, 0.5, spread(-65.0), spread(-70.0))
    (run / "spurs_worst.csv").unlink()
    with pytest.raises(MeasureError, match=r"spurs_worst\.csv does not exist"):
        plot_randomization_sigma.read_sweep(tmp_path, [0.5])


def test_script_writes_the_table_and_the_plot(tmp_path):
    folder = tmp_path / "spec"
    for sigma, plain in ((0.2, -69.7), (0.5, -66.0), (1, -60.0)):
        write_run(folder, sigma, spread(plain), spread(-70.2))
    output = tmp_path / "plot.png"
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_randomization_sigma.py"), str(folder),
                          "--sigmas", "0.2,0.5,1", "--out", str(output)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "| 0.5% | -66.00 dBc | -70.20 dBc | 4.20 dB |" in run.stdout
    assert output.stat().st_size > 10000
