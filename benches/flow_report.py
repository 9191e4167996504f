#!/usr/bin/env python3
import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "sky130hd/ragtrack_ctrl/base"
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
LARGEST_SLACK = 1e6          # ns; OpenSTA reports about 1e30 where no path is timed


class ReportError(Exception):
    pass


# ROUTER

def route_violations(text):
    """DRC errors left by the detailed router and nets that break the antenna rule."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics are not a table")
    counts = {}
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"route metrics lack a count for {key}")
        counts[key] = value
    return counts


# KLAYOUT DRC

def drc_markers(text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report is not XML ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("DRC report has no list of items")
    return len(items.findall("item"))


# SLACK

def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, from lines of kind, corner and slack in ns."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in SLACKS or fields[1] not in corners:
            raise ReportError(f"slack report line {number} is not understood: {line.strip()[:60]}")
        try:
            slack = float(fields[2])
        except ValueError:
            raise ReportError(f"slack report line {number} has no number") from None
        if not math.isfinite(slack) or abs(slack) >= LARGEST_SLACK:
            raise ReportError(f"no path is timed for {fields[0]} at {fields[1]}")
        if (fields[0], fields[1]) in found:
            raise ReportError(f"{fields[0]} at {fields[1]} is reported twice")
        found[fields[0], fields[1]] = slack
    missing = [f"{kind} at {corner}" for kind in SLACKS for corner in corners if (kind, corner) not in found]
    if missing:
        raise ReportError("slack report lacks " + ", ".join(missing))
    return {kind: min(found[kind, corner] for corner in corners) for kind in SLACKS}


# FIGURES

def figures(work):
    work = Path(work)
    logs, reports = work / "logs" / DESIGN, work / "reports" / DESIGN
    try:
        route = route_violations((logs / "5_2_route.json").read_text())
        markers = drc_markers((reports / "6_drc.lyrdb").read_text())
        slacks = worst_slacks((reports / "slack_by_corner.rpt").read_text())
    except OSError as error:
        raise ReportError(f"cannot read {error.filename}") from None
    notes = [f"detailed router DRC errors: {route[ROUTE_KEYS[0]]}",
             f"nets breaking the antenna rule: {route[ROUTE_KEYS[1]]}",
             f"KLayout DRC markers: {markers}"]
    return notes, {"violations": sum(route.values()) + markers, **slacks}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Violations and worst slacks of a finished OpenROAD flow.")
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        notes, values = figures(args.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(notes))
    print(f"violations = {values['violations']}")
    for kind in SLACKS:
        print(f"{kind} = {values[kind]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
