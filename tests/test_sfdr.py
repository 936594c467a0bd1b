"""SFDR script on tones with known spurs."""

import math
import os

import pytest

from conftest import CASES

TONE = 50e3
PERIODS = 5
DURATION = PERIODS / TONE


def decibels(ratio):
    return 20 * math.log10(ratio)


def test_known_spur(make_wave, run_tool):
    path = make_wave([(TONE, 0.1), (3 * TONE, 0.001)], DURATION, offset=0.9)
    result = run_tool("sfdr.py", path, "--tone", TONE, "--periods", PERIODS)
    assert result.code == 0, result.stderr
    assert result.figures["sfdr_db"] == pytest.approx(40.0, abs=0.1)
    assert result.figures["fundamental_mv"] == pytest.approx(100.0, rel=1e-3)
    assert result.figures["spur_hz"] == pytest.approx(150e3)


@pytest.mark.parametrize("spur_hz", [2 * TONE, 200e3, 2.8e6])
def test_spur_in_other_bins(make_wave, run_tool, spur_hz):
    path = make_wave([(TONE, 0.1), (spur_hz, 0.001)], DURATION)
    result = run_tool("sfdr.py", path, "--tone", TONE, "--periods", PERIODS)
    assert result.figures["sfdr_db"] == pytest.approx(40.0, abs=0.1)
    assert result.figures["spur_hz"] == pytest.approx(spur_hz)


@pytest.mark.parametrize("first, second, worst_hz", [
    (0.001, 0.003, 150e3),
    (0.003, 0.001, 100e3),
])
def test_worst_of_two_spurs(make_wave, run_tool, first, second, worst_hz):
    path = make_wave([(TONE, 0.1), (100e3, first), (150e3, second)], DURATION)
    result = run_tool("sfdr.py", path, "--tone", TONE, "--periods", PERIODS)
    assert result.figures["sfdr_db"] == pytest.approx(decibels(0.1 / 0.003), abs=0.1)
    assert result.figures["spur_hz"] == pytest.approx(worst_hz)


@pytest.mark.parametrize("fundamental, spur, expected_db", [
    (0.2, 0.001, decibels(200)),
    (0.1, 0.002, decibels(50)),
    (0.001, 0.01, -20.0),
])
def test_amplitude_and_sign(make_wave, run_tool, fundamental, spur, expected_db):
    path = make_wave([(TONE, fundamental), (3 * TONE, spur)], DURATION)
    result = run_tool("sfdr.py", path, "--tone", TONE, "--periods", PERIODS)
    assert result.figures["sfdr_db"] == pytest.approx(expected_db, abs=0.1)
    assert result.figures["fundamental_mv"] == pytest.approx(fundamental * 1e3, rel=1e-3)


def test_window_starts_at_first_sample(make_wave, run_tool):
    path = make_wave([(TONE, 0.1), (3 * TONE, 0.001)], 2 * DURATION + 3e-6, start=20e-6)
    result = run_tool("sfdr.py", path, "--tone", TONE, "--periods", PERIODS)
    assert result.figures["sfdr_db"] == pytest.approx(40.0, abs=0.1)


def test_truncated_synthetic_fails(make_wave, run_tool):
    path = make_wave([(TONE, 0.1), (3 * TONE, 0.001)], 0.98 * DURATION)
    result = run_tool("sfdr.py", path, "--tone", TONE, "--periods", PERIODS)
    assert result.failed_cleanly(), result.stderr
    assert "need 10000" in result.stderr


def test_truncated_case_fails(run_tool):
    result = run_tool("sfdr.py", CASES / "truncated_wave.txt", "--tone", TONE, "--periods", 3)
    assert result.failed_cleanly(), result.stderr
    assert "need 60" in result.stderr


def test_garbled_case_fails(run_tool):
    result = run_tool("sfdr.py", CASES / "garbled_wave.txt", "--tone", TONE, "--periods", 1)
    assert result.failed_cleanly(), result.stderr
    assert "line 5" in result.stderr


def test_missing_file_fails(tmp_path, run_tool):
    result = run_tool("sfdr.py", tmp_path / "absent.txt", "--tone", TONE, "--periods", PERIODS)
    assert result.failed_cleanly(), result.stderr
    assert "not found" in result.stderr


def test_incoherent_tone_fails(make_wave, run_tool):
    path = make_wave([(TONE, 0.1)], DURATION)
    result = run_tool("sfdr.py", path, "--tone", 33e3, "--periods", 3)
    assert result.failed_cleanly(), result.stderr


def test_bad_arguments_fail(make_wave, run_tool):
    path = make_wave([(TONE, 0.1)], DURATION)
    result = run_tool("sfdr.py", path, "--tone", TONE, "--periods", "five")
    assert result.failed_cleanly(), result.stderr


def test_default_file(make_wave, run_tool, tmp_path):
    make_wave([(TONE, 0.1), (3 * TONE, 0.001)], DURATION, name="sfdr_wave.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_tool("sfdr.py", "--tone", TONE, "--periods", PERIODS, env=environment)
    assert result.figures["sfdr_db"] == pytest.approx(40.0, abs=0.1)

    environment.pop("SIGNOFF_DIR")
    result = run_tool("sfdr.py", "--tone", TONE, "--periods", PERIODS, env=environment)
    assert result.failed_cleanly(), result.stderr


# 2 Mb/s mode: 100 kHz over two periods, as the wide configuration reads it
WIDE_TONE = 100e3
WIDE_PERIODS = 2


@pytest.mark.parametrize("spur_hz", [3 * WIDE_TONE, 200e3, 2.8e6])
def test_wide_tone(make_wave, run_tool, spur_hz):
    path = make_wave([(WIDE_TONE, 0.1), (spur_hz, 0.002)], WIDE_PERIODS / WIDE_TONE, offset=0.9)
    result = run_tool("sfdr.py", path, "--tone", WIDE_TONE, "--periods", WIDE_PERIODS)
    assert result.code == 0, result.stderr
    assert result.figures["sfdr_db"] == pytest.approx(decibels(50), abs=0.1)
    assert result.figures["fundamental_mv"] == pytest.approx(100.0, rel=1e-3)
    assert result.figures["spur_hz"] == pytest.approx(spur_hz)


# A deck left at 50 kHz under a post set for 100 kHz: its second harmonic is read as the fundamental
def test_tone_at_half_the_given_frequency_reads_negative(make_wave, run_tool):
    path = make_wave([(WIDE_TONE / 2, 0.1), (WIDE_TONE, 0.001)], WIDE_PERIODS / WIDE_TONE)
    result = run_tool("sfdr.py", path, "--tone", WIDE_TONE, "--periods", WIDE_PERIODS)
    assert result.code == 0, result.stderr
    assert result.figures["sfdr_db"] == pytest.approx(-40.0, abs=0.1)
    assert result.figures["spur_hz"] == pytest.approx(WIDE_TONE / 2)


def test_wide_record_too_short_fails(make_wave, run_tool):
    path = make_wave([(WIDE_TONE, 0.1)], 0.9 * WIDE_PERIODS / WIDE_TONE)
    result = run_tool("sfdr.py", path, "--tone", WIDE_TONE, "--periods", WIDE_PERIODS)
    assert result.failed_cleanly(), result.stderr
    assert "need 2000" in result.stderr
