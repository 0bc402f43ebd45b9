#!/usr/bin/env python3
"""Prints the flow's figures from the metrics that ORFS leaves in its log folder."""
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


# ORFS writes some keys twice (power, one for each corner), so every value is kept
def metric(path, key):
    try:
        metrics = json.loads(path.read_text(), object_pairs_hook=lambda pairs: pairs)
    except FileNotFoundError:
        raise ReportError(f"{path} is missing") from None
    except (OSError, ValueError) as error:
        raise ReportError(f"{path} can't be read: {error}") from None
    if not isinstance(metrics, list) or not all(isinstance(pair, tuple) for pair in metrics):
        raise ReportError(f"{path} holds no metrics")
    values = [value for name, value in metrics if name == key]
    if len(values) != 1:
        raise ReportError(f"{path} has {len(values)} values of {key}, not one")
    value = values[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a finite number")
    return value


# the slack metrics are the worst over every corner that the session loaded,
# so the final stage must have read both Liberty corners
def check_corners(log):
    try:
        text = log.read_text()
    except OSError as error:
        raise ReportError(f"{log} can't be read: {error}") from None
    loaded = set(re.findall(r"^read_liberty -corner (\S+) ", text, re.MULTILINE))
    missing = [corner for corner in CORNERS if corner not in loaded]
    if missing:
        raise ReportError(f"{log} loads no Liberty for corner {', '.join(missing)}")


def figures(logs):
    logs = Path(logs)
    check_corners(logs / "6_report.log")
    setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if not isinstance(violations, int) or violations < 0:
        raise ReportError(f"detailedroute__route__drc_errors is {violations!r}, not a count")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def main(argv):
    if len(argv) != 2:
        print("usage: read_reports.py LOG_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except ReportError as error:
        print(f"read_reports: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
