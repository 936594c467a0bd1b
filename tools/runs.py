"""Figures printed in the run folders of `signoff sim`."""

import math
import re


class RunError(Exception):
    """A run folder or log that a table cannot be built from."""


def bench_runs(out, bench):
    """{run name: folder} of one bench under a `signoff sim --out` folder."""
    folder = out / "spec" / bench
    runs = {path.name: path for path in sorted(folder.glob("*")) if path.is_dir()}
    if not runs:
        raise RunError(f"{out}: no runs of the {bench} testbench")
    return runs


def read(path):
    try:
        return path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise RunError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: cannot read ({error})") from None


def printed(path, name):
    """The one number that a log holds as `name = number`."""
    text = read(path)
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(matches) != 1:
        raise RunError(f"{path}: {name} printed {len(matches)} times, expected once")
    try:
        value = float(matches[0])
    except ValueError:
        raise RunError(f"{path}: {name} = {matches[0]} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{path}: {name} is {value}")
    return value


def number(text, folder):
    """A parameter's value as a run folder's name gives it."""
    try:
        return float(text)
    except ValueError:
        raise RunError(f"{folder}: {text!r} in its name is not a number") from None


def number_list(text):
    """Numbers with commas between them, as `signoff sim --at` takes them."""
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise ValueError(f"{text!r} is not a list of numbers") from None
    if len(set(values)) != len(values):
        raise ValueError(f"{text!r} names a value twice")
    return values
