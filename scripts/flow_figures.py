#!/usr/bin/env python3
"""Slack and route figures of sar_trim from the reports of the OpenROAD flow."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
FINAL_METRICS = "6_report.json"
ROUTE_METRICS = "5_2_route.json"
ROUTE_REPORT = "5_route_drc.rpt"

# the flow's metrics are rounded to six digits, so a slack near the 1000 ns period is known to 1 ps
AGREEMENT_NS = 0.005

# a slack this large is OpenSTA's infinity, which it gives a corner with no timed path
UNTIMED_NS = 1e6

VIOLATION_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\s+srcs:.*"),
    re.compile(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+"),
)


class BadReport(Exception):
    pass


def read_metrics(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BadReport(f"{path}: {error.strerror or error}") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BadReport(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise BadReport(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise BadReport(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BadReport(f"{path}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise BadReport(f"{path}: {key} is not finite")
    return value


def worst_slack(metrics, check, path):
    # sg13g2's Liberty is in ns, and so are the flow's timing metrics
    corners = {}
    for corner in CORNERS:
        slack = number(metrics, f"finish__timing__{check}__ws__corner:{corner}", path)
        if abs(slack) >= UNTIMED_NS:
            raise BadReport(f"{path}: no {check} path is timed at the {corner} corner")
        corners[corner] = slack
    worst = min(corners.values())
    overall = number(metrics, f"finish__timing__{check}__ws", path)
    if abs(overall - worst) > AGREEMENT_NS:
        listed = ", ".join(f"{corner} {slack:g}" for corner, slack in corners.items())
        raise BadReport(f"{path}: worst {check} slack {overall:g} ns is none of the corners' ({listed} ns)")
    return worst


def count_violations(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BadReport(f"{path}: {error.strerror or error}") from None
    count = 0
    for index, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if not any(pattern.fullmatch(line) for pattern in VIOLATION_LINES):
            raise BadReport(f"{path}:{index}: not a line of the router's report: {line.strip()[:60]}")
        if line.startswith("violation type:"):
            count += 1
    return count


def route_violations(logs, reports):
    metrics_path = Path(logs) / ROUTE_METRICS
    metrics = read_metrics(metrics_path)
    counted = number(metrics, "detailedroute__route__drc_errors", metrics_path)
    if counted != int(counted) or counted < 0:
        raise BadReport(f"{metrics_path}: {counted} is not a count of violations")
    report_path = Path(reports) / ROUTE_REPORT
    listed = count_violations(report_path)
    if listed != counted:
        raise BadReport(f"{report_path} lists {listed} violations, the router counted {int(counted)}")
    return int(counted)


def figures(logs, reports):
    final_path = Path(logs) / FINAL_METRICS
    final = read_metrics(final_path)
    return {
        "setup_slack_ns": worst_slack(final, "setup", final_path),
        "hold_slack_ns": worst_slack(final, "hold", final_path),
        "route_violations": route_violations(logs, reports),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", help="the flow's log folder, with 6_report.json and 5_2_route.json")
    parser.add_argument("reports", help="the flow's report folder, with 5_route_drc.rpt")
    args = parser.parse_args(argv)
    try:
        found = figures(args.logs, args.reports)
    except BadReport as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"route_violations = {found['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
