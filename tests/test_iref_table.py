"""Tests of the table of a run's figures against their limits"""

import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "iref_table.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
LIMITS = """
[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 15
unit = "ns"

[[spec]]
name = "psrr_avdd_mid"
figure = "psrr.avdd_mid_db"
min = 40
unit = "dB"
samples = 3

[[spec]]
name = "psrr_stretch"
figure = "psrr.avdd_mid_db"
min = 60
unit = "dB"
samples = 3
stretch = true

[[spec]]
name = "power"
figure = "full.power_mw"
max = 5
"""
CONFIG = """
include = "{limits}"

[[bench]]
name = "settle"
deck = "benches/settle.sp"
post = "python3 scripts/post_settle.py"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"
post = "python3 scripts/post_psrr.py"
"""


def where(corner, sample=None):
    return f"{corner} iref=15.7u" + f" sample {sample}" * (sample is not None)


def known_values(settle=(4.0, 16.0, 3.0), psrr=((68.0, 69.0, 70.0), (66.0, 39.0, 67.0), (70.0, 71.0, 72.0))):
    rows = [("settling", where(corner), value) for corner, value in zip(CORNERS, settle)]
    for name in ("psrr_avdd_mid", "psrr_stretch"):
        rows += [(name, where(corner, sample), value)
                 for corner, samples in zip(CORNERS, psrr) for sample, value in enumerate(samples, 1)]
    return rows


def write_run(folder, rows, post_logs=True):
    """A configuration, and a spec folder as signoff sim leaves it, with a post.log beside each value."""
    limits = folder / "limits.toml"
    limits.write_text(LIMITS)
    config = folder / "run.toml"
    config.write_text(CONFIG.format(limits=limits))
    spec = folder / "spec"
    spec.mkdir()
    lines = ["row,where,value,unit,netlist"] + [f"{name},{place},{value},unit,layout" for name, place, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    if post_logs:
        for name, place, value in rows:
            bench = "settle" if name == "settling" else "psrr"
            run = spec / bench / place.replace(" ", "_").replace("=", "_")
            run.mkdir(parents=True, exist_ok=True)
            extra = f"lsb_mv = {0.9812 + 0.1 * CORNERS.index(place.split()[0])}\n" if bench == "settle" else "gates_off_rail = 0\n"
            (run / "post.log").write_text(f"full-scale step 0.25 V\n{extra}")
    return config, spec


def table(config, spec, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(config), str(spec), "--corners", ",".join(CORNERS),
                           "--at", "iref=15.7u", *extra], capture_output=True, text=True)


def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, text
    return found[0]


def test_known_run_reads_every_corner_and_names_the_misses(tmp_path):
    run = table(*write_run(tmp_path, known_values()))
    assert run.returncode == 0, run.stderr
    assert line_of(run.stdout, "| settling ") == \
        "| settling | `settle.settle_ns` | at most 15 ns | 4 | 16 | 3 | missed at ss_cold |"
    assert line_of(run.stdout, "| psrr_avdd_mid ") == ("| psrr_avdd_mid | `psrr.avdd_mid_db, 3 samples` | at least 40 dB | "
                                                        "68 to 70 | 39 to 67 | 70 to 72 | missed at ss_cold |")
    assert line_of(run.stdout, "| psrr_stretch ").endswith("| at least 60 dB, stretch | 68 to 70 | 39 to 67 | 70 to 72 | missed at ss_cold |")
    assert "missed: settling at ss_cold, 16 ns against at most 15 ns" in run.stdout
    assert "missed: psrr_avdd_mid at ss_cold, 39 dB against at least 40 dB" in run.stdout
    assert "| power " not in run.stdout
    assert line_of(run.stdout, "| `settle.lsb_mv` ") == "| `settle.lsb_mv` | 0.9812 | 1.081 | 1.181 |"


@pytest.mark.parametrize("samples", [(41.0, 39.5, 45.0), (45.0, 41.0, 39.5), (39.5, 45.0, 41.0)])
def test_the_worst_sample_is_found_in_any_order(tmp_path, samples):
    run = table(*write_run(tmp_path, known_values(psrr=(samples, (50.0,) * 3, (50.0,) * 3))))
    assert run.returncode == 0, run.stderr
    assert "missed: psrr_avdd_mid at tt, 39.5 dB" in run.stdout


@pytest.mark.parametrize("settle", [(15.5, 14.0, 3.0), (14.0, 3.0, 15.5)])
def test_a_max_row_is_missed_above_its_limit_only(tmp_path, settle):
    run = table(*write_run(tmp_path, known_values(settle=settle)))
    assert run.returncode == 0, run.stderr
    corner = CORNERS[settle.index(15.5)]
    assert line_of(run.stdout, "| settling ").endswith(f"| missed at {corner} |")


def test_a_run_that_met_every_row_says_so(tmp_path):
    run = table(*write_run(tmp_path, known_values(settle=(4.0, 5.0, 3.0), psrr=((61.0,) * 3,) * 3)))
    assert run.returncode == 0, run.stderr
    assert "every one of 3 rows met" in run.stdout


def test_a_missing_sample_fails(tmp_path):
    rows = [row for row in known_values() if row[:2] != ("psrr_avdd_mid", where("ff_hot", 2))]
    run = table(*write_run(tmp_path, rows))
    assert run.returncode != 0
    assert "psrr_avdd_mid at ff_hot has 2 of 3 values" in run.stderr


def test_a_missing_corner_fails(tmp_path):
    rows = [row for row in known_values() if row[1] != where("tt")]
    run = table(*write_run(tmp_path, rows))
    assert run.returncode != 0
    assert "settling at tt has 0 of 1 values" in run.stderr


def test_a_garbled_value_fails(tmp_path):
    rows = known_values()
    rows[1] = (rows[1][0], rows[1][1], "4.x")
    run = table(*write_run(tmp_path, rows))
    assert run.returncode != 0
    assert "'4.x' of settling is not a finite number" in run.stderr


def test_a_run_at_another_iref_fails(tmp_path):
    rows = known_values()
    rows[0] = ("settling", "tt iref=62.75u", 4.0)
    run = table(*write_run(tmp_path, rows))
    assert run.returncode != 0
    assert "was not run at iref=15.7u" in run.stderr


def test_missing_values_or_logs_fail(tmp_path):
    config, spec = write_run(tmp_path, known_values(), post_logs=False)
    run = table(config, spec)
    assert run.returncode != 0
    assert "post.log" in run.stderr
    (spec / "values.csv").unlink()
    run = table(config, spec)
    assert run.returncode != 0
    assert "values.csv" in run.stderr


def test_a_garbled_figure_in_a_log_fails(tmp_path):
    config, spec = write_run(tmp_path, known_values())
    log = spec / "settle" / "ss_cold_iref_15.7u" / "post.log"
    log.write_text("lsb_mv = nan\n")
    run = table(config, spec)
    assert run.returncode != 0
    assert "'lsb_mv = nan' is not name = number" in run.stderr
