"""Flow reports of pll_ctrl"""

import math
import re
import xml.etree.ElementTree as ElementTree

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
SLACK = re.compile(r"^worst (setup|hold) slack (\S+) ns\s*$")
CORNER = re.compile(r"^corner (\S+)\s*$")
DESIGN = re.compile(r"^(cell_count|area_um2) (\S+)\s*$")
POWER = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%?\s*$")


class FlowReportError(Exception):
    """A flow report that is missing, incomplete or can't be read."""


def _count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowReportError(f"{what} is not a whole number: {text!r}")
    return int(text)


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what} is not finite: {text!r}, so no path was timed")
    return value


def route_violations(log):
    """Violations left by detailed routing, from the last count of the route log."""
    if not ROUTE_DONE.search(log):
        raise FlowReportError("the route log has no end of detailed routing")
    counts = [match.group(1) for line in log.splitlines() if (match := ROUTE_COUNT.search(line))]
    if not counts:
        raise FlowReportError("the route log has no violation count")
    return _count(counts[-1], "the route violation count")


def route_report_violations(report):
    """Violations listed in the router's DRC report, which is empty for a clean route."""
    entries = [line for line in report.splitlines() if line.strip().startswith("violation type:")]
    other = [line for line in report.splitlines() if line.strip() and not line.startswith((" ", "\t"))
             and not line.startswith("violation type:")]
    if other:
        raise FlowReportError(f"unexpected line in the router's DRC report: {other[0]!r}")
    return len(entries)


def drc_violations(lyrdb):
    """Markers in a KLayout report database, by rule, after checking that it names its rules."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"the DRC report can't be read: {error}") from None
    if root.tag != "report-database":
        raise FlowReportError(f"the DRC report is no KLayout report database: {root.tag}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise FlowReportError("the DRC report has no categories or items section")
    if not categories.findall("category"):
        raise FlowReportError("the DRC report names no rule, so no deck ran")
    by_rule = {}
    for item in items.findall("item"):
        rule = item.findtext("category")
        if rule is None:
            raise FlowReportError("a DRC marker has no rule")
        rule = rule.strip().strip("'")
        by_rule[rule] = by_rule.get(rule, 0) + 1
    return by_rule


def timing_slacks(report, corner):
    """Worst setup and hold slack in ns from one corner's timing report."""
    corners = [match.group(1) for line in report.splitlines() if (match := CORNER.match(line))]
    if corners != [corner]:
        raise FlowReportError(f"the timing report is for corners {corners}, not {corner}")
    slacks = {}
    for line in report.splitlines():
        match = SLACK.match(line)
        if match:
            kind, value = match.groups()
            if kind in slacks:
                raise FlowReportError(f"the timing report gives the {kind} slack twice")
            slacks[kind] = _number(value, f"the {kind} slack")
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FlowReportError(f"the timing report has no {kind} slack")
    return slacks


def design_figures(report):
    """Cell count and cell area of the routed block, fill cells left out."""
    found = {}
    for line in report.splitlines():
        match = DESIGN.match(line)
        if match:
            name, value = match.groups()
            if name in found:
                raise FlowReportError(f"{name} given twice")
            found[name] = _count(value, name) if name == "cell_count" else _number(value, name)
    for name in ("cell_count", "area_um2"):
        if name not in found:
            raise FlowReportError(f"the design report has no {name}")
    if found["cell_count"] == 0 or found["area_um2"] <= 0:
        raise FlowReportError("the design report holds no cell")
    return found


def total_power_w(report):
    """Total power in W from OpenSTA's power report."""
    totals = [match for line in report.splitlines() if (match := POWER.match(line))]
    if len(totals) != 1:
        raise FlowReportError(f"the power report has {len(totals)} total lines, not one")
    internal, switching, leakage, total = (_number(value, "a power figure") for value in totals[0].groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowReportError(f"the power report's total {total} W does not add up")
    return total
