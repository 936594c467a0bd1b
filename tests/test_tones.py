"""Selectivity script on two tones of known size."""

import math
import os

import pytest

from conftest import CASES

PASS = 50e3
STOP = 2e6
PERIODS = 2
DURATION = PERIODS / PASS


@pytest.mark.parametrize("pass_volts, stop_volts", [(0.1, 0.005), (0.005, 0.1)])
def test_known_selectivity(make_wave, run_tool, pass_volts, stop_volts):
    path = make_wave([(PASS, pass_volts), (STOP, stop_volts)], DURATION, offset=0.01)
    result = run_tool("tones.py", path, "--pass", PASS, "--stop", STOP, "--periods", PERIODS)
    assert result.code == 0, result.stderr
    assert result.figures["pass_mv"] == pytest.approx(pass_volts * 1e3, rel=1e-3)
    assert result.figures["stop_mv"] == pytest.approx(stop_volts * 1e3, rel=1e-3)
    expected = 20 * math.log10(pass_volts / stop_volts)
    assert result.figures["selectivity_db"] == pytest.approx(expected, abs=0.1)


def test_swapped_pair_is_caught(make_wave, run_tool):
    path = make_wave([(PASS, 0.1), (STOP, 0.005)], DURATION)
    result = run_tool("tones.py", path, "--pass", STOP, "--stop", PASS, "--periods", 80)
    assert result.figures["pass_mv"] == pytest.approx(5.0, rel=1e-3)
    assert result.figures["selectivity_db"] == pytest.approx(-26.02, abs=0.1)


def test_incoherent_stop_tone_fails(make_wave, run_tool):
    path = make_wave([(PASS, 0.1), (2.01e6, 0.005)], DURATION)
    result = run_tool("tones.py", path, "--pass", PASS, "--stop", 2.01e6, "--periods", 1)
    assert result.failed_cleanly(), result.stderr
    assert "not coherent" in result.stderr


@pytest.mark.parametrize("stop_hz", [PASS, 60e6])
def test_unusable_stop_tone_fails(make_wave, run_tool, stop_hz):
    path = make_wave([(PASS, 0.1)], DURATION)
    result = run_tool("tones.py", path, "--pass", PASS, "--stop", stop_hz, "--periods", PERIODS)
    assert result.failed_cleanly(), result.stderr


def test_truncated_case_fails(run_tool):
    result = run_tool("tones.py", CASES / "truncated_wave.txt", "--pass", PASS, "--stop", 200e3,
                      "--periods", 3)
    assert result.failed_cleanly(), result.stderr
    assert "need 60" in result.stderr


def test_garbled_case_fails(run_tool):
    result = run_tool("tones.py", CASES / "garbled_wave.txt", "--pass", PASS, "--stop", 200e3,
                      "--periods", 1)
    assert result.failed_cleanly(), result.stderr


def test_missing_file_fails(tmp_path, run_tool):
    result = run_tool("tones.py", tmp_path / "absent.txt", "--pass", PASS, "--stop", STOP,
                      "--periods", PERIODS)
    assert result.failed_cleanly(), result.stderr


def test_default_file(make_wave, run_tool, tmp_path):
    make_wave([(PASS, 0.1), (STOP, 0.01)], DURATION, name="function_wave.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_tool("tones.py", "--pass", PASS, "--stop", STOP, "--periods", PERIODS,
                      env=environment)
    assert result.figures["selectivity_db"] == pytest.approx(20.0, abs=0.1)
