"""The ripple sweep's reading of the seeds' transfers and of the bench's records."""

import json
import sys

import pytest

from conftest import CASES, ROOT
from model_fit import MeasurementError

sys.path.insert(0, str(ROOT / "model"))
import model_sim  # noqa: E402
import model_sweep  # noqa: E402


def seed_folder(tmp_path, levels, top_hz=1e7):
    names = {}
    for seed, level in levels.items():
        name = f"ripple_ac_seed{seed}.txt"
        rows = [f" {frequency:.6e} {level:.6e} {-level:.6e}" for frequency in (1e4, 1e5, 1e6, 1e7, 1e8)]
        (tmp_path / name).write_text(" frequency transfer transfer\n" + "\n".join(rows) + "\n")
        names[str(seed)] = name
    return {"seed_transfers": names, "fit_top_hz": top_hz}


@pytest.mark.parametrize("levels, expected", [
    ({1: 1e-4, 2: 1e-3}, (60.0, 80.0)),
    ({1: 1e-3, 2: 1e-4}, (60.0, 80.0)),
    ({3: 1e-5, 5: 1e-4, 8: 1e-3}, (60.0, 100.0)),
])
def test_worst_and_best_seed(tmp_path, levels, expected):
    record = seed_folder(tmp_path, {seed: level / 2**0.5 for seed, level in levels.items()})
    seeds, band = model_sweep.seed_rejections(tmp_path, record)
    assert seeds(3e5) == pytest.approx(expected, abs=1e-6)
    assert list(band) == [1e4, 1e5, 1e6, 1e7]


def test_no_seeds_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no seed"):
        model_sweep.seed_rejections(tmp_path, {"seed_transfers": {}, "fit_top_hz": 1e7})


def test_garbled_seed_transfer_fails(tmp_path):
    record = {"seed_transfers": {"1": str(CASES / "model_ripple_garbled.txt")}, "fit_top_hz": 1e7}
    with pytest.raises(MeasurementError):
        model_sweep.seed_rejections(tmp_path, record)


FIGURES = {"worst_seed_200k": 1, "rejection_db_200k": 67.3, "model_rejection_db_200k": 66.4,
           "worst_seed_2m8": 8, "rejection_db_2m8": 69.3, "model_rejection_db_2m8": 68.8}


def test_sawtooth_checks_keep_their_frequencies_and_seeds():
    rows = model_sweep.check_rows("slow_cold", 1, {"figures": FIGURES})
    assert rows == [["slow_cold", 1, 200e3, 1, 67.3, 66.4], ["slow_cold", 1, 2.8e6, 8, 69.3, 68.8]]


def test_sawtooth_checks_without_a_figure_fail():
    with pytest.raises(KeyError):
        model_sweep.check_rows("tt", 0, {"figures": {"rejection_db_200k": 67.3}})


def parameters(prefix, value):
    names = (*model_sim.MODE_PARAMETERS,)
    return {**{prefix + name: value for name in names}, "SupplyTauNs": 200e3, "StepNs": 2.0}


def test_both_modes_give_one_parameter_set():
    merged = model_sweep.both_modes({0: {"parameters": parameters("", 1.0)}, 1: {"parameters": parameters("Wide", 2.0)}})
    assert set(merged) == set(model_sim.PARAMETERS)
    assert merged["F0Hz"] == 1.0 and merged["WideF0Hz"] == 2.0 and merged["StepNs"] == 2.0


@pytest.mark.parametrize("narrow, wide", [(parameters("", 1.0), parameters("", 2.0)),
                                          (parameters("", 1.0), {**parameters("Wide", 2.0), "StepNs": 1.0})])
def test_mixed_or_missing_modes_fail(narrow, wide):
    with pytest.raises(MeasurementError):
        model_sweep.both_modes({0: {"parameters": narrow}, 1: {"parameters": wide}})


def test_record_of_the_other_mode_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps({"bw": 0, "parameters": {}}))
    assert model_sweep.read_record(path, 0)["bw"] == 0
    with pytest.raises(MeasurementError, match="expected 1"):
        model_sweep.read_record(path, 1)
    path.write_text("{")
    with pytest.raises(MeasurementError):
        model_sweep.read_record(path, 0)


def test_records_of_both_modes_at_tt():
    narrow = model_sweep.read_record(CASES / "model_record_tt.json", 0)
    wide = model_sweep.read_record(CASES / "model_record_tt_wide.json", 1)
    merged = model_sweep.both_modes({0: narrow, 1: wide})
    assert merged["F0Hz"] == pytest.approx(383.86e3, rel=1e-4)
    assert merged["WideF0Hz"] == pytest.approx(787.14e3, rel=1e-4)
    rows = model_sweep.check_rows("tt", 1, wide)
    assert [row[3] for row in rows] == [1, 8]
    assert rows[1][4] - rows[1][5] == pytest.approx(-wide["figures"]["ripple_optimism_db_2m8"], abs=1e-9)
