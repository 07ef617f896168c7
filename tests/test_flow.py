import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


# CORNER PATHS
def test_worst_slacks_known_answer():
    slacks = flow.worst_slacks(read("flow_corners.rpt"))
    assert slacks == {("slow", "max"): 4.143, ("slow", "min"): 0.71, ("fast", "max"): 4.694, ("fast", "min"): 0.233}


def test_worst_slack_in_either_order():
    blocks = read("flow_corners.rpt").split("Startpoint:")
    reordered = "Startpoint:".join([blocks[0], blocks[2], blocks[1]] + blocks[3:])
    assert reordered != read("flow_corners.rpt")
    assert flow.worst_slacks(reordered)[("slow", "max")] == 4.143


def test_violated_slack_reads_negative():
    text = read("flow_corners_violated.rpt") + read("flow_corners.rpt")
    assert flow.worst_slacks(text)[("slow", "max")] == -52.41


def test_swapped_sign_fails():
    with pytest.raises(flow.ReportError, match="marked MET"):
        flow.worst_slacks(read("flow_corners_swapped.rpt"))


def test_garbled_corner_report_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(read("flow_corners_garbled.rpt"))


def test_missing_corner_fails():
    only_slow = "Startpoint:".join(read("flow_corners.rpt").split("Startpoint:")[:4])
    with pytest.raises(flow.ReportError, match="fast max"):
        flow.worst_slacks(only_slow)


def test_empty_corner_report_fails():
    with pytest.raises(flow.ReportError, match="no timing path"):
        flow.worst_slacks("No paths found.\n")


# DERATE
def test_derate_known_answer():
    assert flow.derate_pct(read("flow_derate.sdc")) == pytest.approx(5.0)


def test_derate_takes_the_smallest_margin():
    factors = flow.derate_factors(read("flow_derate_split.sdc"))
    assert factors[("net_delay", "late")] == 1.08
    assert flow.derate_pct(read("flow_derate_split.sdc")) == pytest.approx(3.0)


def test_swapped_derate_reads_negative():
    assert flow.derate_pct(read("flow_derate_swapped.sdc")) == pytest.approx(-5.0)


def test_derate_on_cells_alone_fails():
    with pytest.raises(flow.ReportError, match="net delays"):
        flow.derate_pct(read("flow_derate_cells_only.sdc"))


def test_no_derate_fails():
    with pytest.raises(flow.ReportError):
        flow.derate_pct("current_design lovpod_ctrl\n")


def test_unread_derate_line_fails():
    with pytest.raises(flow.ReportError, match="unread derate"):
        flow.derate_factors("set_timing_derate -late -clock 1.05\n")


# ROUTE AND DESIGN
def test_route_violations_known_answers():
    assert flow.route_violations(flow.read_metrics(CASES / "flow_route.json")) == 0
    assert flow.route_violations(flow.read_metrics(CASES / "flow_route_errors.json")) == 17


def test_route_without_count_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations({"detailedroute__route__wirelength": 1})


def test_design_figures_known_answer():
    figures = flow.design_figures(flow.read_metrics(CASES / "flow_report.json"))
    assert figures == {"cell_count": 47012, "cell_area_um2": 281452.6, "utilization_pct": 53.66}


def test_garbled_metrics_fail():
    with pytest.raises(flow.ReportError):
        flow.read_metrics(CASES / "flow_report_garbled.json")


# BENCH
def run_layout(tmp_path, corners="flow_corners.rpt", route="flow_route.json"):
    reports = tmp_path / "reports" / flow.STAGE_PATH
    logs = tmp_path / "logs" / flow.STAGE_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners:
        shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_derate.sdc", reports / "6_corners.sdc")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    return tmp_path


def test_figures_of_a_run(tmp_path):
    result = flow.figures(run_layout(tmp_path))
    assert result["setup_slack_slow_ns"] == 4.143
    assert result["hold_slack_slow_ns"] == 0.71
    assert result["setup_slack_fast_ns"] == 4.694
    assert result["hold_slack_fast_ns"] == 0.233
    assert result["derate_pct"] == pytest.approx(5.0)
    assert result["route_violations"] == 0


@pytest.mark.parametrize("missing", ["corners", "route"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.ReportError):
        flow.figures(run_layout(tmp_path, **{missing: None}))


def test_bench_exits_non_zero_without_reports(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "WORK", tmp_path)
    monkeypatch.setattr(sys, "argv", ["flow.py", "--read-only"])
    assert flow.main() == 1


def test_flow_script_refuses_without_flow_home(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path)}
    result = subprocess.run([str(ROOT / "flow" / "run_flow.sh"), "--keep", "nothing"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
