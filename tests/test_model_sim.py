"""The filter model in Icarus against its own state equations."""

import json
import math
import re

import pytest

import model_fit
import model_sim
from conftest import CASES, ROOT
from model_fit import MeasurementError

STEP = 2e-9
SETTLE = 20e-6
BASE = {"F0Hz": 368e3, "Q": 1.0, "PassbandGain": 1.0, "Ripple1PerS": 0.0, "Ripple1Feed": 0.0,
        "Ripple2PerS": 0.0, "Ripple2Feed": 0.0, "SupplyTauNs": 200e3, "StepNs": 2.0}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    def build(**changes):
        parameters = {**BASE, **changes}
        directory = tmp_path_factory.mktemp("model")
        vvp = directory / "tb.vvp"
        model_sim.compile_model(ROOT, parameters, vvp)
        return vvp, parameters

    return build


def tone(vvp, parameters, frequency, name, column="input", bw=0):
    frequency, every = model_sim.tone_sampling(frequency, STEP)
    periods = max(2, math.ceil(20e-6 * frequency))
    vpp = 0.2 if column == "input" else 0.02
    transfer = model_sim.tone_transfer(vvp, vvp.parent / name, parameters, frequency, every, SETTLE, periods,
                                       column, vpp, bw=bw)
    return transfer, frequency


def test_gain_is_3_db_down_at_the_biquad_cutoff(compiled):
    vvp, parameters = compiled()
    passband, _ = tone(vvp, parameters, 20e3, "low.txt")
    corner, _ = tone(vvp, parameters, 368e3 * model_fit.cutoff_ratio(1.0), "corner.txt")
    assert abs(passband) == pytest.approx(1.0, abs=2e-3)
    assert model_fit.decibels(abs(corner / passband)) == pytest.approx(-3.01, abs=0.03)


def test_inverting_passband_keeps_its_sign(compiled):
    vvp, parameters = compiled(PassbandGain=-0.5)
    gain, _ = tone(vvp, parameters, 20e3, "low.txt")
    assert gain.real == pytest.approx(-0.5, abs=5e-3)


def test_conductive_ripple_reaches_the_output_at_its_expected_level(compiled):
    vvp, parameters = compiled(Ripple1PerS=400.0)
    gain, frequency = tone(vvp, parameters, 30e3, "ripple.txt", column="supply")
    expected = model_fit.ripple_response([frequency], [400.0, 0, 0, 0], 2 * math.pi * 368e3,
                                         2 * math.pi * 368e3, 200e-6)[0]
    assert abs(gain) == pytest.approx(abs(expected), rel=0.02)
    assert gain.real > 0


def test_capacitive_ripple_of_node_2_is_flat_at_high_frequency(compiled):
    vvp, parameters = compiled(Ripple2Feed=1e-4)
    gain, _ = tone(vvp, parameters, 5e6, "feed.txt", column="supply")
    assert abs(gain) == pytest.approx(1e-4, rel=0.05)


def test_wide_mode_takes_its_own_cutoff(compiled):
    vvp, parameters = compiled(WideF0Hz=736e3, WideQ=1.0, WidePassbandGain=1.0)
    frequency = 736e3 * model_fit.cutoff_ratio(1.0)
    wide, _ = tone(vvp, parameters, frequency, "wide.txt", bw=1)
    narrow, _ = tone(vvp, parameters, frequency, "narrow.txt")
    assert model_fit.decibels(abs(wide)) == pytest.approx(-3.01, abs=0.05)
    assert model_fit.decibels(abs(narrow)) < -8.0


def test_wide_mode_takes_its_own_ripple_terms(compiled):
    vvp, parameters = compiled(WideRipple2Feed=1e-4, Ripple2Feed=3e-4)
    wide, _ = tone(vvp, parameters, 5e6, "wide_feed.txt", column="supply", bw=1)
    narrow, _ = tone(vvp, parameters, 5e6, "narrow_feed.txt", column="supply")
    assert abs(wide) == pytest.approx(1e-4, rel=0.05)
    assert abs(narrow) == pytest.approx(3e-4, rel=0.05)


def test_parameters_that_icarus_did_not_take_fail(compiled):
    vvp, parameters = compiled()
    with pytest.raises(MeasurementError, match="expected"):
        model_sim.simulate(vvp, vvp.parent / "wrong.txt", {**parameters, "Q": 0.9}, start_ns=0, stop_ns=100)


def test_a_mode_that_the_testbench_did_not_take_fails(compiled):
    vvp, parameters = compiled()
    with pytest.raises(MeasurementError, match="bw is 1, expected 2"):
        model_sim.simulate(vvp, vvp.parent / "mode.txt", parameters, bw=2, start_ns=0, stop_ns=100)
    with pytest.raises(MeasurementError, match="expected 0 or 1"):
        model_sim.simulate(vvp, vvp.parent / "mode.txt", parameters, bw="wide", start_ns=0, stop_ns=100)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(MeasurementError, match="unknown"):
        model_sim.compile_model(ROOT, {"Gain": 1.0}, tmp_path / "tb.vvp")


def test_tone_sampling_keeps_whole_periods():
    for asked in (10e3, 462.3e3, 2.8e6, 10e6):
        frequency, every = model_sim.tone_sampling(asked, STEP)
        samples = 1 / (frequency * STEP * every)
        assert samples == pytest.approx(round(samples), abs=1e-6)
        assert samples >= 500 or every == 1
        assert frequency == pytest.approx(asked, rel=3e-3)
    assert model_sim.tone_sampling(10e3, STEP) == (pytest.approx(10e3, rel=1e-12), 100)


def test_model_defaults_are_the_typical_records():
    text = (ROOT / model_sim.MODEL).read_text()
    defaults = {name: float(value) for name, value in re.findall(r"parameter real (\w+) = ([-+0-9.e]+)", text)}
    for case in ("model_record_tt.json", "model_record_tt_wide.json"):
        record = json.loads((CASES / case).read_text())
        for name, value in record["parameters"].items():
            assert defaults[name] == pytest.approx(value, rel=1e-4, abs=1e-12), name
