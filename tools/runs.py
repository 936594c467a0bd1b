"""Figures printed in the run folders of `signoff sim`."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import model_fit  # noqa: E402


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
    try:
        return model_fit.printed_value(read(path), name)
    except model_fit.MeasurementError as error:
        raise RunError(f"{path}: {error}") from None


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
