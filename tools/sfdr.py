#!/usr/bin/env python3
"""Spurious-free dynamic range of a coherently sampled tone."""

import sys

import numpy as np

import spectrum


def measure(path, tone, periods):
    time, value = spectrum.read_waveform(path)
    samples, step = spectrum.coherent_window(time, value, tone, periods)
    levels = spectrum.amplitudes(samples)
    fundamental_bin = spectrum.tone_bin(tone, samples, step)

    # Largest bin other than DC and the fundamental
    others = levels.copy()
    others[0] = 0.0
    others[fundamental_bin] = 0.0
    spur_bin = int(np.argmax(others))

    fundamental = levels[fundamental_bin]
    return {
        "sfdr_db": spectrum.decibels(fundamental / others[spur_bin]),
        "fundamental_mv": fundamental * 1e3,
        "spur_hz": spur_bin / (len(samples) * step),
    }


def main(argv=None):
    parser = spectrum.Parser(prog="sfdr.py", description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file, default $SIGNOFF_DIR/sfdr_wave.txt")
    parser.add_argument("--tone", type=float, required=True, metavar="HZ")
    parser.add_argument("--periods", type=int, required=True, metavar="N")
    arguments = parser.parse_args(argv)
    return spectrum.run(parser.prog, arguments.file, "sfdr_wave.txt",
                        lambda path: measure(path, arguments.tone, arguments.periods))


if __name__ == "__main__":
    sys.exit(main())
