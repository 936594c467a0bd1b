"""SAR droop script on synthetic sampled tones."""

import numpy as np
import pytest

from conftest import CASES, write_wrdata

TONE = 400e3
VPP = 0.2
SAMPLE_RATE = 4e6
PERIODS = 2
STEP = 1e-9
EDGE = 4e-9
GAP = 1e-9
SETTLE_TAU = 5e-9
SUPPLY = 1.8


def sampled_wave(path, gain_db, shift=0.0, duty=0.5, offset=0.0, periods=PERIODS, clock_swing=SUPPLY, injection=0.0,
                 tone_hz=TONE, rate=SAMPLE_RATE, settle_tau=SETTLE_TAU):
    """Write a capacitor voltage that tracks a tone while the clock is high and then resets.

    The clock is high from shift + k T to shift + (k + duty) T, with linear edges centred there.
    During track the capacitor settles from the reset level to the tone, it holds its value
    for GAP after track ends, and then sits at the reset level. From the start of the falling edge
    on, the held value is off by `injection` times the tone, as a track gate's charge injection is.
    """
    period = 1 / rate
    time = 10e-6 + STEP * np.arange(int(round(periods / tone_hz / STEP)) + 1)
    peak = 10 ** (gain_db / 20) * VPP / 2

    def tone(moment):
        return offset + peak * np.sin(2 * np.pi * tone_hz * (moment - time[0]) + 0.7)

    # Clock as a piecewise-linear trace
    cycles = np.arange(-1, int(np.ceil((time[-1] - time[0]) / period)) + 2)
    rises = time[0] + shift + cycles * period
    falls = rises + duty * period
    corners = np.sort(np.concatenate([rises - EDGE / 2, rises + EDGE / 2, falls - EDGE / 2, falls + EDGE / 2]))
    levels = np.tile([0.0, clock_swing, clock_swing, 0.0], len(cycles))
    clock = np.interp(time, corners, levels)

    # Capacitor voltage in each cycle
    index = np.searchsorted(rises, time, side="right") - 1
    since_rise = time - rises[index]
    fall = falls[index]
    value = np.where(time <= fall, offset + (tone(time) - offset) * (1 - np.exp(-since_rise / settle_tau)),
                     np.where(time <= fall + GAP, tone(fall), offset))
    edge = (time > fall - EDGE / 2 + STEP / 2) & (time <= fall + GAP)
    value = np.where(edge, value + injection * (tone(fall) - offset), value)

    write_wrdata(path, time, value, clock, names=("vsample", "clock"))
    return path


def ac_file(path, gain_db, frequency=TONE):
    write_wrdata(path, [frequency], [gain_db], names=("ac_gain_db",), scale="frequency")
    return path


def run_sar(run_tool, wave, *extra):
    return run_tool("sar.py", wave, "--tone", TONE, "--vpp", VPP, "--periods", PERIODS, *extra)


@pytest.mark.parametrize("gain_db", [-5.0, 0.0, 6.0])
def test_known_sampled_gain(tmp_path, run_tool, gain_db):
    wave = sampled_wave(tmp_path / "sar_wave.txt", gain_db, offset=0.01)
    ac_file(tmp_path / "sar_ac.txt", gain_db + 1.5)
    result = run_sar(run_tool, wave)
    assert result.code == 0, result.stderr
    assert result.figures["sampled_gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert result.figures["droop_signed_db"] == pytest.approx(1.5, abs=0.01)


# Mid-period falls in the reset phase in every case, so a fixed offset would read the common mode
@pytest.mark.parametrize("shift, duty", [(0.6 / SAMPLE_RATE, 0.5), (0.1 / SAMPLE_RATE, 0.3),
                                         (0.6 / SAMPLE_RATE, 0.7)])
def test_end_of_track_follows_the_clock(tmp_path, run_tool, shift, duty):
    wave = sampled_wave(tmp_path / "sar_wave.txt", -2.0, shift=shift, duty=duty)
    ac_file(tmp_path / "sar_ac.txt", -1.0)
    result = run_sar(run_tool, wave)
    assert result.code == 0, result.stderr
    assert result.figures["sampled_gain_db"] == pytest.approx(-2.0, abs=0.01)


# A 12% injection step during the edge would read as +1 dB if the sample were taken on the edge
def test_sample_precedes_the_gate_edge(tmp_path, run_tool):
    wave = sampled_wave(tmp_path / "sar_wave.txt", -2.0, injection=0.12)
    ac_file(tmp_path / "sar_ac.txt", -2.0)
    result = run_sar(run_tool, wave)
    assert result.code == 0, result.stderr
    assert result.figures["sampled_gain_db"] == pytest.approx(-2.0, abs=0.01)


@pytest.mark.parametrize("ac_db, droop", [(-1.0, 2.0), (-5.0, -2.0)])
def test_droop_sign(tmp_path, run_tool, ac_db, droop):
    wave = sampled_wave(tmp_path / "sar_wave.txt", -3.0)
    ac_file(tmp_path / "sar_ac.txt", ac_db)
    result = run_sar(run_tool, wave)
    assert result.figures["droop_signed_db"] == pytest.approx(droop, abs=0.01)
    assert result.figures["droop_db"] == pytest.approx(abs(droop), abs=0.01)


# 2 Mb/s mode: 800 kHz at 16 MS/s, 20 samples a period
WIDE_TONE = 800e3
WIDE_RATE = 16e6


@pytest.mark.parametrize("gain_db", [-3.0, 0.0])
def test_wide_tone(tmp_path, run_tool, gain_db):
    wave = sampled_wave(tmp_path / "sar_wave.txt", gain_db, tone_hz=WIDE_TONE, rate=WIDE_RATE, settle_tau=1e-9)
    ac_file(tmp_path / "sar_ac.txt", gain_db + 0.1, frequency=WIDE_TONE)
    result = run_tool("sar.py", wave, "--tone", WIDE_TONE, "--vpp", VPP, "--periods", PERIODS)
    assert result.code == 0, result.stderr
    assert result.figures["sampled_gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert result.figures["droop_signed_db"] == pytest.approx(0.1, abs=0.01)


def test_wide_record_read_at_half_the_tone_fails(tmp_path, run_tool):
    wave = sampled_wave(tmp_path / "sar_wave.txt", -1.0, tone_hz=WIDE_TONE, rate=WIDE_RATE)
    ac_file(tmp_path / "sar_ac.txt", -1.0)
    result = run_sar(run_tool, wave)
    assert result.failed_cleanly(), result.stderr
    assert "need" in result.stderr


def test_ac_file_named_apart(tmp_path, run_tool):
    wave = sampled_wave(tmp_path / "wave.txt", -3.0)
    ac = ac_file(tmp_path / "static.txt", -2.5)
    result = run_sar(run_tool, wave, "--ac", ac)
    assert result.figures["droop_signed_db"] == pytest.approx(0.5, abs=0.01)


def test_short_record_fails(tmp_path, run_tool):
    wave = sampled_wave(tmp_path / "sar_wave.txt", -3.0, periods=1.5)
    ac_file(tmp_path / "sar_ac.txt", -2.0)
    result = run_sar(run_tool, wave)
    assert result.failed_cleanly(), result.stderr
    assert "need" in result.stderr


def test_clock_without_edges_fails(tmp_path, run_tool):
    wave = sampled_wave(tmp_path / "sar_wave.txt", -3.0, clock_swing=0.0)
    ac_file(tmp_path / "sar_ac.txt", -2.0)
    result = run_sar(run_tool, wave)
    assert result.failed_cleanly(), result.stderr
    assert "no edges" in result.stderr


def test_too_few_samples_fail(tmp_path, run_tool):
    wave = sampled_wave(tmp_path / "sar_wave.txt", -3.0)
    ac_file(tmp_path / "sar_ac.txt", -2.0)
    result = run_tool("sar.py", wave, "--tone", SAMPLE_RATE / 2, "--vpp", VPP, "--periods", 4)
    assert result.failed_cleanly(), result.stderr


def test_ac_file_at_another_frequency_fails(tmp_path, run_tool):
    wave = sampled_wave(tmp_path / "sar_wave.txt", -3.0)
    ac_file(tmp_path / "sar_ac.txt", -2.0, frequency=1e6)
    result = run_sar(run_tool, wave)
    assert result.failed_cleanly(), result.stderr


@pytest.mark.parametrize("name, message", [("sar_truncated.txt", "line 8 has 2 columns"),
                                           ("sar_garbled.txt", "line 5 is not numeric")])
def test_damaged_cases_fail(tmp_path, run_tool, name, message):
    ac = ac_file(tmp_path / "sar_ac.txt", -2.0)
    result = run_sar(run_tool, CASES / name, "--ac", ac)
    assert result.failed_cleanly(), result.stderr
    assert message in result.stderr


@pytest.mark.parametrize("text", ["", " time vsample clock\n"])
def test_empty_file_fails(tmp_path, run_tool, text):
    wave = tmp_path / "sar_wave.txt"
    wave.write_text(text)
    ac = ac_file(tmp_path / "sar_ac.txt", -2.0)
    result = run_sar(run_tool, wave, "--ac", ac)
    assert result.failed_cleanly(), result.stderr


def test_missing_file_fails(tmp_path, run_tool):
    result = run_sar(run_tool, tmp_path / "absent.txt")
    assert result.failed_cleanly(), result.stderr


def sweep_folder(out, name, sampled, droop, static=-1.378244448):
    folder = out / "spec" / "sar" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"No. of Data Rows : 1\nac_gain_db = {static:.9e}\n")
    (folder / "post.log").write_text(f"sampled_gain_db = {sampled}\ndroop_db = {abs(droop)}\n"
                                     f"droop_signed_db = {droop}\n")


def test_sweep_table(tmp_path, run_tool):
    narrow, wide = tmp_path / "narrow", tmp_path / "wide"
    for name, sampled, droop in [("tt_fs_2000000.0", -1.75, 0.37), ("tt_fs_16000000.0", -5.15, 3.77),
                                 ("tt_fs_2000000.0_temp_85", -1.0, 0.0)]:
        sweep_folder(narrow, name, sampled, droop)
    for name, sampled, droop in [("tt_bw_1_fs_2000000.0_settle_3.75e-06_tone_hz_800000.0", -4.2, 1.25),
                                 ("tt_bw_1_fs_16000000.0_settle_3.75e-06_tone_hz_800000.0", -3.1, 0.15)]:
        sweep_folder(wide, name, sampled, droop, static=-2.95)
    table = tmp_path / "sar_droop.md"
    result = run_tool("sar_sweep.py", narrow, wide, table, "--rates", "16e6,2e6",
                      "--label", "commit abc1234, run on 2026-01-01")
    assert result.code == 0, result.stderr
    text = table.read_text()
    assert "| 2 MS/s | -1.38 dB | -1.75 dB | 0.37 dB | -2.95 dB | -4.20 dB | 1.25 dB |" in text
    assert "| 16 MS/s | -1.38 dB | -5.15 dB | 3.77 dB | -2.95 dB | -3.10 dB | 0.15 dB |" in text
    assert text.index("| 2 MS/s") < text.index("| 16 MS/s")
    assert "commit abc1234" in text


def test_sweep_table_with_a_mode_missing_fails(tmp_path, run_tool):
    narrow, wide = tmp_path / "narrow", tmp_path / "wide"
    sweep_folder(narrow, "tt_fs_2000000.0", -1.75, 0.37)
    sweep_folder(wide, "tt_bw_1_fs_4000000.0_tone_hz_800000.0", -4.2, 1.25)
    result = run_tool("sar_sweep.py", narrow, wide, tmp_path / "sar_droop.md", "--rates", "2e6",
                      "--label", "x")
    assert result.failed_cleanly(), result.stderr
    assert "fs = 2e+06" in result.stderr
    assert not (tmp_path / "sar_droop.md").exists()


def test_sweep_table_with_two_runs_at_one_rate_fails(tmp_path, run_tool):
    narrow, wide = tmp_path / "narrow", tmp_path / "wide"
    sweep_folder(narrow, "tt_fs_2000000.0", -1.75, 0.37)
    sweep_folder(narrow, "tt_bw_0_fs_2000000.0", -1.8, 0.4)
    sweep_folder(wide, "tt_bw_1_fs_2000000.0", -4.2, 1.25)
    result = run_tool("sar_sweep.py", narrow, wide, tmp_path / "sar_droop.md", "--rates", "2e6",
                      "--label", "x")
    assert result.failed_cleanly(), result.stderr
    assert "two runs" in result.stderr


def test_sweep_table_without_runs_fails(tmp_path, run_tool):
    result = run_tool("sar_sweep.py", tmp_path / "narrow", tmp_path / "wide", tmp_path / "sar_droop.md",
                      "--rates", "2e6", "--label", "x")
    assert result.failed_cleanly(), result.stderr
    assert "fs = 2e+06" in result.stderr
    assert not (tmp_path / "sar_droop.md").exists()
