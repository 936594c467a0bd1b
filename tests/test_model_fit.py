"""Model extraction and measurements on signals with known answers."""

import math

import numpy as np
import pytest

import model_fit
from conftest import CASES
from model_fit import MeasurementError

GM = 12.7e-6
C = 11e-12
LOW = 2 * math.pi * 1e3


def write(path, text):
    path.write_text(text, encoding="ascii")
    return path


# Files

def test_ac_table_reads_complex_pairs(tmp_path):
    path = write(tmp_path / "ac.txt", " frequency transfer transfer\n 1e4 1e-4 -2e-5\n 2e4 3e-4 4e-5\n")
    frequency, transfer = model_fit.read_response(path, "transfer")
    assert list(frequency) == [1e4, 2e4]
    assert transfer[0] == pytest.approx(1e-4 - 2e-5j)
    assert transfer[1] == pytest.approx(3e-4 + 4e-5j)


@pytest.mark.parametrize("case", ["model_ripple_garbled.txt", "model_ripple_truncated.txt", "no_such_file.txt"])
def test_bad_ac_tables_fail(case):
    with pytest.raises(MeasurementError):
        model_fit.read_response(CASES / case, "transfer")


def test_real_column_is_not_a_complex_one(tmp_path):
    path = write(tmp_path / "ac.txt", " frequency gain\n 1e4 1\n 2e4 2\n")
    with pytest.raises(MeasurementError, match="two adjacent"):
        model_fit.read_response(path, "gain")


def test_falling_frequencies_fail(tmp_path):
    path = write(tmp_path / "ac.txt", " frequency h h\n 2e4 1 0\n 1e4 1 0\n")
    with pytest.raises(MeasurementError, match="rising"):
        model_fit.read_response(path, "h")


def test_printed_value():
    assert model_fit.printed_value("x\nf3db_mhz = 4.6226740000e-01\n", "f3db_mhz") == pytest.approx(0.462267)
    assert model_fit.printed_value("rejection_db = 7.3e+01\n", "rejection_db") == 73.0


@pytest.mark.parametrize("text", ["f3db_mhz = 0.46\nf3db_mhz = 0.47\n", "nothing here\n", "f3db_mhz = abc\n",
                                  "f3db_mhz = nan\n", "old_f3db_mhz = 0.4\n"])
def test_printed_value_missing_twice_or_garbled_fails(text):
    with pytest.raises(MeasurementError):
        model_fit.printed_value(text, "f3db_mhz")


def test_failed_log_case_fails():
    with pytest.raises(MeasurementError, match="2 times"):
        model_fit.printed_value((CASES / "model_bench_log_failed.txt").read_text(), "f3db_mhz")


# Blocks to the biquad

def test_interpolate_is_linear_in_log_frequency():
    assert model_fit.interpolate([1e3, 1e5], [0.0, 2.0], 1e4) == pytest.approx(1.0)
    assert model_fit.interpolate([1e3, 1e5], [1j, 3j], 1e4) == pytest.approx(2j)
    with pytest.raises(MeasurementError):
        model_fit.interpolate([1e3, 1e5], [0.0, 2.0], 2e5)


def test_node_admittance_undoes_the_response():
    omega = 2 * math.pi * 400e3
    admittance = 1e-6 + 1j * omega * C
    response = 2 * GM / admittance
    assert model_fit.node_admittance(GM, response) == pytest.approx(admittance, rel=1e-12)
    assert model_fit.node_admittance(-GM, response) == pytest.approx(admittance, rel=1e-12)
    with pytest.raises(MeasurementError):
        model_fit.node_admittance(0.0, response)


def ideal_nodes(omega, loss1=0.0, loss2=0.0):
    """Section 1 with a loss, section 2 with its own B (2 Gm) and a loss, as complex admittances."""
    return (loss1 + 1j * omega * C, 2 * GM + loss2 + 1j * omega * C)


def test_ideal_filter_is_the_architecture_biquad():
    omega = 2 * math.pi * 470e3
    w1, w2, gain = model_fit.biquad(GM, GM, GM, ideal_nodes(LOW), LOW, ideal_nodes(omega), omega)
    f0, q = model_fit.f0_and_q(w1, w2)
    assert w1 == pytest.approx(2 * GM / C, rel=1e-9)
    assert w2 == pytest.approx(2 * GM / C, rel=1e-9)
    assert f0 == pytest.approx(367.5e3, rel=1e-3)
    assert q == pytest.approx(1.0, rel=1e-9)
    assert gain == pytest.approx(1.0, rel=1e-9)


def test_lossy_nodes_lower_q_and_gain():
    loss1, loss2 = 0.7e-6, 0.5e-6
    omega = 2 * math.pi * 470e3
    low = ideal_nodes(LOW, loss1, loss2)
    w1, w2, gain = model_fit.biquad(GM, GM, GM, low, LOW, ideal_nodes(omega, loss1, loss2), omega)
    assert w2 == pytest.approx(loss1 / C + (2 * GM + loss2) / C, rel=1e-6)
    assert w1 * w2 == pytest.approx((loss1 * (2 * GM + loss2) + 4 * GM**2) / C**2, rel=1e-6)
    assert gain == pytest.approx(4 * GM**2 / (loss1 * (2 * GM + loss2) + 4 * GM**2), rel=1e-6)
    assert model_fit.f0_and_q(w1, w2)[1] < 1.0


def test_loss_rising_with_frequency_matches_the_response_at_omega():
    omega = 2 * math.pi * 470e3
    low = ideal_nodes(LOW, 0.7e-6)
    near = ideal_nodes(omega, 1.25e-6)
    w1, w2, gain = model_fit.biquad(GM, GM, GM, low, LOW, near, omega)
    exact = 4 * GM**2 / (near[0] * near[1] + 4 * GM**2)
    s = 1j * omega
    assert gain * w1 * w2 / (s * s + s * w2 + w1 * w2) == pytest.approx(exact, rel=1e-9)


def test_unstable_nodes_fail():
    omega = 2 * math.pi * 470e3
    with pytest.raises(MeasurementError):
        model_fit.biquad(GM, GM, GM, ideal_nodes(LOW), LOW, (-30e-6 + 1j * omega * C, 1j * omega * C), omega)


def test_cutoff_ratio():
    assert model_fit.cutoff_ratio(1.0) == pytest.approx(1.27202, abs=1e-5)
    assert model_fit.cutoff_ratio(1 / math.sqrt(2)) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("phase, sign", [(-0.2, 1), (3.0, 1), (365.0, 1), (179.0, -1), (-178.0, -1)])
def test_passband_sign(phase, sign):
    assert model_fit.passband_sign(phase) == sign


def test_quadrature_passband_fails():
    with pytest.raises(MeasurementError):
        model_fit.passband_sign(90.0)


# Ripple path

W1 = W2 = 2 * math.pi * 380e3
TAU = 200e-6
BAND = np.logspace(4, 7, 61)


def test_conductive_feed_gives_its_low_frequency_transfer():
    response = model_fit.ripple_response([30e3], [400.0, 0.0, 0.0, 0.0], W1, W2, TAU)[0]
    assert response.real == pytest.approx(400.0 / W1, rel=0.02)
    assert abs(response.imag) < 0.2 * response.real


KNOWN = [840.0, 0.0, 1290.0, 3.6e-4]


def test_fit_recovers_a_path_it_can_follow():
    level = np.abs(model_fit.ripple_response(BAND, KNOWN, W1, W2, TAU))
    fitted = model_fit.fit_ripple(BAND, level, W1, W2, TAU)
    assert fitted == pytest.approx(KNOWN, rel=1e-2)
    ratio = model_fit.envelope_ratio_db(BAND, fitted, level, W1, W2, TAU)
    assert ratio.min() == pytest.approx(0.0, abs=1e-9)
    assert ratio.max() < 0.05


def test_fit_scales_with_the_envelope():
    level = np.abs(model_fit.ripple_response(BAND, KNOWN, W1, W2, TAU))
    single = model_fit.fit_ripple(BAND, level, W1, W2, TAU)
    assert model_fit.fit_ripple(BAND, 2 * level, W1, W2, TAU) == pytest.approx(2 * single, rel=1e-9)


def test_fit_of_a_right_half_plane_zero_gives_the_same_magnitude():
    known = [840.0, 0.0, -1290.0, 3.6e-4]
    level = np.abs(model_fit.ripple_response(BAND, known, W1, W2, TAU))
    fitted = model_fit.fit_ripple(BAND, level, W1, W2, TAU)
    assert fitted[2] == pytest.approx(1290.0, rel=1e-2)
    assert np.abs(model_fit.envelope_ratio_db(BAND, fitted, level, W1, W2, TAU)).max() < 0.05


def test_fit_lies_on_or_above_an_envelope_it_cannot_follow():
    low = np.abs(model_fit.ripple_response(BAND, [2000.0, 0.0, 0.0, 1e-5], W1, W2, TAU))
    high = np.abs(model_fit.ripple_response(BAND, [100.0, 0.0, 4000.0, 3e-4], W1, W2, TAU))
    level = np.maximum(low, high)
    fitted = model_fit.fit_ripple(BAND, level, W1, W2, TAU)
    ratio = model_fit.envelope_ratio_db(BAND, fitted, level, W1, W2, TAU)
    assert ratio.min() == pytest.approx(0.0, abs=1e-9)
    assert 0.1 < ratio.max() < 6.0
    assert fitted[1] == 0.0


@pytest.mark.parametrize("level", [np.zeros(61), np.full(61, np.nan), np.ones(3), -np.ones(61)])
def test_unusable_envelopes_fail(level):
    with pytest.raises(MeasurementError):
        model_fit.fit_ripple(BAND[:len(level)], level, W1, W2, TAU)


def test_envelope_falling_faster_than_the_filter_has_no_real_numerator():
    s = 2j * np.pi * BAND
    level = np.abs(W1 * W2 / (s * s + s * W2 + W1 * W2) / (1 + s / (2 * np.pi * 300e3)) ** 2) * 1e-3
    with pytest.raises(MeasurementError, match="no real numerator"):
        model_fit.fit_ripple(BAND, level, W1, W2, TAU)


def test_envelope_ratio_of_a_doubled_path():
    level = np.abs(model_fit.ripple_response(BAND, KNOWN, W1, W2, TAU))
    ratio = model_fit.envelope_ratio_db(BAND, 2 * np.array(KNOWN), level, W1, W2, TAU)
    assert ratio == pytest.approx(np.full(len(BAND), 6.0206), abs=1e-4)


def model_sawtooth(parameters, ripple_hz):
    band = np.logspace(3, 9, 601)
    return model_fit.sawtooth_rejection(band, model_fit.ripple_response(band, parameters, W1, W2, TAU), ripple_hz)


@pytest.mark.parametrize("shortfall, expected", [({200e3: 2.0, 2.8e6: -3.0}, 2.5), ({200e3: -3.0, 2.8e6: 2.0}, 2.5),
                                                 ({200e3: -1.0, 2.8e6: -3.0}, 0.0), ({200e3: 0.0}, 0.5)])
def test_sawtooth_raise_follows_the_larger_excess(shortfall, expected):
    limits = {hz: model_sawtooth(KNOWN, hz) - value for hz, value in shortfall.items()}
    raised, raise_db = model_fit.raise_for_sawtooth(KNOWN, W1, W2, TAU, limits, 0.5)
    assert raise_db == pytest.approx(expected, abs=1e-9)
    assert raised == pytest.approx(np.array(KNOWN) * 10 ** (expected / 20), rel=1e-12)
    for hz, limit in limits.items():
        assert model_sawtooth(raised, hz) <= limit - 0.5 + 1e-9


@pytest.mark.parametrize("limits", [{}, {200e3: float("nan")}, {5e9: 60.0}])
def test_sawtooth_raise_without_usable_limits_fails(limits):
    with pytest.raises(MeasurementError):
        model_fit.raise_for_sawtooth(KNOWN, W1, W2, TAU, limits, 0.5)


def seed_transfers(levels):
    return {seed: (BAND, np.full(len(BAND), level, dtype=complex)) for seed, level in levels.items()}


def test_envelope_takes_the_larger_seed_at_each_point():
    rising = (BAND / 1e12).astype(complex)
    falling = (1 / BAND).astype(complex)
    for transfers in ({3: (BAND, rising), 5: (BAND, -falling)}, {5: (BAND, -falling), 3: (BAND, rising)}):
        band, level = model_fit.envelope(transfers)
        assert list(band) == list(BAND)
        assert level == pytest.approx(np.maximum(BAND / 1e12, 1 / BAND), rel=1e-12)


@pytest.mark.parametrize("transfers", [{}, {1: (BAND, np.zeros(len(BAND), dtype=complex))},
                                       {1: (BAND, np.full(len(BAND), np.nan, dtype=complex))},
                                       {1: (BAND, np.ones(len(BAND))), 2: (BAND * 1.1, np.ones(len(BAND)))},
                                       {1: (BAND, np.ones(len(BAND))), 2: (BAND[:-1], np.ones(len(BAND) - 1))}])
def test_unusable_seed_envelopes_fail(transfers):
    with pytest.raises(MeasurementError):
        model_fit.envelope(transfers)


# A 98% rise and 2% fall of 1 Vpp has a fundamental of sin(0.98 pi) / (pi^2 0.98 0.02) V.
FUNDAMENTAL = math.sin(0.98 * math.pi) / (math.pi**2 * 0.98 * 0.02)


def test_sawtooth_through_a_flat_transfer():
    assert model_fit.sawtooth_rejection(BAND, np.full(len(BAND), 1e-3), 200e3) == pytest.approx(60.0, abs=1e-9)
    assert model_fit.sawtooth_rejection(BAND, np.full(len(BAND), -2e-3), 2.8e6) == pytest.approx(53.9794, abs=1e-4)


def test_sawtooth_through_its_fundamental_alone():
    band = np.logspace(4, 8, 4001)
    transfer = np.where(band < 300e3, 1.0, 1e-12).astype(complex)
    expected = -20 * math.log10(2 * FUNDAMENTAL)
    assert model_fit.sawtooth_rejection(band, transfer, 200e3) == pytest.approx(expected, abs=1e-3)


def test_sawtooth_holds_the_last_point_above_the_sweep():
    band = np.array([1e4, 1e6])
    assert model_fit.sawtooth_rejection(band, np.array([1e-3, 1e-3]), 900e3) == pytest.approx(60.0, abs=1e-9)


def test_sawtooth_shape():
    assert model_fit.sawtooth([0.0, 0.49, 0.98, 0.99, 1.0]) == pytest.approx([-0.5, 0.0, 0.5, 0.0, -0.5])


@pytest.mark.parametrize("frequency, transfer, ripple_hz", [(BAND, np.ones(len(BAND)), 5e3),
                                                            (BAND, np.ones(len(BAND)), 20e6),
                                                            (BAND, np.full(len(BAND), np.nan), 200e3),
                                                            (BAND, np.ones(3), 200e3),
                                                            (BAND, np.zeros(len(BAND)), 200e3)])
def test_unusable_sawtooth_inputs_fail(frequency, transfer, ripple_hz):
    with pytest.raises(MeasurementError):
        model_fit.sawtooth_rejection(frequency, transfer, ripple_hz)


@pytest.mark.parametrize("levels, worst", [({1: 1e-4, 2: 3e-4}, 2), ({1: 3e-4, 2: 1e-4}, 1),
                                           ({4: 2e-4, 7: -5e-4, 9: 1e-4}, 7)])
def test_worst_seed_in_either_order(levels, worst):
    seed, rejection = model_fit.worst_seed(seed_transfers(levels), 200e3)
    assert seed == worst
    assert rejection == pytest.approx(-20 * math.log10(abs(levels[worst])), abs=1e-9)


def test_worst_seed_looks_at_its_frequency():
    rising = BAND / 1e12
    falling = 1 / BAND
    transfers = {3: (BAND, rising.astype(complex)), 5: (BAND, falling.astype(complex))}
    assert model_fit.worst_seed(transfers, 20e3)[0] == 5
    assert model_fit.worst_seed(transfers, 2.8e6)[0] == 3


def test_no_seeds_fail():
    with pytest.raises(MeasurementError):
        model_fit.worst_seed({}, 200e3)


# Model samples

STEP = 2e-9


def samples_file(tmp_path, output, supply=None, time=None):
    time = STEP * (0.5 + np.arange(len(output))) if time is None else time
    supply = np.full(len(output), 1.8) if supply is None else supply
    lines = ["time input supply output"]
    lines += [f"{t:.12e} 0 {v:.12e} {o:.12e}" for t, v, o in zip(time, supply, output)]
    return write(tmp_path / "samples.txt", "\n".join(lines) + "\n")


def test_samples_read_back(tmp_path):
    samples = model_fit.read_samples(samples_file(tmp_path, np.arange(5.0)))
    assert list(samples["output"]) == [0, 1, 2, 3, 4]
    assert samples["supply"][0] == 1.8


def test_samples_with_wrong_columns_fail():
    with pytest.raises(MeasurementError, match="expected time input supply output"):
        model_fit.read_samples(CASES / "model_samples_wrong_columns.txt")


def test_samples_with_uneven_steps_fail(tmp_path):
    time = np.array([0.0, 1.0, 2.0, 4.0]) * STEP
    with pytest.raises(MeasurementError, match="not uniform"):
        model_fit.read_samples(samples_file(tmp_path, np.zeros(4), time=time))


def test_tone_phasor_of_a_known_sine():
    frequency = 1 / (1000 * STEP)
    time = STEP * np.arange(20000)
    value = 0.003 + 0.05 * np.sin(2 * math.pi * frequency * time + 0.4) + 0.01 * np.sin(6 * math.pi * frequency * time)
    phasor = model_fit.tone_phasor(time, value, frequency, 4000 * STEP, 10)
    assert abs(phasor) == pytest.approx(0.05, rel=1e-9)
    assert np.angle(phasor) == pytest.approx(0.4 - math.pi / 2, abs=1e-9)


def test_tone_phasor_gain_keeps_sign():
    frequency = 1 / (500 * STEP)
    time = STEP * np.arange(5000)
    source = np.sin(2 * math.pi * frequency * time)
    output = -0.5 * source
    gain = model_fit.tone_phasor(time, output, frequency, 0, 4) / model_fit.tone_phasor(time, source, frequency, 0, 4)
    assert gain == pytest.approx(-0.5, abs=1e-12)


def test_tone_phasor_needs_whole_samples_and_a_long_record():
    time = STEP * np.arange(5000)
    with pytest.raises(MeasurementError, match="not a whole number"):
        model_fit.tone_phasor(time, np.zeros(5000), 1 / (500.5 * STEP), 0, 1)
    with pytest.raises(MeasurementError, match="record ends"):
        model_fit.tone_phasor(time, np.zeros(5000), 1 / (500 * STEP), 0, 20)


def test_peak_to_peak_of_a_sawtooth():
    time = STEP * np.arange(10000)
    value = 1.8 + 0.02 * ((time * 1e6) % 1.0) - 0.01
    assert model_fit.peak_to_peak(time, value, 2e-6, 12e-6) == pytest.approx(0.02, rel=3e-3)
    assert model_fit.peak_to_peak(time, value, 2e-6, 2.5e-6) == pytest.approx(0.01, rel=1e-2)
    with pytest.raises(MeasurementError):
        model_fit.peak_to_peak(time, value, 10e-6, 30e-6)


def test_decibels():
    assert model_fit.decibels(100.0) == pytest.approx(40.0)
    for ratio in (0.0, -1.0, math.inf):
        with pytest.raises(MeasurementError):
            model_fit.decibels(ratio)


def biquad_points(frequency, f0, q):
    s = 1j * np.asarray(frequency) / f0
    return 1 / (s * s + s / q + 1)


def test_cutoff_of_a_known_biquad():
    f0, q = 380e3, 0.92
    expected = f0 * model_fit.cutoff_ratio(q)
    points = expected * np.array([0.94, 0.97, 1.0, 1.03, 1.06]) * 1.004
    found = model_fit.cutoff(points, biquad_points(points, f0, q), 1.0)
    assert found == pytest.approx(expected, rel=2e-4)


def test_cutoff_is_relative_to_the_passband():
    f0, q = 380e3, 0.92
    expected = f0 * model_fit.cutoff_ratio(q)
    points = expected * np.array([0.94, 0.97, 1.03, 1.06])
    found = model_fit.cutoff(points, 0.5 * biquad_points(points, f0, q), -0.5)
    assert found == pytest.approx(expected, rel=1e-3)


def test_cutoff_outside_the_points_fails():
    f0, q = 380e3, 0.92
    points = np.array([1e5, 2e5, 3e5])
    with pytest.raises(MeasurementError, match="does not fall"):
        model_fit.cutoff(points, biquad_points(points, f0, q), 1.0)
    with pytest.raises(MeasurementError):
        model_fit.cutoff(points[::-1], biquad_points(points[::-1], f0, q), 1.0)


def test_rising_gain_is_no_cutoff():
    points = np.array([4e5, 5e5, 6e5])
    with pytest.raises(MeasurementError):
        model_fit.cutoff(points, [0.5, 0.6, 1.0], 1.0)
