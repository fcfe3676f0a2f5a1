#!/usr/bin/env python3
# ============================================================================
# flow_figures.py  --  routing and timing figures of the sequencer flow
# ============================================================================
"""Detailed-route violations and worst slack of the routed sequencer.

The violation count is the last one the detailed router logs. The slack is
the worst setup or hold slack over the Liberty corners, each timed in its own
OpenSTA session by flow/seq_sta.tcl with the derated SDC.
"""

import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LIMIT_NS = 1.0e6

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
SLACK_LINE = re.compile(r"^worst (setup|hold) slack (\S+) ns$")


class FlowFiguresError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowFiguresError(f"{path}: {error.strerror}") from error


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
def route_violations(log_path, report_path):
    """Return the final violation count of the detailed router."""
    counts = []
    for line in read_text(log_path).splitlines():
        match = ROUTE_COUNT.search(line.strip())
        if match:
            if not re.fullmatch(r"\d+", match.group(1)):
                raise FlowFiguresError(f"{log_path}: unreadable violation count '{match.group(1)}'")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowFiguresError(f"{log_path}: no violation count from the detailed router")

    # The router leaves its report empty when it ends clean, so text in it
    # beside a count of zero means the log and the report disagree.
    report = read_text(report_path)
    if counts[-1] == 0 and report.strip():
        raise FlowFiguresError(f"{report_path}: violations listed although the router logged none")
    return counts[-1]


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def corner_slack(path):
    """Return the worst setup and hold slack, in ns, of one corner's log."""
    slack = {}
    for line in read_text(path).splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        check, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowFiguresError(f"{path}: unreadable {check} slack '{text}'") from None
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise FlowFiguresError(f"{path}: {check} slack {text} means no constrained path")
        if check in slack:
            raise FlowFiguresError(f"{path}: {check} slack given twice")
        slack[check] = value

    missing = [check for check in CHECKS if check not in slack]
    if missing:
        raise FlowFiguresError(f"{path}: no worst {' or '.join(missing)} slack")
    return slack


def worst_slack(timing):
    """Return (slack, corner, check) of the worst slack over every corner."""
    missing = [corner for corner in CORNERS if corner not in timing]
    if missing:
        raise FlowFiguresError(f"no timing for the {' and '.join(missing)} corner")
    return min((timing[corner][check], corner, check) for corner in CORNERS for check in CHECKS)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def corner_argument(text):
    corner, separator, path = text.partition(":")
    if not separator or corner not in CORNERS or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER:PATH with CORNER one of {', '.join(CORNERS)}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--timing", required=True, action="append", type=corner_argument)
    args = parser.parse_args(argv)

    try:
        violations = route_violations(args.route_log, args.drc_report)
        timing = {}
        for corner, path in args.timing:
            if corner in timing:
                raise FlowFiguresError(f"the {corner} corner is given twice")
            timing[corner] = corner_slack(path)
        slack, corner, check = worst_slack(timing)
    except FlowFiguresError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for name in CORNERS:
        print(f"{name} corner: setup slack {timing[name]['setup']:.4f} ns, "
              f"hold slack {timing[name]['hold']:.4f} ns")
    print(f"worst slack: {check} at the {corner} corner")
    print(f"violations = {violations}")
    print(f"slack_ns = {slack:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
