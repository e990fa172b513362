"""Sequencer flow figures"""

import argparse
import json
import math
import re
import sys

DRC_METRIC = "detailedroute__route__drc_errors"
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")


class FigureError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"can't read the {what} {path}: {error.strerror}") from None


def route_violations(metrics_path, drc_path):
    # Read the router's own count
    try:
        metrics = json.loads(read_text(metrics_path, "route metrics"))
    except json.JSONDecodeError as error:
        raise FigureError(f"the route metrics {metrics_path} are not JSON: {error}") from None
    count = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"the route metrics {metrics_path} hold no count {DRC_METRIC}")

    # Count the violations in the DRC report
    listed = 0
    for number, line in enumerate(read_text(drc_path, "DRC report").splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            listed += 1
        elif not (line[0].isspace() and listed):
            raise FigureError(f"{drc_path}:{number}: unexpected line: {line.strip()}")

    # The two must agree, because an empty report also stands for a clean route
    if listed != count:
        raise FigureError(
            f"the DRC report lists {listed} violations, the route metrics {count}")
    return count


def worst_slacks(log_path):
    found = {}
    for line in read_text(log_path, "timing log").splitlines():
        match = SLACK_LINE.match(line)
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise FigureError(f"{log_path} gives the worst {kind} slack twice")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FigureError(f"{log_path} gives no number for the worst {kind} slack: {text}")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FigureError(f"{log_path} gives no worst {kind} slack")
    return found["max"], found["min"]


def figures(metrics_path, drc_path, timing_logs):
    if not timing_logs:
        raise FigureError("no corner was timed")
    corners = {}
    for corner, path in timing_logs:
        corners[corner] = worst_slacks(path)
    violations = route_violations(metrics_path, drc_path)
    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return violations, setup, hold, corners


def corner_log(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=LOG, got {text}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the sequencer flow's figures.")
    parser.add_argument("--metrics", required=True, help="detailed route metrics (JSON)")
    parser.add_argument("--drc", required=True, help="detailed route DRC report")
    parser.add_argument("--timing", type=corner_log, action="append", default=[],
                        metavar="CORNER=LOG", help="timing log of one corner")
    arguments = parser.parse_args(argv)

    try:
        violations, setup, hold, corners = figures(
            arguments.metrics, arguments.drc, arguments.timing)
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the corners, then the figures
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"flow: {corner} corner: worst setup slack {corner_setup:.4f} ns, "
              f"worst hold slack {corner_hold:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
