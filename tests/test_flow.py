import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def metrics(name):
    return flow_bench.parse_metrics(text(name), name)


# corner slacks

def test_slow_corner_worst():
    slacks = flow_bench.parse_corners(text("corners_slow_worst.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(-0.01234)
    assert slacks[("fast", "hold")] == pytest.approx(0.01892)
    assert flow_bench.worst(slacks, "setup") == pytest.approx(-0.01234)
    assert flow_bench.worst(slacks, "hold") == pytest.approx(0.01573)


def test_fast_corner_worst():
    slacks = flow_bench.parse_corners(text("corners_fast_worst.rpt"))
    assert flow_bench.worst(slacks, "setup") == pytest.approx(0.1205)
    assert flow_bench.worst(slacks, "hold") == pytest.approx(-0.0046)


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="no setup slack at fast"):
        flow_bench.parse_corners(text("corners_no_fast.rpt"))


def test_garbled_corner_line_fails():
    with pytest.raises(FlowError, match="line 3 unparsed"):
        flow_bench.parse_corners(text("corners_garbled.rpt"))


def test_unconstrained_corner_fails():
    with pytest.raises(FlowError, match="no setup path timed at slow"):
        flow_bench.parse_corners(text("corners_unconstrained.rpt"))


def test_corners_agree_with_flow_worst():
    slacks = flow_bench.parse_corners(text("corners_slow_worst.rpt"))
    flow_bench.check_worst(slacks, metrics("final_metrics.json"))


def test_corners_against_other_flow_worst_fail():
    slacks = flow_bench.parse_corners(text("corners_fast_worst.rpt"))
    with pytest.raises(FlowError, match="differs from the flow's"):
        flow_bench.check_worst(slacks, metrics("final_metrics.json"))


# routing

def test_route_clean():
    assert flow_bench.parse_route(text("route_clean.log"), metrics("route_clean.json")) == 0


def test_route_violations_left():
    assert flow_bench.parse_route(text("route_left.log"), metrics("route_left.json")) == 3


def test_route_log_against_other_metrics_fails():
    with pytest.raises(FlowError, match="gives 3 violations but its metrics 0"):
        flow_bench.parse_route(text("route_left.log"), metrics("route_clean.json"))


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="does not reach the end"):
        flow_bench.parse_route(text("route_unfinished.log"), metrics("route_clean.json"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow_bench.parse_route(text("corners_slow_worst.rpt"), metrics("route_clean.json"))


# cells and area

def test_design_figures():
    cells, registers, area, utilisation = flow_bench.parse_design(metrics("final_metrics.json"))
    assert (cells, registers) == (1937, 168)
    assert area == pytest.approx(216.469)
    assert utilisation == pytest.approx(45.71, abs=0.01)


def test_cut_metrics_fail():
    with pytest.raises(FlowError, match="not JSON"):
        metrics("final_metrics_cut.json")


def test_metrics_without_area_fail():
    with pytest.raises(FlowError, match="no finish__design__instance__count__stdcell"):
        flow_bench.parse_design(metrics("final_metrics_no_area.json"))


# a whole work folder

def work_folder(root, corners="corners_slow_worst.rpt"):
    reports = root / "reports" / "asap7" / "hurtleclk_ctrl" / "base"
    logs = root / "logs" / "asap7" / "hurtleclk_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / "final_metrics.json", logs / "6_report.json")
    shutil.copy(CASES / "route_left.log", logs / "5_2_route.log")
    shutil.copy(CASES / "route_left.json", logs / "5_2_route.json")
    return reports, logs


def test_work_folder_figures(tmp_path):
    work_folder(tmp_path)
    slacks, violations, design = flow_bench.figures(tmp_path)
    assert flow_bench.worst(slacks, "setup") == pytest.approx(-0.01234)
    assert violations == 3
    assert design[0] == 1937


def test_missing_report_fails(tmp_path):
    reports, _ = work_folder(tmp_path)
    (reports / "6_corners.rpt").unlink()
    with pytest.raises(FlowError, match="missing report"):
        flow_bench.figures(tmp_path)


def test_empty_work_folder_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        flow_bench.figures(tmp_path)


def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow_bench.run_flow(tmp_path / "work")


def test_bench_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(FlowError, match="work folder"):
        flow_bench.main(["flow_bench.py"])


def test_case_metrics_are_json():
    for name in ("final_metrics.json", "route_clean.json", "route_left.json"):
        assert isinstance(json.loads(text(name)), dict)
