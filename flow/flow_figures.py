#!/usr/bin/env python3
"""usage: flow_figures.py --logs DIR --reports DIR --drc FILE.lyrdb

Prints the routed controller's figures from the stock flow's reports: the worst
of setup and hold slack at the slow and at the fast corner (6_corner_slack.rpt,
written by flow/ctrl/corners.tcl), and its violations: the detailed router's
DRC errors and antenna nets, the final max slew, capacitance and fanout
violations, and the kit DRC deck's markers.
"""
import argparse
import json
import math
import pathlib
import sys
import xml.etree.ElementTree as ET

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINAL_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
              "finish__timing__drv__max_fanout")

# OpenSTA reports a corner with no timed path as a slack of 1e30
NO_PATH = 1e29


class ReportError(Exception):
    pass


def corner_slacks(text):
    """{corner: worst of setup and hold} from lines 'CORNER CHECK SLACK_NS'."""
    seen = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 3 or parts[0] not in CORNERS or parts[1] not in CHECKS:
            raise ReportError(f"corner slack line {number} not understood: {line!r}")
        try:
            slack = float(parts[2])
        except ValueError:
            raise ReportError(f"corner slack line {number} has no number: {line!r}")
        if not math.isfinite(slack) or abs(slack) >= NO_PATH:
            raise ReportError(f"no timed path: {line!r}")
        key = (parts[0], parts[1])
        if key in seen:
            raise ReportError(f"{parts[0]} {parts[1]} reported twice")
        seen[key] = slack
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in seen]
    if missing:
        raise ReportError("corner slack missing: " + ", ".join(missing))
    return {c: min(seen[(c, k)] for k in CHECKS) for c in CORNERS}


def metric_counts(path, keys):
    try:
        metrics = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as e:
        raise ReportError(f"metrics {path}: {e}")
    counts = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 \
                or value != int(value):
            raise ReportError(f"metrics {path}: {key} missing or not a count ({value!r})")
        counts[key] = int(value)
    return counts


def drc_markers(path):
    """Markers in a KLayout report database (one <item> each)."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise ReportError(f"DRC report {path}: {e}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"DRC report {path} is not a KLayout report database")
    return len(items.findall("item"))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--logs", required=True, type=pathlib.Path)
    parser.add_argument("--reports", required=True, type=pathlib.Path)
    parser.add_argument("--drc", required=True, type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        slack_report = args.reports / "6_corner_slack.rpt"
        try:
            slacks = corner_slacks(slack_report.read_text())
        except OSError as e:
            raise ReportError(f"corner slack report: {e}")
        counts = metric_counts(args.logs / "5_2_route.json", ROUTE_KEYS)
        counts.update(metric_counts(args.logs / "6_report.json", FINAL_KEYS))
        counts["kit DRC markers"] = drc_markers(args.drc)
    except ReportError as e:
        print(f"flow_figures: {e}", file=sys.stderr)
        return 1
    for key, value in counts.items():
        print(f"  {key}: {value}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
