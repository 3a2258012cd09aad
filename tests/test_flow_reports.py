# ============================================================================
# test_flow_reports.py         flow report reader checks
# ============================================================================

import json
import shutil
from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def metrics(name):
    return json.loads(text(name))


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_known_slack():
    slack = reports.corner_slack(text("slack_known.rpt"))
    assert slack == {"slow": {"max": 4.1173, "min": 0.6651},
                     "fast": {"max": 4.7487, "min": 0.1619}}
    assert reports.worst_slack(slack) == (4.1173, 0.1619)


def test_worst_slack_in_both_orders():
    # setup is worse at fast and hold at slow, with fast written first
    slack = reports.corner_slack(text("slack_fast_first.rpt"))
    assert reports.worst_slack(slack) == (-0.25, -0.03)
    swapped = {"slow": slack["fast"], "fast": slack["slow"]}
    assert reports.worst_slack(swapped) == (-0.25, -0.03)


def test_sides_are_not_swapped():
    setup, hold = reports.worst_slack({"slow": {"max": 9.0, "min": 1.0}})
    assert (setup, hold) == (9.0, 1.0)


@pytest.mark.parametrize("name", [
    "slack_missing_corner.rpt",
    "slack_missing_side.rpt",
    "slack_garbled.rpt",
    "slack_unconstrained.rpt",
    "slack_stray_line.rpt",
])
def test_bad_slack_report_fails(name):
    with pytest.raises(reports.ReportError):
        reports.corner_slack(text(name))


def test_empty_slack_report_fails():
    with pytest.raises(reports.ReportError):
        reports.corner_slack("")


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def test_clean_route():
    found = reports.route_violations(text("route_drc_clean.rpt"), metrics("route_metrics_clean.json"),
                                      text("drc_clean.lyrdb"))
    assert found == {"route": 0, "antenna": 0, "drc": 0}


def test_counted_violations():
    found = reports.route_violations(text("route_drc_two.rpt"), metrics("route_metrics_two.json"),
                                     text("drc_three.lyrdb"))
    assert found == {"route": 2, "antenna": 1, "drc": 3}


def test_report_and_metric_must_agree():
    with pytest.raises(reports.ReportError):
        reports.route_violations(text("route_drc_two.rpt"), metrics("route_metrics_clean.json"),
                                 text("drc_clean.lyrdb"))


@pytest.mark.parametrize("route, metric, database", [
    ("route_drc_garbled.rpt", "route_metrics_clean.json", "drc_clean.lyrdb"),
    ("route_drc_clean.rpt", "route_metrics_no_antenna.json", "drc_clean.lyrdb"),
    ("route_drc_clean.rpt", "route_metrics_clean.json", "drc_truncated.lyrdb"),
    ("route_drc_clean.rpt", "route_metrics_clean.json", "drc_no_items.lyrdb"),
])
def test_bad_violation_report_fails(route, metric, database):
    with pytest.raises(reports.ReportError):
        reports.route_violations(text(route), metrics(metric), text(database))


def test_metric_must_be_a_count():
    for value in (-1, 2.5, "0", None, True):
        with pytest.raises(reports.ReportError):
            reports.metric({"detailedroute__route__drc_errors": value}, "detailedroute__route__drc_errors")


# ----------------------------------------------------------------------------
# Flow folder
# ----------------------------------------------------------------------------

def flow_folder(root, leave_out=None):
    files = {
        "reports": {"6_corner_slack.rpt": "slack_known.rpt", "5_route_drc.rpt": "route_drc_clean.rpt",
                    "6_drc.lyrdb": "drc_clean.lyrdb"},
        "logs": {"5_2_route.json": "route_metrics_clean.json"},
    }
    for kind, names in files.items():
        folder = root / kind / reports.STAGE_DIR
        folder.mkdir(parents=True)
        for name, case in names.items():
            if name != leave_out:
                shutil.copy(CASES / case, folder / name)
    return root


def test_flow_folder(tmp_path):
    slack, violations = reports.read_flow(flow_folder(tmp_path))
    assert reports.worst_slack(slack) == (4.1173, 0.1619)
    assert sum(violations.values()) == 0


@pytest.mark.parametrize("missing", ["6_corner_slack.rpt", "5_route_drc.rpt", "6_drc.lyrdb", "5_2_route.json"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(reports.ReportError):
        reports.read_flow(flow_folder(tmp_path, leave_out=missing))
