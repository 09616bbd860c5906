from pathlib import Path

import pytest

from sairamp import flow_reports

CASES = Path(__file__).parent / "cases"


def case(name):
    return flow_reports.read(CASES / name)


# DETAILED ROUTE LOG
def test_clean_route_reads_zero_after_earlier_iterations():
    assert flow_reports.route_violations(case("flow_route_clean.log")) == 0


def test_route_takes_the_last_count_not_the_first_or_fewest():
    assert flow_reports.route_violations(case("flow_route_left.log")) == 7


def test_unfinished_route_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(case("flow_route_unfinished.log"))


def test_log_without_counts_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(case("flow_sta_slow.log"))


# STA LOG OF ONE CORNER
def test_slow_corner_slacks():
    assert flow_reports.worst_slacks(case("flow_sta_slow.log")) == (7.6314, 0.3779)


def test_negative_slacks_keep_their_sign_and_roles():
    assert flow_reports.worst_slacks(case("flow_sta_negative.log")) == (-1.25, -0.042)


@pytest.mark.parametrize("name", ["flow_sta_garbled.log", "flow_sta_truncated.log", "flow_sta_ps.log",
                                  "flow_sta_unconstrained.log", "flow_route_clean.log"])
def test_bad_sta_log_fails(name):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slacks(case(name))


def test_infinite_slack_fails():
    text = case("flow_sta_slow.log").replace("worst slack max 7.6314", "worst slack max INF")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slacks(text)


# FINAL METRICS
def test_cell_count_excludes_fill():
    assert flow_reports.cell_count(case("flow_metrics.json")) == 230


def test_metrics_that_are_not_json_fail():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.cell_count(case("flow_route_clean.log"))


def test_missing_report_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.read(CASES / "flow_no_such_report.log")
