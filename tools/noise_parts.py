#!/usr/bin/env python3
"""Largest groups of noise sources in an ngspice noise summary."""

import math
import os
import re
import sys

TOTAL = "onoise_total"
LINE = re.compile(r"^(\S+) = (\S+)$")


class SummaryError(Exception):
    """A noise summary that cannot be read."""


def read_summary(path):
    """{vector name: value} of a file written by `print all > FILE` in the noise2 plot."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except FileNotFoundError:
        raise SummaryError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SummaryError(f"{path}: cannot read ({error})") from None
    values = {}
    for number, line in enumerate(lines, 1):
        match = LINE.match(line)
        if not match:
            raise SummaryError(f"{path}: line {number} is not 'name = value': {line[:60]!r}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise SummaryError(f"{path}: line {number} has no number: {line[:60]!r}") from None
    if TOTAL not in values:
        raise SummaryError(f"{path}: no onoise_total, so this is not a noise2 summary")
    return values


def _extends(name, total):
    return name.startswith(total + "_") or name.startswith(total + ".")


def element_totals(values):
    """Each element's own total. A part extends its total's name (rbody_thermal, msky130_fd_pr__nfet_01v8.1overf).

    ngspice joins resistors' names to onoise_total with '_' and transistors' with '.'.
    """
    names = {name[len(TOTAL) + 1:]: name for name in values if _extends(name, TOTAL)}
    totals = {name: values[full] for name, full in names.items() if any(_extends(other, name) for other in names)}
    # An element with a single source has no parts and is its own total
    for name, full in names.items():
        if name not in totals and not any(_extends(name, total) for total in totals):
            totals[name] = values[full]
    return totals


def group_of(element):
    """xdut.xcore.xs1.xa.xr for r.xdut.xcore.xs1.xa.xr4.rbody: the device, less its number and the kit's inner element."""
    tokens = element.split(".")
    path = tokens[1:-1] if len(tokens) > 2 else tokens[1:] or tokens
    return ".".join(path[:-1] + [re.sub(r"\d+$", "", path[-1])])


def largest(values, count):
    powers = {}
    for element, rms in element_totals(values).items():
        group = group_of(element)
        powers[group] = powers.get(group, 0.0) + rms * rms
    total = values[TOTAL] ** 2
    ranked = sorted(powers.items(), key=lambda item: item[1], reverse=True)[:count]
    return [(group, math.sqrt(power), power / total) for group, power in ranked]


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = arguments[0] if arguments else os.path.join(directory, "noise_parts.txt")
    try:
        groups = largest(read_summary(path), 5)
    except SummaryError as error:
        print(f"noise_parts.py: error: {error}", file=sys.stderr)
        return 1
    for rank, (group, rms, share) in enumerate(groups, 1):
        print(f"largest noise {rank}: {group}, {rms * 1e6:.2f} uV rms, {share * 100:.1f}% of the power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
