"""Tests of the bench run times"""

import os
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "run_times.py"
sys.path.insert(0, str(ROOT / "scripts"))

from run_times import bench_times  # noqa: E402


def make_run(folder, start, seconds):
    """A run folder whose first file was written at start and last at start + seconds."""
    folder.mkdir(parents=True)
    for name, stamp in (("run.log.cmd", start), ("run.log", start + seconds / 2), ("post.log", start + seconds)):
        path = folder / name
        path.write_text(name)
        os.utime(path, (stamp, stamp))


@pytest.mark.parametrize("first, second", [(30.0, 90.0), (90.0, 30.0)])
def test_least_and_longest_in_either_order(tmp_path, first, second):
    make_run(tmp_path / "ramp" / "tt_sample_1", 1000.0, first)
    make_run(tmp_path / "ramp" / "tt_sample_2", 5000.0, second)
    assert bench_times(tmp_path) == {"ramp": (2, 30.0, 90.0)}


def test_each_bench_apart(tmp_path):
    make_run(tmp_path / "full" / "tt", 0.0, 600.0)
    make_run(tmp_path / "psrr" / "tt_sample_1", 0.0, 12.0)
    times = bench_times(tmp_path)
    assert times["full"] == (1, 600.0, 600.0)
    assert times["psrr"] == (1, 12.0, 12.0)


def test_printed_in_minutes(tmp_path):
    make_run(tmp_path / "settle" / "ss_cold", 0.0, 330.0)
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "| `settle` | 1 | 5.50 min | 5.50 min |" in run.stdout


def test_missing_folder_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "not a folder" in run.stderr


def test_run_with_one_file_fails(tmp_path):
    (tmp_path / "ramp" / "tt").mkdir(parents=True)
    (tmp_path / "ramp" / "tt" / "run.log").write_text("")
    with pytest.raises(ValueError, match="too few"):
        bench_times(tmp_path)
