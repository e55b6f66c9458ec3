#!/usr/bin/env python3
"""Flow figures"""

import argparse
import math
import re
import sys
from pathlib import Path

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
CORNER = re.compile(r"^corner (\S+)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None


def route_violations(log):
    """Return the violations that detailed routing left after its last iteration."""
    counts = [match.group(1) for line in read_text(log).splitlines() if (match := VIOLATIONS.search(line))]
    if not counts:
        raise FigureError(f"{log}: no count of violations from detailed routing")
    if not counts[-1].isdigit():
        raise FigureError(f"{log}: unreadable count of violations {counts[-1]!r}")
    return int(counts[-1])


def corner_slacks(report):
    """Return the corner's name and its worst setup and hold slack in ns."""
    corners, slacks = [], {}
    for line in read_text(report).splitlines():
        if match := CORNER.match(line):
            corners.append(match.group(1))
        elif match := WORST.match(line):
            side, text = match.groups()
            if side in slacks:
                raise FigureError(f"{report}: worst {side} slack given twice")
            try:
                value = float(text)
            except ValueError:
                raise FigureError(f"{report}: unreadable worst {side} slack {text!r}") from None
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FigureError(f"{report}: worst {side} slack {text} times no path")
            slacks[side] = value
    if len(corners) != 1:
        raise FigureError(f"{report}: expected one corner line, found {len(corners)}")
    for side in ("max", "min"):
        if side not in slacks:
            raise FigureError(f"{report}: no worst {side} slack")
    return corners[0], slacks["max"], slacks["min"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True, help="detailed routing's log")
    parser.add_argument("reports", nargs="+", help="timing report of each corner")
    arguments = parser.parse_args()

    try:
        violations = route_violations(arguments.route_log)
        corners = [corner_slacks(report) for report in arguments.reports]
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    # Report each corner, then the worst
    for name, setup, hold in corners:
        print(f"corner {name}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    setup_corner, setup, _ = min(corners, key=lambda corner: corner[1])
    hold_corner, _, hold = min(corners, key=lambda corner: corner[2])
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
