#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_figures.py  Slack and routing violations from the flow's reports
# ---------------------------------------------------------------------------
"""Prints setup_slack_ns and hold_slack_ns, the worst over the slow and fast
corners, and route_violations, from the reports and logs of one ORFS run."""
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")

# OpenSTA reports a slack of about 1e30 where no path is constrained.
UNCONSTRAINED_NS = 1e6

SLACK_LINE     = re.compile(r"^(\w+)\s+(\w+)\s+(\S+)$")
VIOLATION_LINE = re.compile(r"^\s*violation type:", re.M)
ROUTER_COUNT   = re.compile(r"Number of violations = (\d+)\.?")


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def corner_slack(text, path):
    """{(corner, check): slack in ns} from corner_slack.tcl's report."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unread line: {line}")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise ReportError(f"{path}:{number}: unknown corner or check: {line}")
        if (corner, check) in slack:
            raise ReportError(f"{path}:{number}: {corner} {check} given twice")
        try:
            value = float(value)
        except ValueError:
            raise ReportError(f"{path}:{number}: not a number: {line}") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}:{number}: no constrained path: {line}")
        slack[(corner, check)] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slack:
                raise ReportError(f"{path}: no {check} slack at corner {corner}")
    return slack


def route_violations(drc_text, log_text, drc_path, log_path):
    """Violations in the router's final report, checked against its log."""
    listed = len(VIOLATION_LINE.findall(drc_text))
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise ReportError(f"{log_path}: no violation count from the detailed router")
    logged = int(counts[-1])
    if logged != listed:
        raise ReportError(f"{drc_path} lists {listed} violations, {log_path} ends at {logged}")
    return listed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", type=Path, help="the run's reports folder")
    parser.add_argument("logs", type=Path, help="the run's logs folder")
    args = parser.parse_args(argv)

    slack_path = args.reports / "6_corner_slack.rpt"
    drc_path = args.reports / "5_route_drc.rpt"
    log_path = args.logs / "5_2_route.log"
    try:
        slack = corner_slack(read(slack_path), slack_path)
        violations = route_violations(read(drc_path), read(log_path), drc_path, log_path)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slack[(corner, check)]:.4f}")
    for check in CHECKS:
        print(f"{check}_slack_ns = {min(slack[(corner, check)] for corner in CORNERS):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
