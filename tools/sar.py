#!/usr/bin/env python3
"""Gain of a tone as a SAR ADC samples it, and its droop from the static load's ac gain."""

import math
import os
import sys

import numpy as np

import spectrum

LEAST_SWING = 0.5
FREQUENCY_TOLERANCE = 1e-6

# The sample is read at the last point of the record where the track clock still stands at its high
# level, before the edge that opens the track gate. Once the edge has started, the gate's own charge
# injection, which follows the signal, adds about 1.5% to the held tone and would hide that much droop.
HIGH_LEVEL = 0.99


def track_ends(time, clock):
    """For each fall of the track clock through half its swing, the last instant before it at which the
    clock was still at HIGH_LEVEL of its swing or above."""
    low, high = clock.min(), clock.max()
    if not high - low >= LEAST_SWING:
        raise spectrum.WaveformError(
            f"track clock swings {high - low:.3g} V, less than {LEAST_SWING} V, so it has no edges")
    above = clock >= (low + high) / 2
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(falls) == 0:
        raise spectrum.WaveformError("track clock never falls through half its swing")

    high_level = clock >= low + HIGH_LEVEL * (high - low)
    ends = []
    for index in falls:
        while index >= 0 and not high_level[index]:
            index -= 1
        if index >= 0:
            ends.append(time[index])
    return np.array(ends)


def fit_tone(time, value, frequency):
    """Peak amplitude of a least-squares sine of a known frequency plus an offset."""
    angle = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < 3:
        raise spectrum.WaveformError(
            "sampling instants fall on too few phases of the tone to fit a sine")
    return math.hypot(coefficients[0], coefficients[1])


def ac_gain(path, frequency):
    """Gain in dB at `frequency` from the deck's one-point ac file (frequency, gain in dB)."""
    data = spectrum.read_table(path, 2, 1)
    matches = np.flatnonzero(np.abs(data[:, 0] / frequency - 1) < FREQUENCY_TOLERANCE)
    if len(matches) != 1:
        raise spectrum.WaveformError(
            f"{path}: {len(matches)} rows at {frequency:g} Hz, expected exactly one")
    return data[matches[0], 1]


def measure(path, ac_path, tone, vpp, periods):
    if not (tone > 0 and math.isfinite(tone)) or not (vpp > 0 and math.isfinite(vpp)) or periods < 1:
        raise spectrum.WaveformError("tone frequency, input swing and period count must be positive")
    time, (sample, clock) = spectrum.read_waveforms(path, 2)

    # Window of whole tone periods from the start of the record
    step = (time[-1] - time[0]) / (len(time) - 1)
    start = time[0]
    stop = start + periods / tone
    if time[-1] + step < stop * (1 - FREQUENCY_TOLERANCE):
        raise spectrum.WaveformError(
            f"record holds {time[-1] + step - start:.6g} s, "
            f"{periods} periods of {tone:g} Hz need {periods / tone:.6g} s")

    # Capacitor voltage at every end of track in the window
    instants = track_ends(time, clock)
    instants = instants[(instants >= start) & (instants < stop)]
    if len(instants) <= 2 * periods:
        raise spectrum.WaveformError(
            f"{len(instants)} ends of track in {periods} periods of {tone:g} Hz, "
            "the fit needs more than two a period")
    held = np.interp(instants, time, sample)

    amplitude = fit_tone(instants - start, held, tone)
    sampled_db = spectrum.decibels(amplitude / (vpp / 2))
    droop_db = ac_gain(ac_path, tone) - sampled_db
    return {
        "sampled_gain_db": sampled_db,
        "droop_db": abs(droop_db),
        "droop_signed_db": droop_db,
    }


def main(argv=None):
    parser = spectrum.Parser(prog="sar.py", description=__doc__)
    parser.add_argument("file", nargs="?",
                        help="wrdata file of the differential capacitor voltage and the track clock, "
                             "default $SIGNOFF_DIR/sar_wave.txt")
    parser.add_argument("--ac", metavar="FILE",
                        help="wrdata file of the static load's gain in dB, default sar_ac.txt beside the waveform")
    parser.add_argument("--tone", type=float, required=True, metavar="HZ")
    parser.add_argument("--vpp", type=float, required=True, metavar="V",
                        help="differential peak-to-peak amplitude of the input tone")
    parser.add_argument("--periods", type=int, required=True, metavar="N",
                        help="window length in tone periods")
    arguments = parser.parse_args(argv)

    def measure_file(path):
        ac_path = arguments.ac or os.path.join(os.path.dirname(path), "sar_ac.txt")
        return measure(path, ac_path, arguments.tone, arguments.vpp, arguments.periods)

    return spectrum.run(parser.prog, arguments.file, "sar_wave.txt", measure_file)


if __name__ == "__main__":
    sys.exit(main())
