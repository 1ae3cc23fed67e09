#!/usr/bin/env python3
"""Route violations and worst slacks of the controller's routed design, from the flow's reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATION = "violation type:"
VIOLATION_DETAIL = ("srcs:", "bbox", "comment:")
ROUTE_METRIC = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def count_route_violations(text):
    """Entries of a detailed-route DRC report, which is empty when the route is clean."""
    count = 0
    has_box = True
    for number, line in enumerate(text.splitlines(), 1):
        entry = line.strip()
        if not entry:
            continue
        if entry.startswith(VIOLATION):
            if not has_box:
                raise ReportError(f"violation before line {number} has no bbox")
            count += 1
            has_box = False
        elif count and entry.startswith(VIOLATION_DETAIL):
            has_box = has_box or entry.startswith("bbox")
        else:
            raise ReportError(f"line {number} of the DRC report is not read: {entry[:60]}")
    if not has_box:
        raise ReportError("the last violation of the DRC report has no bbox")
    return count


def route_metric(text):
    try:
        value = json.loads(text)[ROUTE_METRIC]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"no {ROUTE_METRIC} in the route metrics: {error}") from None
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"{ROUTE_METRIC} is {value!r}")
    return value


def read_worst_slacks(text):
    """Setup and hold slack (ns) of one corner's timing log."""
    found = {}
    for side, value in SLACK_LINE.findall(text):
        if side in found:
            raise ReportError(f"the timing log has more than one worst slack {side}")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"worst slack {side} is not a number: {value}") from None
        if not math.isfinite(number):
            raise ReportError(f"worst slack {side} is {value}, so no path is constrained")
        found[side] = number
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"the timing log has no worst slack {side}")
    return found["max"], found["min"]


def worst(slacks):
    if not slacks:
        raise ReportError("no corner was timed")
    return min(slacks.values())


def corner_logs(pairs):
    logs = {}
    for pair in pairs:
        name, separator, path = pair.partition("=")
        if not separator or not name or not path:
            raise ReportError(f"a timing log is given as CORNER=PATH, not {pair}")
        if name in logs:
            raise ReportError(f"corner {name} is given twice")
        logs[name] = path
    return logs


def report(drc, timing, metrics=None):
    lines = []
    violations = count_route_violations(read_text(drc))
    if metrics is not None:
        metric = route_metric(read_text(metrics))
        if metric != violations:
            raise ReportError(f"the DRC report lists {violations} violations and the route metrics {metric}")
    lines.append(f"route_violations = {violations}")

    setup, hold = {}, {}
    for corner, path in corner_logs(timing).items():
        setup[corner], hold[corner] = read_worst_slacks(read_text(path))
        lines.append(f"setup_slack_{corner} = {setup[corner]:.4f}")
        lines.append(f"hold_slack_{corner} = {hold[corner]:.4f}")
    lines.append(f"setup_slack = {worst(setup):.4f}")
    lines.append(f"hold_slack = {worst(hold):.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed-route DRC report")
    parser.add_argument("--metrics", help="the detailed route's metrics file, whose DRC count must agree")
    parser.add_argument("--timing", nargs="+", required=True, metavar="CORNER=LOG")
    args = parser.parse_args(argv)
    try:
        lines = report(args.drc, args.timing, args.metrics)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
