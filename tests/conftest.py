"""Synthetic ngspice waveforms and a runner for the measurement scripts."""

import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(TOOLS))
sys.path.insert(0, str(MODEL))

STEP = 10e-9


def write_wrdata(path, time, *values, names=("v(outp)-v(outn)",), scale="time"):
    """Write a file the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    assert len(values) == len(names)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in (scale, *names)) + "\n")
        for row in zip(time, *values):
            handle.write(f" {row[0]:.8e}" + "".join(f" {sample: .8e}" for sample in row[1:]) + " \n")


@pytest.fixture
def make_wave(tmp_path):
    """Write a sum of sines (frequency in Hz, peak in V) sampled every STEP."""

    def make(tones, duration, offset=0.0, start=0.0, name="wave.txt", endpoint=True):
        count = int(round(duration / STEP)) + (1 if endpoint else 0)
        time = start + STEP * np.arange(count)
        value = np.full(count, offset)
        for frequency, peak in tones:
            value += peak * np.sin(2 * np.pi * frequency * (time - start) + 0.3)
        path = tmp_path / name
        write_wrdata(path, time, value)
        return path

    return make


class Result:
    def __init__(self, completed):
        self.code = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.figures = {}
        for line in completed.stdout.splitlines():
            match = re.fullmatch(r"([a-z_]+) = (\S+)", line)
            assert match, f"stdout line is not 'name = number': {line!r}"
            self.figures[match[1]] = float(match[2])

    def failed_cleanly(self):
        """Non-zero exit, nothing on stdout and a one-line error on stderr."""
        lines = self.stderr.strip().splitlines()
        return self.code != 0 and self.stdout == "" and len(lines) == 1 and "error" in lines[0]


@pytest.fixture
def run_tool():
    def run(script, *arguments, env=None):
        completed = subprocess.run(
            [sys.executable, str(TOOLS / script), *map(str, arguments)],
            capture_output=True, text=True, env=env, timeout=60, check=False)
        return Result(completed)

    return run
