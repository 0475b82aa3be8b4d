#!/usr/bin/env python3
import argparse
import re
import sys

UNITS_LINE = re.compile(r"^\s*time\s+(\S+)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type:\s*(max|min)\s*$", re.MULTILINE)
CORNER = re.compile(r"^Corner:\s*(\S+)\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"^violation type:\s*\S")
SLACK_STEP_NS = 1e-4  # last printed digit


class ReportError(Exception):
    pass


# TIMING

def path_slacks(text):
    units = UNITS_LINE.findall(text)
    if units != ["1ns"]:
        raise ReportError(f"time unit {units or 'missing'}, expected one line 'time 1ns'")

    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise ReportError("no timing paths")

    paths = []
    for block in blocks:
        path_type = PATH_TYPE.findall(block)
        corner = CORNER.findall(block)
        slack = SLACK.findall(block)
        if len(path_type) != 1 or len(corner) != 1 or len(slack) != 1:
            raise ReportError(f"a path without exactly one path type, corner and slack:\nStartpoint:{block[:300]}")

        value, state = float(slack[0][0]), slack[0][1]
        if (state == "MET" and value < 0) or (state == "VIOLATED" and value > 0):
            raise ReportError(f"slack {value} marked {state}")

        # A violation printed as -0.0000 is kept below zero, so that it can never read as met.
        if state == "VIOLATED":
            value = min(value, -SLACK_STEP_NS)
        paths.append((corner[0], path_type[0], value))
    return paths


def worst_slacks(text, corners):
    paths = path_slacks(text)
    worst = {}
    for corner, path_type, value in paths:
        if corner not in corners:
            raise ReportError(f"a path at corner {corner}, which is not one of {', '.join(corners)}")
        key = (corner, path_type)
        worst[key] = min(value, worst.get(key, value))

    missing = [f"{path_type} at {corner}" for corner in corners for path_type in ("max", "min") if (corner, path_type) not in worst]
    if missing:
        raise ReportError(f"no {', '.join(missing)} paths")
    return {
        "setup_slack_ns": min(worst[(corner, "max")] for corner in corners),
        "hold_slack_ns": min(worst[(corner, "min")] for corner in corners),
    }


# ROUTING

def route_violations(text):
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if VIOLATION.match(line):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise ReportError(f"line {number} is not part of a violation: {line!r}")
    return count


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="flow_figures.py", description="worst slacks and routing violations from the OpenROAD flow's reports"
    )
    parser.add_argument("--timing", required=True, help="report_checks output for max and min paths at each corner")
    parser.add_argument("--drc", required=True, help="the detailed router's violation report")
    parser.add_argument("--corners", required=True, help="comma-separated corners that must all be present")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners:
        parser.error("--corners names no corner")

    try:
        figures = worst_slacks(read(args.timing), corners)
        figures["route_violations"] = route_violations(read(args.drc))
    except ReportError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
