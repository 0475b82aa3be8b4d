#!/usr/bin/env python3
import argparse
import re
import sys

UNITS_LINE = re.compile(r"^\s*time\s+(\S+)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type:\s*(max|min)\s*$", re.MULTILINE)
CORNER = re.compile(r"^Corner:\s*(\S+)\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
ENDS = re.compile(r"\A[ \t]*(\S+)\s*(\([^()]*\))?[ \t]*\nEndpoint:[ \t]*(\S+)\s*(\([^()]*\))?[ \t]*\n")
REGISTER = re.compile(r"\(\w+ edge-triggered flip-flop clocked by \S+\)")
INPUT_PORT = re.compile(r"\(input port clocked by \S+\)")
VIOLATION = re.compile(r"^violation type:\s*\S")
SLACK_STEP_NS = 1e-4  # last printed digit
SETUP_HOLD = {"max": "setup", "min": "hold"}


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
        ends = ENDS.match(block)
        path_type = PATH_TYPE.findall(block)
        corner = CORNER.findall(block)
        slack = SLACK.findall(block)
        if not ends or len(path_type) != 1 or len(corner) != 1 or len(slack) != 1:
            raise ReportError(
                f"a path without its endpoint or exactly one path type, corner and slack:\nStartpoint:{block[:300]}"
            )

        value, state = float(slack[0][0]), slack[0][1]
        if (state == "MET" and value < 0) or (state == "VIOLATED" and value > 0):
            raise ReportError(f"slack {value} marked {state}")

        # A violation printed as -0.0000 is kept below zero, so that it can never read as met.
        if state == "VIOLATED":
            value = min(value, -SLACK_STEP_NS)

        start, start_kind, _, end_kind = ends.groups()
        if REGISTER.fullmatch(start_kind or "") and REGISTER.fullmatch(end_kind or ""):
            source = "register"
        elif INPUT_PORT.fullmatch(start_kind or ""):
            source = start
        else:
            source = None
        paths.append({"corner": corner[0], "type": path_type[0], "slack": value, "source": source})
    return paths


def worst_slacks(text, corners, inputs=()):
    worst = {}
    for path in path_slacks(text):
        if path["corner"] not in corners:
            raise ReportError(f"a path at corner {path['corner']}, which is not one of {', '.join(corners)}")
        for source in (None, path["source"]):
            key = (source, path["corner"], path["type"])
            worst[key] = min(path["slack"], worst.get(key, path["slack"]))

    sources = [None, *inputs, "register"]
    missing = [
        f"{source + ' ' if source else ''}{path_type} at {corner}"
        for source in sources
        for corner in corners
        for path_type in SETUP_HOLD
        if (source, corner, path_type) not in worst
    ]
    if missing:
        raise ReportError(f"no {', '.join(missing)} paths")

    figures = {
        f"{check}_slack_ns": min(worst[(None, corner, path_type)] for corner in corners)
        for path_type, check in SETUP_HOLD.items()
    }
    for source in sources[1:]:
        for corner in corners:
            for path_type, check in SETUP_HOLD.items():
                figures[f"{source}_{check}_slack_{corner}_ns"] = worst[(source, corner, path_type)]
    return figures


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
    parser.add_argument("--inputs", default="", help="comma-separated input ports whose worst paths are given at each corner")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    if not corners:
        parser.error("--corners names no corner")

    try:
        figures = worst_slacks(read(args.timing), corners, [port for port in args.inputs.split(",") if port])
        figures["route_violations"] = route_violations(read(args.drc))
    except ReportError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
