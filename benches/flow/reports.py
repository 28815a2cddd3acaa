#!/usr/bin/env python3
"""Flow figures of the routed scrambler from the timing and router logs."""

import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")

CORNER_LINE = re.compile(r"^corner (\S+)\s*$", re.M)
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is not finite: {text!r}")
    return value


def read_timing(text, source="timing log"):
    """Corner name with its worst setup (max) and hold (min) slack in ns."""
    if "[ERROR" in text:
        raise ReportError(f"{source} holds an error")
    corners = CORNER_LINE.findall(text)
    if len(corners) != 1:
        raise ReportError(f"{source} names {len(corners)} corners, expected one")
    slacks = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in slacks:
            raise ReportError(f"{source} has two {kind} slack lines")
        slacks[kind] = number(value, f"{kind} slack in {source}")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"{source} has no {kind} slack")
    return corners[0], slacks["max"], slacks["min"]


def read_route(text, source="route log"):
    """Violations left after the detailed router's last iteration."""
    if "[ERROR" in text:
        raise ReportError(f"{source} holds an error")
    counts = VIOLATIONS_LINE.findall(text)
    if not counts:
        raise ReportError(f"{source} has no violation count")
    value = counts[-1]
    if not value.isdigit():
        raise ReportError(f"violation count in {source} is not a count: {value!r}")
    return int(value)


def figures(timing_texts, route_text):
    """Worst setup and hold slack over exactly the slow and fast corners, and the route violations."""
    seen = {}
    for source, text in timing_texts:
        corner, setup, hold = read_timing(text, source)
        if corner in seen:
            raise ReportError(f"corner {corner} is timed twice")
        seen[corner] = (setup, hold)
    if sorted(seen) != sorted(CORNERS):
        raise ReportError(f"corners timed: {sorted(seen)}, expected {list(CORNERS)}")
    return {
        "setup_slack_ns": min(setup for setup, _ in seen.values()),
        "hold_slack_ns": min(hold for _, hold in seen.values()),
        "route_violations": read_route(route_text),
    }


def read_file(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True, help="one timing log a corner")
    parser.add_argument("--route", required=True, help="detailed route log")
    args = parser.parse_args(argv)
    try:
        timing = [(path, read_file(path)) for path in args.timing]
        result = figures(timing, read_file(args.route))
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
