#!/usr/bin/env python3
"""Table of SAR sampling droop against sample rate in both bandwidths, from two `signoff sim sar --at fs=...` runs."""

import argparse
import os
import pathlib
import re
import sys

import spectrum

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import model_fit  # noqa: E402


class SweepError(Exception):
    """A sweep folder that the table cannot be built from."""


PAGE = """\
# Output droop under a SAR ADC

The SAR ADC that reads outp and outn connects a 1 pF sampling capacitor to each output for the first half
of every sample period (track) and returns it to its own 0.9 V common mode for the second half, so every
sample takes charge from the filter. The sar testbench places that front end, built from kit transmission
gates and MIM capacitors, on the extracted macro. It takes the ac gain of a tone into a static 1 pF on
each output, then drives the tone at 200 mVpp differential and fits a sine to the capacitor voltage
held at the end of each track phase. Droop is the static gain less the sampled gain, so a positive droop
means the ADC sees a smaller tone. The tone is 400 kHz at bw = 0 and 800 kHz at bw = 1, near each
mode's cutoff.

| Sample rate | bw = 0 static gain | sampled gain | droop | bw = 1 static gain | sampled gain | droop |
|---|---|---|---|---|---|---|
{rows}

The figures come from the extracted macro at the typical corner ({label}).
The rows sar_droop and wide_sar_droop hold the droop to at most 0.2 dB at 16 MS/s.
"""


def printed(path, name):
    try:
        return model_fit.printed_value(path.read_text(encoding="ascii"), name)
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read ({error})") from None
    except model_fit.MeasurementError as error:
        raise SweepError(f"{path}: {error}") from None


def sweep_rows(out, rates):
    """Figures of every run at the corner's own temperature, one for each rate in `rates`."""
    found = {}
    for folder in sorted((out / "spec" / "sar").glob("*_fs_*")):
        # runs at a row's own temperature are left out
        if "_temp_" in folder.name:
            continue
        match = re.search(r"_fs_([0-9.e+]+)(?:_|$)", folder.name)
        if not match:
            continue
        rate = float(match[1])
        if rate in found:
            raise SweepError(f"{out}: two runs at fs = {rate:g} ({found[rate].name}, {folder.name})")
        found[rate] = folder

    rows = []
    for rate in rates:
        if rate not in found:
            raise SweepError(f"{out}: no run of the sar testbench at fs = {rate:g}")
        folder = found[rate]
        rows.append((rate,
                     printed(folder / "run.log", "ac_gain_db"),
                     printed(folder / "post.log", "sampled_gain_db"),
                     printed(folder / "post.log", "droop_signed_db")))
    return rows


def rate_list(text):
    try:
        return sorted(float(field) for field in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None


def main(argv=None):
    parser = spectrum.Parser(prog="sar_sweep.py", description=__doc__)
    parser.add_argument("narrow", type=pathlib.Path, help="--out folder of the run at bw = 0")
    parser.add_argument("wide", type=pathlib.Path, help="--out folder of the run at bw = 1")
    parser.add_argument("table", type=pathlib.Path, help="markdown page to write")
    parser.add_argument("--rates", type=rate_list, required=True, metavar="FS,FS",
                        help="sample rates of the sweep, with commas between them")
    parser.add_argument("--label", required=True, help="commit and date of the run")
    arguments = parser.parse_args(argv)

    try:
        narrow = sweep_rows(arguments.narrow, arguments.rates)
        wide = sweep_rows(arguments.wide, arguments.rates)
    except SweepError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    lines = []
    for (rate, *first), (_, *second) in zip(narrow, wide):
        cells = " | ".join(f"{value:.2f} dB" for value in first + second)
        lines.append(f"| {rate / 1e6:g} MS/s | {cells} |")
    arguments.table.write_text(PAGE.format(rows="\n".join(lines), label=arguments.label), encoding="ascii")
    return 0


if __name__ == "__main__":
    sys.exit(main())
