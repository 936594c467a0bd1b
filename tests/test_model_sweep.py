"""The ripple sweep's reading of the seeds' transfers."""

import sys

import pytest

from conftest import CASES, ROOT
from model_fit import MeasurementError

sys.path.insert(0, str(ROOT / "model"))
import model_sweep  # noqa: E402


def seed_folder(tmp_path, levels, fitted):
    names = {}
    for seed, level in levels.items():
        name = f"ripple_ac_seed{seed}.txt"
        rows = [f" {frequency:.6e} {level:.6e} {-level:.6e}" for frequency in (1e4, 1e5, 1e6, 1e7)]
        (tmp_path / name).write_text(" frequency transfer transfer\n" + "\n".join(rows) + "\n")
        names[str(seed)] = name
    return {"seed_transfers": names, "figures": {"worst_seed": fitted}}


@pytest.mark.parametrize("levels, fitted, expected", [
    ({1: 1e-4, 2: 1e-3}, 1, (80.0, 60.0, 80.0)),
    ({1: 1e-3, 2: 1e-4}, 1, (60.0, 60.0, 80.0)),
    ({3: 1e-5, 5: 1e-4, 8: 1e-3}, 5, (80.0, 60.0, 100.0)),
])
def test_fitted_worst_and_best_seed(tmp_path, levels, fitted, expected):
    record = seed_folder(tmp_path, {seed: level / 2**0.5 for seed, level in levels.items()}, fitted)
    seeds, band = model_sweep.seed_rejections(tmp_path, record)
    assert seeds(3e5) == pytest.approx(expected, abs=1e-6)
    assert list(band) == [1e4, 1e5, 1e6, 1e7]


def test_fitted_seed_without_a_transfer_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no transfer"):
        model_sweep.seed_rejections(tmp_path, seed_folder(tmp_path, {1: 1e-4}, 4))


def test_garbled_seed_transfer_fails(tmp_path):
    record = {"seed_transfers": {"1": str(CASES / "model_ripple_garbled.txt")}, "figures": {"worst_seed": 1}}
    with pytest.raises(MeasurementError):
        model_sweep.seed_rejections(tmp_path, record)


def test_sawtooth_checks_keep_their_frequencies():
    figures = {"rejection_db_200k": 67.3, "model_rejection_db_200k": 68.4,
               "rejection_db_2m8": 87.8, "model_rejection_db_2m8": 86.5}
    rows = model_sweep.check_rows("slow_cold", {"figures": figures})
    assert rows == [["slow_cold", 200e3, 67.3, 68.4], ["slow_cold", 2.8e6, 87.8, 86.5]]


def test_sawtooth_checks_without_a_figure_fail():
    with pytest.raises(KeyError):
        model_sweep.check_rows("tt", {"figures": {"rejection_db_200k": 67.3}})
