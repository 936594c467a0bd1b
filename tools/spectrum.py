"""Waveform reading and coherent DFT shared by the measurement scripts."""

import argparse
import math
import os
import sys

import numpy as np

STEP_TOLERANCE = 0.01
BIN_TOLERANCE = 1e-3


class WaveformError(Exception):
    """A waveform file or window that a measurement cannot use."""


class Parser(argparse.ArgumentParser):
    """Argument parser that reports a usage error on one line."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def default_path(name):
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise WaveformError(f"no waveform file given and SIGNOFF_DIR is not set (expected {name})")
    return os.path.join(directory, name)


def read_waveform(path):
    """Read a two-column ngspice wrdata file and return (time, value) arrays."""
    time, (value,) = read_waveforms(path, 1)
    return time, value


def read_waveforms(path, count):
    """Read an ngspice wrdata file of `count` vectors and return (time, list of value arrays).

    The deck must write it after `set wr_singlescale`, `set wr_vecnames` and `linearize`,
    so the file holds one header line of names and then rows of time and values.
    """
    data = read_table(path, count + 1, 2)
    time = data[:, 0]

    # Uniform time step
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise WaveformError(
            f"{path}: time step is not uniform (from {steps.min():.4g} to {steps.max():.4g} s), "
            "linearize the vector before wrdata")
    return time, [data[:, column] for column in range(1, count + 1)]


def read_table(path, columns, least_rows):
    """Read a wrdata file of exactly `columns` columns under one header line, as an array of rows."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: file is empty")

    # Header of vector names
    number, header = numbered[0]
    if _numeric(header):
        raise WaveformError(f"{path}: line {number} is data, expected a header of vector names")
    if len(header) != columns:
        raise WaveformError(
            f"{path}: header names {len(header)} columns, expected the scale and {columns - 1} vectors")

    # Rows of numbers
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != columns:
            raise WaveformError(f"{path}: line {number} has {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not numeric") from None
    if len(rows) < least_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, the file needs at least {least_rows}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: file contains nan or inf")
    return data


def _numeric(fields):
    try:
        for field in fields:
            float(field)
    except ValueError:
        return False
    return True


def whole(count, what):
    """Round a count that must be an integer, or raise."""
    if not math.isfinite(count):
        raise WaveformError(f"{what} is {count}")
    nearest = round(count)
    if nearest < 1 or abs(count - nearest) > BIN_TOLERANCE:
        raise WaveformError(f"{what} is {count:.6g}, not a whole number, so the window is not coherent")
    return int(nearest)


def coherent_window(time, value, frequency, periods):
    """Return the first `periods` periods of `frequency` as (samples, step).

    The window starts at the first sample and ends one step before the next period begins.
    A record shorter than the window raises, so a truncated simulation cannot pass.
    """
    if not (frequency > 0 and math.isfinite(frequency)) or periods < 1:
        raise WaveformError("tone frequency and period count must be positive")
    step = (time[-1] - time[0]) / (len(time) - 1)
    length = whole(periods / (frequency * step), f"{periods} periods of {frequency:g} Hz in samples")
    if len(value) < length:
        raise WaveformError(
            f"record holds {len(value)} samples ({len(value) * step:.6g} s), "
            f"{periods} periods of {frequency:g} Hz need {length}")
    return value[:length], step


def amplitudes(samples):
    """Peak amplitude of every DFT bin from DC to Nyquist, with no window function."""
    spectrum = np.abs(np.fft.rfft(samples)) / len(samples)
    spectrum[1:] *= 2
    if len(samples) % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def tone_bin(frequency, samples, step):
    """Bin of a tone that must complete a whole number of periods in the window."""
    index = whole(frequency * len(samples) * step, f"{frequency:g} Hz in DFT bins")
    if index > len(samples) // 2:
        raise WaveformError(f"{frequency:g} Hz is above the Nyquist frequency of the record")
    return index


def decibels(ratio):
    if not ratio > 0 or math.isinf(ratio):
        raise WaveformError(f"amplitude ratio {ratio:g} has no finite value in dB")
    return 20 * math.log10(ratio)


def report(figures):
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


def run(prog, path, default_name, measure):
    """Print the figures that measure(path) gives, or one error line and exit code 1 for a bad waveform."""
    try:
        figures = measure(path or default_path(default_name))
    except WaveformError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0
