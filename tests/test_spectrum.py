"""Waveform reading and coherent windows."""

import numpy as np
import pytest

import spectrum
from conftest import CASES, STEP, write_wrdata


def test_reads_ngspice_layout(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(
        " time            v(b)           \n"
        " 0.00000000e+00  0.00000000e+00 \n"
        " 1.00000000e-08  1.72220652e-06 \n"
        " 2.00000000e-08 -3.14158596e-04 \n")
    time, value = spectrum.read_waveform(path)
    assert time == pytest.approx([0.0, 1e-8, 2e-8])
    assert value == pytest.approx([0.0, 1.72220652e-06, -3.14158596e-04])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v(b)\n", "at least 2"),
    (" 0.0 1.0\n 1e-8 2.0\n", "header"),
    (" time v(a) v(b)\n 0.0 1.0 2.0\n 1e-8 1.0 2.0\n", "header"),
    (" time v(b)\n 0.0 1.0\n 1e-8 1.0 5.0\n", "line 3 has 3 columns"),
    (" time v(b)\n 0.0 1.0\n 1e-8\n", "line 3 has 1 columns"),
    (" time v(b)\n 0.0 1.0\n 1e-8 abc\n", "line 3 is not numeric"),
    (" time v(b)\n 0.0 1.0\n 1e-8 nan\n", "nan"),
    (" time v(b)\n 0.0 1.0\n 1e-8 1.0\n 3e-8 1.0\n", "not uniform"),
    (" time v(b)\n 0.0 1.0\n 0.0 1.0\n", "not uniform"),
])
def test_bad_files_raise(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(spectrum.WaveformError, match=message):
        spectrum.read_waveform(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(spectrum.WaveformError, match="not found"):
        spectrum.read_waveform(tmp_path / "absent.txt")


def test_garbled_case_raises():
    with pytest.raises(spectrum.WaveformError, match="line 5 is not numeric"):
        spectrum.read_waveform(CASES / "garbled_wave.txt")


def test_window_is_exactly_the_periods(tmp_path):
    time = 2e-6 + STEP * np.arange(5001)
    value = np.sin(2 * np.pi * 50e3 * time)
    path = tmp_path / "wave.txt"
    write_wrdata(path, time, value)
    samples, step = spectrum.coherent_window(*spectrum.read_waveform(path), 50e3, 2)
    assert len(samples) == 4000
    assert step == pytest.approx(STEP)


def test_truncated_case_raises():
    time, value = spectrum.read_waveform(CASES / "truncated_wave.txt")
    assert len(spectrum.coherent_window(time, value, 50e3, 2)[0]) == 40
    with pytest.raises(spectrum.WaveformError, match="need 60"):
        spectrum.coherent_window(time, value, 50e3, 3)


def test_window_one_sample_short_raises():
    time = STEP * np.arange(3999)
    with pytest.raises(spectrum.WaveformError, match="3999 samples"):
        spectrum.coherent_window(time, np.zeros_like(time), 50e3, 2)


def test_incoherent_tone_raises():
    time = STEP * np.arange(10001)
    with pytest.raises(spectrum.WaveformError, match="not coherent"):
        spectrum.coherent_window(time, np.zeros_like(time), 33e3, 3)


def test_amplitudes_are_peak_values():
    count = 1000
    index = np.arange(count)
    samples = 0.25 + 0.1 * np.cos(2 * np.pi * 7 * index / count + 1.0) + 0.02 * (-1.0) ** index
    levels = spectrum.amplitudes(samples)
    assert levels[0] == pytest.approx(0.25)
    assert levels[7] == pytest.approx(0.1)
    assert levels[count // 2] == pytest.approx(0.02)
    assert np.delete(levels, [0, 7, count // 2]).max() < 1e-12
