"""Figures read from the OpenROAD flow's metrics and from flow/sta.tcl's logs.

Every reader raises ReportError when its report is missing, cut short or garbled; none returns a
default.
"""

import json
import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OpenSTA prints a huge number, or INF, for the slack of a check with no path
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    """A report that does not hold the figure asked for."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not finite")
    return value


def _metrics(text, what):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{what}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{what}: not a table of metrics")
    return metrics


def _metric(metrics, key, what):
    if key not in metrics:
        raise ReportError(f"{what}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{what}: {key} is {value!r}")
    return value


def route_violations(text):
    """Violations left after detailed routing, from the flow's 5_2_route.json."""
    metrics = _metrics(text, "5_2_route.json")
    value = _metric(metrics, "detailedroute__route__drc_errors", "5_2_route.json")
    if value < 0 or value != int(value):
        raise ReportError(f"5_2_route.json: violation count {value!r}")
    return int(value)


def cell_figures(text):
    """Standard cells (well taps included, fill excluded) and their area in um^2, from the flow's
    6_report.json."""
    metrics = _metrics(text, "6_report.json")
    count = _metric(metrics, "finish__design__instance__count__stdcell", "6_report.json")
    area = _metric(metrics, "finish__design__instance__area__stdcell", "6_report.json")
    if count <= 0 or count != int(count):
        raise ReportError(f"6_report.json: cell count {count!r}")
    if area <= 0:
        raise ReportError(f"6_report.json: cell area {area!r}")
    return int(count), float(area)


def _check_setup_clean(text, what):
    if not re.search(r"^check_setup clean$", text, re.MULTILINE):
        raise ReportError(f"{what}: check_setup did not finish clean")


def worst_slacks(text):
    """Worst setup and hold slack in ns from a timing log of flow/sta.tcl."""
    _check_setup_clean(text, "timing log")
    slacks = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise ReportError(f"timing log: {len(lines)} lines of worst {kind} slack, not 1")
        value = _number(lines[0], f"worst {kind} slack")
        if abs(value) >= LARGEST_SLACK_NS:
            raise ReportError(f"worst {kind} slack {value:g}: no constrained path")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def total_power_mw(text):
    """Total power in mW from a power log of flow/sta.tcl (OpenSTA's report_power, in W)."""
    _check_setup_clean(text, "power log")
    if not re.search(r"^annotated flip-flops: edges 10 timer 7$", text, re.MULTILINE):
        raise ReportError("power log: the counters' activity was not set")
    header = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", text, re.MULTILINE)
    if not header:
        raise ReportError("power log: no report_power table")
    row = rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$"
    totals = re.findall(row, text[header.end():], re.MULTILINE)
    if len(totals) != 1:
        raise ReportError(f"power log: {len(totals)} Total rows, not 1")
    internal, switching, leakage, total = (_number(value, "power") for value in totals[0])
    if min(internal, switching, leakage) < 0 or total <= 0:
        raise ReportError(f"power log: negative or zero power {totals[0]}")
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise ReportError(f"power log: parts {totals[0][:3]} do not add up to {total:g}")
    return total * 1e3
