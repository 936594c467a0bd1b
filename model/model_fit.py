"""Measurements and fits that carry the filter's transistor figures into its real-number model."""

import math
import re

import numpy as np


class MeasurementError(Exception):
    """An input that a measurement or fit cannot use."""


# Files

def read_table(path):
    """Read a whitespace table with one header line of names, as ngspice wrdata writes it.

    Returns (names, rows). A complex vector takes two columns under one name (real, imaginary).
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    names = lines[0]
    if _numeric(names):
        raise MeasurementError(f"{path}: line 1 is data, expected a header of vector names")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}: line {number} has {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows, expected at least 2")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: table contains nan or inf")
    return names, data


def _numeric(fields):
    try:
        for field in fields:
            float(field)
    except ValueError:
        return False
    return True


def real_column(names, data, name):
    if names.count(name) != 1:
        raise MeasurementError(f"column {name!r} appears {names.count(name)} times, expected once")
    return data[:, names.index(name)]


def complex_column(names, data, name):
    """A complex vector: the two adjacent columns that carry its name."""
    index = names.index(name) if name in names else -1
    if names.count(name) != 2 or names[index + 1] != name:
        raise MeasurementError(f"complex column {name!r} needs two adjacent columns")
    return data[:, index] + 1j * data[:, index + 1]


def read_response(path, name):
    """Frequency and complex vector from an ac wrdata file (scale first)."""
    names, data = read_table(path)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path}: frequencies are not positive and rising")
    return frequency, complex_column(names, data, name)


def printed_value(text, name):
    """The one number that ngspice printed as `name = number`."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(matches) != 1:
        raise MeasurementError(f"{name} printed {len(matches)} times, expected once")
    try:
        value = float(matches[0])
    except ValueError:
        raise MeasurementError(f"{name} = {matches[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    return value


# Section blocks to the biquad

def interpolate(frequency, values, at_hz):
    """Complex or real values at at_hz, linear in log frequency, inside the swept range only."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasurementError(f"{at_hz:.6g} Hz lies outside the sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    axis = np.log(frequency)
    values = np.asarray(values)
    real = np.interp(math.log(at_hz), axis, values.real)
    if np.iscomplexobj(values):
        return real + 1j * np.interp(math.log(at_hz), axis, values.imag)
    return real


def node_admittance(gm, response):
    """Admittance of an integrating node from its transconductance and differential response.

    The section drives +gm into outp and -gm into outn per volt of differential input, so
    H = 2 gm / Y. Taking |gm| folds the transconductor's own phase into the node's loss.
    """
    if not abs(gm) > 0 or not abs(response) > 0:
        raise MeasurementError("node admittance needs a non-zero transconductance and response")
    return 2.0 * abs(gm) / response


def biquad(gm_a1, gm_b1, gm_a2, low, omega_low, near, omega):
    """Rates w1, w2 and passband gain of the model from the two nodes' admittances.

    Node 1 (section 1): Y1 v1 = 2 Gm_A1 vin - 2 Gm_B1 v2. Node 2 (section 2, its own B in Y2):
    Y2 v2 = 2 Gm_A2 v1. So H = N / D with N = 4 Gm_A1 Gm_A2 and D = Y1 Y2 + 4 Gm_B1 Gm_A2.
    The loads' loss rises with frequency, so D is not one quadratic d0 + d1 s + d2 s^2. We take
    the one that equals D at omega_low, from the admittances `low` (Y1, Y2) there, which sets
    the passband, and at omega, from `near`, which sets the response at the cutoff.
    The model's dv1/dt = w1 (g vin - v2), dv2/dt = w2 (v1 - v2) then has D / d2 as denominator.
    """
    if not 0 < omega_low < omega or min(abs(gm_a1), abs(gm_b1), abs(gm_a2)) <= 0:
        raise MeasurementError("biquad needs two rising frequencies and non-zero transconductances")
    loop = 4.0 * abs(gm_b1) * abs(gm_a2)
    slow = low[0] * low[1] + loop
    fast = near[0] * near[1] + loop
    d2 = (slow.real - fast.real) / (omega**2 - omega_low**2)
    d0 = slow.real + d2 * omega_low**2
    d1 = fast.imag / omega
    if not (d0 > 0 and d1 > 0 and d2 > 0):
        raise MeasurementError(f"node admittances give no stable biquad (d0 {d0:.4g}, d1 {d1:.4g}, d2 {d2:.4g})")
    w2 = d1 / d2
    w1 = d0 / d2 / w2
    return w1, w2, 4.0 * abs(gm_a1) * abs(gm_a2) / d0


def f0_and_q(w1, w2):
    return math.sqrt(w1 * w2) / (2.0 * math.pi), math.sqrt(w1 / w2)


def cutoff_ratio(q):
    """f-3dB / f0 of a second-order lowpass, relative to its own passband."""
    damping = 2.0 - 1.0 / q**2
    return math.sqrt((damping + math.sqrt(damping**2 + 4.0)) / 2.0)


def passband_sign(phase_deg):
    """+1 for an in-phase passband, -1 for an inverting one; a phase near 90 deg is neither."""
    wrapped = (phase_deg + 180.0) % 360.0 - 180.0
    if abs(wrapped) < 30.0:
        return 1
    if abs(wrapped) > 150.0:
        return -1
    raise MeasurementError(f"passband phase {phase_deg:.1f} deg is neither in phase nor inverted")


# Supply ripple path

def ripple_columns(frequency, w1, w2, supply_tau):
    """Transfer of each ripple parameter alone (Ripple1PerS, Ripple1Feed, Ripple2PerS, Ripple2Feed).

    The model feeds each node dv/dt += PerS * dvdd + Feed * d(vdd)/dt, where dvdd is vdd less
    its running mean of time constant supply_tau, so the PerS terms pass a first-order high-pass.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    highpass = s * supply_tau / (1.0 + s * supply_tau)
    denominator = s**2 + s * w2 + w1 * w2
    return np.stack([w2 * highpass, w2 * s, s * highpass, s * s], axis=1) / denominator[:, None]


def ripple_response(frequency, parameters, w1, w2, supply_tau):
    return ripple_columns(frequency, w1, w2, supply_tau) @ np.asarray(parameters, dtype=float)


def envelope(transfers):
    """Frequency and the largest magnitude over every seed; transfers maps seed to (frequency, transfer)."""
    if not transfers:
        raise MeasurementError("no seed transfers to take an envelope of")
    bands = [np.asarray(frequency, dtype=float) for frequency, _ in transfers.values()]
    if any(band.shape != bands[0].shape or not np.allclose(band, bands[0], rtol=1e-9) for band in bands):
        raise MeasurementError("seed transfers have different frequencies")
    levels = np.array([np.abs(np.asarray(transfer)) for _, transfer in transfers.values()])
    if not np.all(np.isfinite(levels)) or not np.all(levels.max(axis=0) > 0):
        raise MeasurementError("seed transfers have zero or non-finite points")
    return bands[0], levels.max(axis=0)


def fit_ripple(frequency, envelope_level, w1, w2, supply_tau, iterations=60):
    """Ripple parameters whose transfer lies on or above an envelope and as close to it as they can.

    Below the supply mean's corner the output is N(s) / D(s) with D the filter's denominator and
    N = a0 + a1 s + a2 s^2 (a0 = w2 Ripple1PerS, a1 = Ripple2PerS, a2 = Ripple2Feed, Ripple1Feed
    zero), so |N|^2 = c0 + c1 w^2 + c2 w^4 is linear in c. We fit c to the envelope's power
    with the largest relative error made small (Lawson's reweighting), then take the real N whose
    zeros lie in the left half plane and raise all four parameters together until the model's own
    transfer, supply mean included, touches the envelope from above.
    """
    frequency = np.asarray(frequency, dtype=float)
    level = np.asarray(envelope_level, dtype=float)
    if len(frequency) < 4 or len(level) != len(frequency):
        raise MeasurementError("a ripple fit needs at least 4 points of frequency and envelope")
    if not np.all(np.isfinite(level)) or not np.all(level > 0):
        raise MeasurementError("ripple envelope has zero or non-finite points")

    omega = 2.0 * math.pi * frequency
    s = 1j * omega
    denominator = np.abs(s**2 + s * w2 + w1 * w2) ** 2
    columns = np.stack([np.ones_like(omega), omega**2, omega**4], axis=1) / (denominator * level**2)[:, None]
    scale = np.linalg.norm(columns, axis=0)
    weights = np.ones(len(frequency))
    for _ in range(iterations):
        root = np.sqrt(weights)[:, None]
        solution, _, rank, _ = np.linalg.lstsq(columns / scale * root, root[:, 0], rcond=None)
        if rank < 3:
            raise MeasurementError("ripple fit is rank deficient")
        error = np.abs(columns / scale @ solution - 1.0)
        weights = weights * np.maximum(error, 1e-12)
        weights = weights / weights.mean()
    c0, c1, c2 = solution / scale

    middle = c1 + 2.0 * math.sqrt(max(c0 * c2, 0.0))
    if not (c0 > 0 and c2 >= 0 and middle >= 0):
        raise MeasurementError(f"ripple fit gives no real numerator (c0 {c0:.4g}, c1 {c1:.4g}, c2 {c2:.4g})")
    parameters = np.array([math.sqrt(c0) / w2, 0.0, math.sqrt(middle), math.sqrt(c2)])
    model = np.abs(ripple_response(frequency, parameters, w1, w2, supply_tau))
    return parameters / np.min(model / level)


def envelope_ratio_db(frequency, parameters, envelope_level, w1, w2, supply_tau):
    """The model's ripple transfer over the envelope, in dB at each point."""
    model = np.abs(ripple_response(frequency, parameters, w1, w2, supply_tau))
    ratio = model / np.asarray(envelope_level, dtype=float)
    if not np.all(ratio > 0) or not np.all(np.isfinite(ratio)):
        raise MeasurementError("ripple ratio has zero or non-finite points")
    return 20.0 * np.log10(ratio)


def sawtooth(phase, rise=0.98):
    """The supply's sawtooth, 1 V peak to peak around zero, at phase 0 to 1 of its period."""
    phase = np.asarray(phase, dtype=float) % 1.0
    return np.where(phase < rise, phase / rise - 0.5, 0.5 - (phase - rise) / (1.0 - rise))


def sawtooth_rejection(frequency, transfer, ripple_hz, samples=5000):
    """Rejection in dB of a sawtooth on vdd through a sampled ac transfer, peak to peak in and out.

    Each harmonic takes the transfer interpolated in log frequency, and above the sweep the last
    point. A transfer that falls off above the sweep gets less rejection here than in a transient.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if len(frequency) < 2 or len(transfer) != len(frequency) or not np.all(np.isfinite(transfer)):
        raise MeasurementError("sawtooth rejection needs a finite transfer at two or more frequencies")
    if not frequency[0] <= ripple_hz <= frequency[-1]:
        raise MeasurementError(f"{ripple_hz:.6g} Hz lies outside the sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    supply = sawtooth(np.arange(samples) / samples)
    spectrum = np.fft.rfft(supply)
    harmonics = ripple_hz * np.arange(len(spectrum))
    axis = np.log(frequency)
    at = np.log(np.clip(harmonics[1:], frequency[0], frequency[-1]))
    response = np.zeros(len(spectrum), dtype=complex)
    response[1:] = np.interp(at, axis, transfer.real) + 1j * np.interp(at, axis, transfer.imag)
    output = np.fft.irfft(spectrum * response, samples)
    if not np.ptp(output) > 0:
        raise MeasurementError("the transfer passes none of the sawtooth")
    return decibels(np.ptp(supply) / np.ptp(output))


def raise_for_sawtooth(parameters, w1, w2, supply_tau, limits, margin_db):
    """Ripple parameters raised together until the model's own sawtooth reads at least margin_db less
    rejection than each limit, and the raise in dB; limits maps a ripple frequency to a rejection in dB.

    The model's transfer is taken up to 1 GHz, past its own step rate, so every harmonic that its
    fixed step can carry has a point.
    """
    if not limits or not all(math.isfinite(value) for value in limits.values()):
        raise MeasurementError("a sawtooth raise needs finite limits at one or more frequencies")
    band = np.logspace(3, 9, 601)
    response = ripple_response(band, parameters, w1, w2, supply_tau)
    excess = max(sawtooth_rejection(band, response, hz) - limit + margin_db for hz, limit in limits.items())
    raise_db = max(0.0, excess)
    return np.asarray(parameters, dtype=float) * 10.0 ** (raise_db / 20.0), raise_db


def worst_seed(transfers, ripple_hz):
    """Seed with the least sawtooth rejection at ripple_hz, and that rejection; transfers maps seed to
    (frequency, transfer)."""
    if not transfers:
        raise MeasurementError("no seed transfers to choose from")
    levels = {seed: sawtooth_rejection(frequency, transfer, ripple_hz)
              for seed, (frequency, transfer) in transfers.items()}
    seed = min(sorted(levels), key=lambda seed: levels[seed])
    return seed, levels[seed]


# Measurements on the model's samples

def read_samples(path):
    """Columns time, input, supply and output of the model testbench."""
    names, data = read_table(path)
    if names != ["time", "input", "supply", "output"]:
        raise MeasurementError(f"{path}: columns {names}, expected time input supply output")
    time = data[:, 0]
    steps = np.diff(time)
    if not np.all(steps > 0) or np.max(np.abs(steps - steps.mean())) > 0.01 * steps.mean():
        raise MeasurementError(f"{path}: time step is not uniform")
    return {name: data[:, index] for index, name in enumerate(names)}


def tone_phasor(time, value, frequency, start, periods):
    """Complex peak amplitude of a tone, by correlation over whole periods from start.

    The window must hold a whole number of samples, so the tone falls exactly on a DFT bin.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not frequency > 0 or periods < 1:
        raise MeasurementError("tone frequency and periods must be positive")
    step = (time[-1] - time[0]) / (len(time) - 1)
    first = int(np.searchsorted(time, start - 0.5 * step))
    count = periods / (frequency * step)
    if abs(count - round(count)) > 1e-3:
        raise MeasurementError(f"{periods} periods of {frequency:.6g} Hz are {count:.4f} samples, not a whole number")
    count = int(round(count))
    if first + count > len(time):
        raise MeasurementError(f"record ends before {periods} periods of {frequency:.6g} Hz from {start:.6g} s")
    window = slice(first, first + count)
    carrier = np.exp(-2j * math.pi * frequency * time[window])
    return 2.0 * np.sum(value[window] * carrier) / count


def peak_to_peak(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or np.count_nonzero(inside) < 2:
        raise MeasurementError(f"record does not cover {start:.6g} to {stop:.6g} s")
    return float(np.ptp(np.asarray(value)[inside]))


def decibels(ratio):
    if not ratio > 0 or math.isinf(ratio):
        raise MeasurementError(f"ratio {ratio:g} has no finite value in dB")
    return 20.0 * math.log10(ratio)


def cutoff(frequency, gain, passband):
    """Frequency where the gain falls through passband/sqrt(2) for the last time, linear in log f and dB."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("cutoff needs at least two rising frequencies")
    level = np.array([decibels(abs(value) / abs(passband)) for value in gain]) + 10.0 * math.log10(2.0)
    crossings = [index for index in range(len(level) - 1) if level[index] >= 0.0 > level[index + 1]]
    if not crossings or np.any(level[crossings[-1] + 1:] >= 0.0):
        raise MeasurementError("gain does not fall through -3 dB inside the points")
    index = crossings[-1]
    share = level[index] / (level[index] - level[index + 1])
    return float(math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index])))
