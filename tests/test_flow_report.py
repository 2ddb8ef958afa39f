"""Encoder flow report tests"""

import importlib.util
import shutil
from pathlib import Path

import pytest

from dac8 import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_report", ROOT / "logic" / "flow" / "flow_report.py")
flow_report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_report)


def work_folder(tmp_path, cases, drc="", route=None, slow=None, fast=None):
    """A flow folder with the case files, each replaceable by text of its own."""
    reports = tmp_path / "reports" / flow_report.STAGE
    logs = tmp_path / "logs" / flow_report.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.log").write_text(route if route is not None else (cases / "flow_route.log").read_text())
    for corner, text in (("slow", slow), ("fast", fast)):
        (tmp_path / f"sta_{corner}.log").write_text(
            text if text is not None else (cases / f"flow_sta_{corner}.log").read_text())
    return tmp_path


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


# whole reports

def test_clean_run(tmp_path, cases, capsys):
    assert flow_report.main([str(work_folder(tmp_path, cases))]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed == {"violations": "0", "slack_slow_ns": "0.1152", "slack_fast_ns": "0.0991"}


def test_violations_add_drc_and_antennas(tmp_path, cases, capsys):
    route = (cases / "flow_route.log").read_text()
    route = route.replace("Number of violations = 0.", "Number of violations = 2.")
    route += "[INFO ANT-0002] Found 1 net violations.\n"
    folder = work_folder(tmp_path, cases, drc=(cases / "flow_drc.rpt").read_text(), route=route)
    assert flow_report.main([str(folder)]) == 0
    assert figures(capsys.readouterr().out)["violations"] == "3"


@pytest.mark.parametrize("missing", ["reports/sky130hd/rtc_encoder/base/5_route_drc.rpt",
                                     "logs/sky130hd/rtc_encoder/base/5_2_route.log",
                                     "sta_slow.log", "sta_fast.log"])
def test_missing_report_fails(tmp_path, cases, capsys, missing):
    folder = work_folder(tmp_path, cases)
    (folder / missing).unlink()
    assert flow_report.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert "missing" in captured.err
    assert " = " not in captured.out


def test_netlist_comparison(tmp_path, cases, capsys):
    own = tmp_path / "own.spice"
    simulated = tmp_path / "simulated.spice"
    own.write_text("* from one run\n.subckt a X Y\nX1 X Y inv\nC1 Y 0 1f\n.ends a\n")
    simulated.write_text("* from another run\n.subckt a X Y\nX1 X Y inv\nC1 Y 0 2f\n.ends a\n")
    folder = work_folder(tmp_path / "flow", cases)
    assert flow_report.main([str(folder), "--compare", str(own), str(simulated)]) == 0
    assert figures(capsys.readouterr().out)["netlist_differences"] == "2"


# DRC report

def test_drc_report_counts_each_kind(cases):
    route = "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 2.\n"
    kinds = flow_report.drc_violations((cases / "flow_drc.rpt").read_text(), route)
    assert kinds == {"Short": 1, "Metal Spacing": 1}


def test_drc_report_must_match_the_log(cases):
    route = "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(MeasureError, match="ends with 0 violations, the DRC report lists 2"):
        flow_report.drc_violations((cases / "flow_drc.rpt").read_text(), route)


@pytest.mark.parametrize("garble", [
    lambda text: "\n".join(text.splitlines()[:-1]),
    lambda text: text.replace("violation type:", "violation:", 1),
    lambda text: text.replace("bbox = (", "box (", 1),
])
def test_garbled_drc_report_fails(cases, garble):
    route = "[INFO DRT-0199]   Number of violations = 2.\n"
    with pytest.raises(MeasureError):
        flow_report.drc_violations(garble((cases / "flow_drc.rpt").read_text()), route)


def test_route_log_without_count_fails():
    with pytest.raises(MeasureError, match="no violation count"):
        flow_report.drc_violations("", "detailed routing stopped\n")


# antenna check

def test_antenna_count_is_the_last_check():
    log = "[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0002] Found 1 net violations.\n"
    assert flow_report.antenna_violations(log) == 1


def test_route_log_without_antenna_check_fails(cases):
    log = (cases / "flow_route.log").read_text().replace("ANT-0002", "ANT-0000")
    with pytest.raises(MeasureError, match="no antenna check"):
        flow_report.antenna_violations(log)


# timing at one corner

def test_corner_slacks(cases):
    text = (cases / "flow_sta_slow.log").read_text()
    assert flow_report.corner_slacks(text, "slow") == (1.4067, 0.1152)


@pytest.mark.parametrize("setup, hold, worst", [("-0.3000", "0.1200", "-0.3000"),
                                                 ("0.1200", "-0.3000", "-0.3000")])
def test_worst_of_setup_and_hold_in_both_orders(tmp_path, cases, capsys, setup, hold, worst):
    fast = (cases / "flow_sta_fast.log").read_text()
    fast = fast.replace("worst slack max 4.6467", f"worst slack max {setup}")
    fast = fast.replace("worst slack min 0.0991", f"worst slack min {hold}")
    assert flow_report.main([str(work_folder(tmp_path, cases, fast=fast))]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["slack_fast_ns"] == worst
    assert printed["slack_slow_ns"] == "0.1152"


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("worst slack min 0.1152", "worst slack min INF"), "no min slack"),
    (lambda text: text.replace("worst slack max 1.4067\n", ""), "no max slack"),
    (lambda text: text.replace("== end\n", ""), "ends early"),
    (lambda text: text.replace("== corner slow", "== corner fast"), "is for corner fast"),
    (lambda text: text + text, "2 corner sections"),
    (lambda text: "", "0 corner sections"),
])
def test_garbled_timing_log_fails(cases, garble, message):
    text = garble((cases / "flow_sta_slow.log").read_text())
    with pytest.raises(MeasureError, match=message):
        flow_report.corner_slacks(text, "slow")


def test_swapped_corner_logs_fail(tmp_path, cases, capsys):
    folder = work_folder(tmp_path, cases)
    shutil.copy(cases / "flow_sta_fast.log", folder / "sta_slow.log")
    assert flow_report.main([str(folder)]) == 1
    assert "is for corner fast" in capsys.readouterr().err


# netlist comparison

def test_spice_differences_ignore_comments_and_count_both_sides():
    first = "* one\nX1 a b inv\nX2 b c inv\n"
    second = "* two\nX1 a b inv\nX3 b c buf\nX4 c d buf\n"
    assert flow_report.spice_differences(first, second) == 3
    assert flow_report.spice_differences(second, first) == 3
    assert flow_report.spice_differences(first, first) == 0


def test_empty_netlist_fails():
    with pytest.raises(MeasureError, match="empty"):
        flow_report.spice_differences("* title only\n", "X1 a b inv\n")
