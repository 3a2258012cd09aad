# ============================================================================
# reports.py                   slack and violations from the flow's reports
# ============================================================================

import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
SIDES = ("max", "min")

# OpenSTA gives about 1e30 s where no path is constrained
LARGEST_SLACK_NS = 1e3

STAGE_DIR = Path("sky130hd") / "wake_seq" / "base"

_CORNER = re.compile(r"corner (\S+)$")
_SLACK = re.compile(r"worst slack (max|min) (\S+)$")


class ReportError(ValueError):
    """A report is missing, incomplete or unreadable."""


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def corner_slack(text, corners=CORNERS):
    """Worst setup (max) and hold (min) slack in ns of each corner, from slack.tcl's summary."""
    slack = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            break
        heading = _CORNER.match(line)
        if heading:
            corner = heading.group(1)
            if corner in slack:
                raise ReportError(f"line {number}: corner {corner} appears twice")
            slack[corner] = {}
            continue
        found = _SLACK.match(line)
        if not found or corner is None:
            raise ReportError(f"line {number}: unexpected '{line}'")
        side, value = found.groups()
        try:
            value = float(value)
        except ValueError:
            raise ReportError(f"line {number}: '{found.group(2)}' is not a number") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise ReportError(f"line {number}: {side} slack {value} means nothing is timed")
        if side in slack[corner]:
            raise ReportError(f"line {number}: {side} slack of {corner} appears twice")
        slack[corner][side] = value

    for corner in corners:
        if corner not in slack:
            raise ReportError(f"no section for corner {corner}")
        for side in SIDES:
            if side not in slack[corner]:
                raise ReportError(f"corner {corner} has no {side} slack")
    return {corner: slack[corner] for corner in corners}


def worst_slack(slack):
    """Worst setup and hold slack over the corners."""
    if not slack:
        raise ReportError("no corner to take the worst of")
    setup = min(sides["max"] for sides in slack.values())
    hold = min(sides["min"] for sides in slack.values())
    return setup, hold


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def route_drc_count(text):
    """Violations in detailed_route's DRC report; an empty report has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"line {number}: unexpected '{line.strip()}'")
    return count


def metric(metrics, key):
    """One non-negative count from a stage's metrics."""
    if key not in metrics:
        raise ReportError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"metric {key} is {value!r}, not a count")
    return value


def drc_item_count(text):
    """Markers in KLayout's report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC database is not readable: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"DRC database starts with <{root.tag}>")
    items = root.find("items")
    if items is None:
        raise ReportError("DRC database has no <items> section")
    return len(items.findall("item"))


def route_violations(drc_report, route_metrics, drc_database):
    """Detailed-route, antenna and KLayout DRC violations; the route report must agree with its metric."""
    routed = route_drc_count(drc_report)
    counted = metric(route_metrics, "detailedroute__route__drc_errors")
    if routed != counted:
        raise ReportError(f"the route report lists {routed} violations, its metrics {counted}")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets")
    layout = drc_item_count(drc_database)
    return {"route": routed, "antenna": antenna, "drc": layout}


# ----------------------------------------------------------------------------
# Flow folder
# ----------------------------------------------------------------------------

def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def read_flow(work):
    """Per-corner slack and violation counts of a finished flow in the folder work."""
    work = Path(work)
    reports = work / "reports" / STAGE_DIR
    logs = work / "logs" / STAGE_DIR
    slack = corner_slack(_read(reports / "6_corner_slack.rpt"))
    try:
        route_metrics = json.loads(_read(logs / "5_2_route.json"))
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(route_metrics, dict):
        raise ReportError("route metrics are not a table")
    violations = route_violations(_read(reports / "5_route_drc.rpt"), route_metrics,
                                  _read(reports / "6_drc.lyrdb"))
    return slack, violations
