"""Sign-off figures of the sequencer flow from its raw readings."""

import subprocess
import sys

import pytest

from conftest import CASES, ROOT, Result

SCRIPT = ROOT / "flow" / "figures.py"

GOOD = {
    "setup_slow_ns": 6.0,
    "hold_slow_ns": 0.6,
    "setup_fast_ns": 7.5,
    "hold_fast_ns": 0.15,
    "drc_violations": 0,
    "antenna_violations": 0,
    "leakage_w": 7.8e-7,
}


def readings(tmp_path, values, extra=()):
    path = tmp_path / "readings.txt"
    lines = [f"{name} = {value}" for name, value in values.items()]
    path.write_text("\n".join([*lines, *extra]) + "\n")
    return path


def run(path, volts=1.95):
    completed = subprocess.run([sys.executable, str(SCRIPT), "--volts", str(volts), str(path)],
                               capture_output=True, text=True, timeout=60, check=False)
    return Result(completed)


def test_known_figures(tmp_path):
    result = run(readings(tmp_path, GOOD))
    assert result.code == 0, result.stderr
    assert result.figures == {
        "setup_slack_ns": pytest.approx(6.0),
        "hold_slack_ns": pytest.approx(0.15),
        "route_violations": 0,
        "leakage_nw": pytest.approx(780.0),
        "leakage_na": pytest.approx(400.0),
    }


@pytest.mark.parametrize("slow, fast", [(-0.3, 0.2), (0.2, -0.3)])
def test_worst_corner_either_way(tmp_path, slow, fast):
    values = dict(GOOD, setup_slow_ns=slow, setup_fast_ns=fast, hold_slow_ns=fast,
                  hold_fast_ns=slow)
    result = run(readings(tmp_path, values))
    assert result.code == 0, result.stderr
    assert result.figures["setup_slack_ns"] == pytest.approx(-0.3)
    assert result.figures["hold_slack_ns"] == pytest.approx(-0.3)


@pytest.mark.parametrize("drc, antenna", [(3, 0), (0, 3), (2, 1)])
def test_violations_add_up(tmp_path, drc, antenna):
    values = dict(GOOD, drc_violations=drc, antenna_violations=antenna)
    result = run(readings(tmp_path, values))
    assert result.figures["route_violations"] == 3


def test_committed_run(tmp_path):
    result = run(CASES / "flow_readings.txt")
    assert result.code == 0, result.stderr
    assert result.figures["setup_slack_ns"] == pytest.approx(6.395)
    assert result.figures["hold_slack_ns"] == pytest.approx(0.144)
    assert result.figures["leakage_nw"] == pytest.approx(729.2, abs=0.05)
    assert result.figures["leakage_na"] == pytest.approx(373.9, abs=0.05)


@pytest.mark.parametrize("case", ["flow_readings_truncated.txt", "flow_readings_garbled.txt",
                                  "no_such_readings.txt"])
def test_bad_case_fails(case):
    result = run(CASES / case)
    assert result.failed_cleanly(), result.stderr


@pytest.mark.parametrize("name, value", [
    ("setup_fast_ns", "1e+30"),
    ("hold_slow_ns", "-1e+30"),
    ("hold_fast_ns", "nan"),
    ("leakage_w", "0.0"),
    ("drc_violations", "-1"),
    ("antenna_violations", "2.5"),
])
def test_unusable_reading_fails(tmp_path, name, value):
    result = run(readings(tmp_path, dict(GOOD, **{name: value})))
    assert result.failed_cleanly(), result.stderr
    assert name in result.stderr


def test_repeated_reading_fails(tmp_path):
    result = run(readings(tmp_path, GOOD, ["hold_fast_ns = 0.5"]))
    assert result.failed_cleanly(), result.stderr


def test_missing_volts_fails(tmp_path):
    result = run(readings(tmp_path, GOOD), volts=0)
    assert result.failed_cleanly(), result.stderr
