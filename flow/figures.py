#!/usr/bin/env python3
"""Sign-off figures of the routed sequencer from the flow's raw readings."""

import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")
SLACKS = [f"{check}_{corner}_ns" for check in ("setup", "hold") for corner in CORNERS]
COUNTS = ["drc_violations", "antenna_violations"]
READINGS = SLACKS + COUNTS + ["leakage_w"]

# OpenSTA reports a slack of about 1e30 where no path is checked
LARGEST_SLACK_NS = 1e6


class ReadingError(Exception):
    pass


def read_readings(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReadingError(f"{path}: {error}") from None

    readings = {}
    for number, line in enumerate(lines, 1):
        match = re.fullmatch(r"([a-z_]+) = (\S+)", line)
        if not match:
            raise ReadingError(f"{path}:{number}: not 'name = value': {line!r}")
        name, text = match.groups()
        if name not in READINGS:
            raise ReadingError(f"{path}:{number}: unknown reading {name}")
        if name in readings:
            raise ReadingError(f"{path}:{number}: {name} given twice")
        readings[name] = parse_value(name, text, f"{path}:{number}")

    missing = [name for name in READINGS if name not in readings]
    if missing:
        raise ReadingError(f"{path}: missing {', '.join(missing)}")
    return readings


def parse_value(name, text, where):
    if name in COUNTS:
        if not text.isdigit():
            raise ReadingError(f"{where}: {name} is not a count: {text!r}")
        return int(text)

    try:
        value = float(text)
    except ValueError:
        raise ReadingError(f"{where}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReadingError(f"{where}: {name} is {text}")
    if name in SLACKS and abs(value) >= LARGEST_SLACK_NS:
        raise ReadingError(f"{where}: {name} is {text}, so no path was checked")
    if name == "leakage_w" and value <= 0:
        raise ReadingError(f"{where}: {name} is {text}, so no cell was modelled")
    return value


def figures(readings, volts):
    leakage_nw = readings["leakage_w"] * 1e9
    return {
        "setup_slack_ns": min(readings[f"setup_{corner}_ns"] for corner in CORNERS),
        "hold_slack_ns": min(readings[f"hold_{corner}_ns"] for corner in CORNERS),
        "route_violations": sum(readings[name] for name in COUNTS),
        "leakage_nw": leakage_nw,
        "leakage_na": leakage_nw / volts,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="figures.py", description=__doc__)
    parser.add_argument("file", help="readings written by routed.tcl and leakage.tcl")
    parser.add_argument("--volts", type=float, required=True,
                        help="supply of the leakage library")
    arguments = parser.parse_args(argv)
    if not arguments.volts > 0:
        print(f"{parser.prog}: error: --volts must be positive", file=sys.stderr)
        return 1

    try:
        results = figures(read_readings(arguments.file), arguments.volts)
    except ReadingError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {results['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.3f}")
    print(f"route_violations = {results['route_violations']}")
    print(f"leakage_nw = {results['leakage_nw']:.4g}")
    print(f"leakage_na = {results['leakage_na']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
