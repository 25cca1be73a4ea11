#!/usr/bin/env python3
"""Violations and worst slack of the trim logic from the stock flow's reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ELECTRICAL = ("max slew", "max fanout", "max cap")

# OpenSTA reports an unconstrained corner as 1e30, so anything this large means
# that no path was timed.
SLACK_LIMIT_NS = 1000.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    """A flow report that is missing or cannot be read."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def drc_markers(path):
    """Markers in the detailed router's DRC report; a clean route leaves it empty."""
    markers = 0
    bboxes = 0
    for number, line in enumerate(_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif line.startswith((" ", "\t")) and markers:
            bboxes += line.strip().startswith("bbox =")
        else:
            raise ReportError(f"{path}:{number}: unexpected line {line.strip()!r}")
    if bboxes != markers:
        raise ReportError(f"{path}: {markers} markers but {bboxes} bounding boxes")
    return markers


def route_metrics(path):
    """DRC errors and antenna nets that the route step recorded after its last pass."""
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    found = {}
    for key, name in (("detailedroute__route__drc_errors", "drc"),
                      ("detailedroute__antenna__violating__nets", "antenna_nets")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        found[name] = value
    return found


def electrical_violations(path):
    """Slew, fanout and capacitance violations in the final report."""
    text = _text(path)
    total = 0
    for name in ELECTRICAL:
        counts = re.findall(rf"^{name} violation count (\d+)\s*$", text, re.MULTILINE)
        if len(counts) != 1:
            raise ReportError(f"{path}: expected one '{name} violation count' line, found {len(counts)}")
        total += int(counts[0])
    return total


def violations(drc_report, route_json, finish_report):
    """Routing, antenna and electrical violations of the routed design."""
    markers = drc_markers(drc_report)
    metrics = route_metrics(route_json)
    if markers != metrics["drc"]:
        raise ReportError(f"{drc_report} holds {markers} markers but the route step counted {metrics['drc']}")
    return markers + metrics["antenna_nets"] + electrical_violations(finish_report)


def corner_slacks(path):
    """{(corner, check): slack in ns} from the per-corner report of the final step."""
    pattern = re.compile(rf"^(\w+) (\w+) ({NUMBER})$")
    slacks = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = pattern.match(line.strip())
        if not match or match.group(1) not in CORNERS or match.group(2) not in CHECKS:
            raise ReportError(f"{path}:{number}: unexpected line {line.strip()!r}")
        key = (match.group(1), match.group(2))
        value = float(match.group(3))
        if key in slacks:
            raise ReportError(f"{path}:{number}: {key[0]} {key[1]} given twice")
        if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
            raise ReportError(f"{path}:{number}: no timed path for {key[0]} {key[1]}")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check):
    """The smallest slack of one check over the corners."""
    return min(slacks[(corner, check)] for corner in CORNERS)


def figures(reports, logs):
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    return {
        "violations": violations(reports / "5_route_drc.rpt", logs / "5_2_route.json",
                                 reports / "6_finish.rpt"),
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    parser.add_argument("--variant", default="sky130hd/trim_sar/base")
    args = parser.parse_args(argv)

    try:
        found = figures(args.work / "reports" / args.variant, args.work / "logs" / args.variant)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
