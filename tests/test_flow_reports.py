# ----------------------------------------------------------------------------
# test_flow_reports.py : figures from the flow's final reports
# ----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from isocan.checks import MeasurementError
from isocan.flow_reports import flow_figures, path_slacks, read_metrics, timing_derates

CASES = Path(__file__).parent / "cases"
STEM = Path("ihp-sg13g2") / "isocan_seq" / "base"


def report(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, slow="flow_timing_slow.rpt", fast="flow_timing_fast.rpt",
                final="flow_6_report.json", route="flow_5_2_route.json", constraints="flow_constraints.sdc"):
    reports = tmp_path / "reports" / STEM
    logs = tmp_path / "logs" / STEM
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for source, target in ((slow, reports / "6_timing_slow.rpt"), (fast, reports / "6_timing_fast.rpt"),
                           (final, logs / "6_report.json"), (route, logs / "5_2_route.json"),
                           (constraints, reports / "6_timing_constraints.sdc")):
        if source:
            shutil.copy(CASES / source, target)
    return tmp_path


def edit_metrics(path, **changes):
    metrics = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            metrics.pop(key)
        else:
            metrics[key] = value
    path.write_text(json.dumps(metrics))


# ============================================================================
# Timing reports
# ============================================================================

def test_worst_of_each_check():
    assert path_slacks(report("flow_timing_slow.rpt"), "slow") == {"max": 18.7937, "min": 0.3573}
    assert path_slacks(report("flow_timing_fast.rpt"), "fast") == {"max": 19.4061, "min": 0.1128}


def test_violated_path_is_negative():
    assert path_slacks(report("flow_timing_violated.rpt"), "fast")["min"] == pytest.approx(-0.042)


def test_garbled_slack():
    with pytest.raises(MeasurementError, match="path 4: not a number: '0.35.73'"):
        path_slacks(report("flow_timing_garbled.rpt"), "slow")


def test_missing_hold_paths():
    with pytest.raises(MeasurementError, match="no min path"):
        path_slacks(report("flow_timing_no_min.rpt"), "slow")


def test_wrong_corner():
    with pytest.raises(MeasurementError, match="timed at fast, expected slow"):
        path_slacks(report("flow_timing_fast.rpt"), "slow")


@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "no timing path"),
    (lambda text: "No paths found.\n", "no timing path"),
    (lambda text: text.replace("18.7937   slack (MET)", "18.7937   slack"), "path 1: 0 slack lines"),
    (lambda text: text.replace("18.7937   slack (MET)", "-18.7937   slack (MET)"), "marked MET"),
    (lambda text: text.replace("18.7937   slack (MET)", "nan   slack (MET)"), "not finite"),
    (lambda text: text.replace("Path Type: max", "Path Type: maximum", 1), "path 1: no path type"),
    (lambda text: text.replace("Corner: slow\n", "", 1), "path 1: timed at no corner"),
])
def test_faulty_reports(edit, message):
    with pytest.raises(MeasurementError, match=message):
        path_slacks(edit(report("flow_timing_slow.rpt")), "slow")


# ============================================================================
# Metrics
# ============================================================================

def test_garbled_json(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 18.79,')
    with pytest.raises(MeasurementError, match="not JSON"):
        read_metrics(path)


def test_metrics_not_a_table(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text("[1, 2]")
    with pytest.raises(MeasurementError, match="not a table"):
        read_metrics(path)


# ============================================================================
# Whole run
# ============================================================================

def test_figures_of_a_clean_run(tmp_path):
    figures = flow_figures(work_folder(tmp_path))
    assert figures.setup_ns == {"slow": 18.7937, "fast": 19.4061}
    assert figures.hold_ns == {"slow": 0.3573, "fast": 0.1128}
    assert figures.setup_slack_ns == 18.7937
    assert figures.hold_slack_ns == pytest.approx(0.112774)
    assert figures.route_violations == 0
    assert figures.cell_count == 31
    assert figures.cell_area_um2 == pytest.approx(629.597)


def test_flow_bound_wins_over_reports(tmp_path):
    work = work_folder(tmp_path)
    edit_metrics(work / "logs" / STEM / "6_report.json", finish__timing__hold__ws=-0.01)
    assert flow_figures(work).hold_slack_ns == -0.01


def test_route_violations_add_antenna_nets(tmp_path):
    work = work_folder(tmp_path)
    edit_metrics(work / "logs" / STEM / "5_2_route.json", detailedroute__route__drc_errors=2,
                 detailedroute__antenna__violating__nets=1)
    assert flow_figures(work).route_violations == 3


@pytest.mark.parametrize("missing", ["slow", "fast", "final", "route", "constraints"])
def test_missing_file(tmp_path, missing):
    with pytest.raises(FileNotFoundError):
        flow_figures(work_folder(tmp_path, **{missing: None}))


@pytest.mark.parametrize("file, key, value, message", [
    ("5_2_route.json", "detailedroute__route__drc_errors", None, "no detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets", None, "no detailedroute__antenna"),
    ("5_2_route.json", "detailedroute__route__drc_errors", "0", "is not a number"),
    ("5_2_route.json", "detailedroute__route__drc_errors", 1.5, "is not a count"),
    ("5_2_route.json", "detailedroute__route__drc_errors", -1, "is not a count"),
    ("6_report.json", "finish__timing__setup__ws", None, "no finish__timing__setup__ws"),
    ("6_report.json", "finish__timing__hold__ws", "N/A", "is not a number"),
    ("6_report.json", "finish__design__instance__count__stdcell", True, "is not a number"),
])
def test_faulty_metrics(tmp_path, file, key, value, message):
    work = work_folder(tmp_path)
    edit_metrics(work / "logs" / STEM / file, **{key: value})
    with pytest.raises(MeasurementError, match=message):
        flow_figures(work)


def test_garbled_corner_report(tmp_path):
    with pytest.raises(MeasurementError, match="6_timing_slow.rpt: path 4"):
        flow_figures(work_folder(tmp_path, slow="flow_timing_garbled.rpt"))


# ============================================================================
# Derates in the final timing
# ============================================================================

def test_derates_of_a_clean_run():
    assert timing_derates(report("flow_constraints.sdc")) == {"early": 0.95, "late": 1.05}


@pytest.mark.parametrize("case, message", [
    ("flow_constraints_no_late.sdc", "no late derate"),
    ("flow_constraints_unity.sdc", "late derate 1.0, expected 1.05"),
])
def test_faulty_derates(case, message):
    with pytest.raises(MeasurementError, match=message):
        timing_derates(report(case))


def test_run_without_late_derate_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no late derate"):
        flow_figures(work_folder(tmp_path, constraints="flow_constraints_no_late.sdc"))
