#!/usr/bin/env python3
"""Amplitudes of a passband and a stopband tone and their ratio."""

import sys

import spectrum


def measure(path, pass_hz, stop_hz, periods):
    time, value = spectrum.read_waveform(path)
    samples, step = spectrum.coherent_window(time, value, pass_hz, periods)
    levels = spectrum.amplitudes(samples)
    pass_bin = spectrum.tone_bin(pass_hz, samples, step)
    stop_bin = spectrum.tone_bin(stop_hz, samples, step)
    if pass_bin == stop_bin:
        raise spectrum.WaveformError("pass and stop tones fall in the same bin")

    return {
        "pass_mv": levels[pass_bin] * 1e3,
        "stop_mv": levels[stop_bin] * 1e3,
        "selectivity_db": spectrum.decibels(levels[pass_bin] / levels[stop_bin]),
    }


def main(argv=None):
    parser = spectrum.Parser(prog="tones.py", description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file, default $SIGNOFF_DIR/function_wave.txt")
    parser.add_argument("--pass", dest="pass_hz", type=float, required=True, metavar="HZ")
    parser.add_argument("--stop", dest="stop_hz", type=float, required=True, metavar="HZ")
    parser.add_argument("--periods", type=int, required=True, metavar="N",
                        help="window length in periods of the pass tone")
    arguments = parser.parse_args(argv)
    return spectrum.run(parser.prog, arguments.file, "function_wave.txt",
                        lambda path: measure(path, arguments.pass_hz, arguments.stop_hz, arguments.periods))


if __name__ == "__main__":
    sys.exit(main())
