import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import reports  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# SLACK

def test_known_slacks():
    assert reports.slacks(case("flow_setup_slow.rpt")) == [4.0704, 996.9553]
    assert reports.slacks(case("flow_hold_fast.rpt")) == [0.2728, 0.1788]


def test_violated_slack_is_negative():
    assert reports.worst_slack([case("flow_hold_violated.rpt")]) == -0.0416


@pytest.mark.parametrize("order", [1, -1])
def test_worst_setup_over_corners(order):
    paths = [case("flow_setup_slow.rpt"), case("flow_setup_fast.rpt")][::order]
    assert reports.worst_slack(paths) == 4.0704


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hold_over_corners(order):
    paths = [case("flow_hold_slow.rpt"), case("flow_hold_fast.rpt")][::order]
    assert reports.worst_slack(paths) == 0.1788


@pytest.mark.parametrize("order", [1, -1])
def test_violated_corner_wins(order):
    paths = [case("flow_hold_fast.rpt"), case("flow_hold_violated.rpt")][::order]
    assert reports.worst_slack(paths) == -0.0416


def test_garbled_slack_fails():
    with pytest.raises(reports.ReportError):
        reports.worst_slack([case("flow_setup_fast.rpt"), case("flow_setup_garbled.rpt")])


def test_missing_report_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.worst_slack([case("flow_setup_slow.rpt"), str(tmp_path / "setup.rpt")])


def test_report_without_paths_fails(tmp_path):
    empty = tmp_path / "hold.rpt"
    empty.write_text("No paths found.\n")
    with pytest.raises(reports.ReportError):
        reports.worst_slack([case("flow_hold_slow.rpt"), str(empty)])


def test_sign_that_disagrees_fails(tmp_path):
    report = tmp_path / "hold.rpt"
    report.write_text("             0.0416   slack (VIOLATED)\n")
    with pytest.raises(reports.ReportError):
        reports.worst_slack([str(report)])


# ROUTE VIOLATIONS

def test_violation_count():
    assert reports.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 4


def test_clean_route(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert reports.route_violations(str(report), case("flow_route_clean.log")) == 0


def test_count_that_disagrees_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(reports.ReportError):
        reports.route_violations(str(report), case("flow_route.log"))


def test_garbled_violation_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(open(case("flow_route_drc.rpt")).read() + "violations truncated\n")
    with pytest.raises(reports.ReportError):
        reports.route_violations(str(report), case("flow_route.log"))


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.route_violations(str(tmp_path / "5_route_drc.rpt"), case("flow_route_clean.log"))


def test_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(reports.ReportError):
        reports.route_violations(case("flow_route_drc.rpt"), str(log))


# FIGURES

def test_figures_printed(capsys):
    status = reports.main([
        "--setup", case("flow_setup_fast.rpt"), case("flow_setup_slow.rpt"),
        "--hold", case("flow_hold_fast.rpt"), case("flow_hold_slow.rpt"),
        "--drc", case("flow_route_drc.rpt"), "--route-log", case("flow_route.log"),
    ])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 4.0704",
        "hold_slack_ns = 0.1788",
        "route_violations = 4",
    ]


def test_no_figure_on_failure(tmp_path, capsys):
    status = reports.main([
        "--setup", case("flow_setup_slow.rpt"),
        "--hold", str(tmp_path / "hold.rpt"),
        "--drc", case("flow_route_drc.rpt"), "--route-log", case("flow_route.log"),
    ])
    assert status != 0
    assert capsys.readouterr().out == ""
