#!/usr/bin/env python3
"""Datasheet plots from the run folders of `make datasheet-plots`."""

import argparse
import glob
import os
import sys

import numpy as np

import sfdr
import spectrum

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import model_fit  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPERATURES = (-40, 27, 85)
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:green"}
STYLES = {-40: ":", 27: "-", 85: "--"}


class PlotError(Exception):
    """A run folder or file that a plot needs is missing or unreadable."""


def read_table(path, columns):
    """Names and rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    names, data = model_fit.read_table(path)
    if len(names) != columns:
        raise PlotError(f"{path}: header names {len(names)} columns, expected {columns}")
    return names, data


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="0.35", ha="left", va="bottom")


def magnitude(pyplot, runs, label, out):
    """Both bandwidths: bw = 0 from the runs ac_CORNER, bw = 1 from ac_CORNER_bw1."""
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for mode, folder, case in ((0, "ac_{corner}", "{corner}_temp_{temperature}"),
                               (1, "ac_{corner}_bw1", "{corner}_bw_1.0_temp_{temperature}")):
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                path = os.path.join(runs, folder.format(corner=corner), "spec", "ac",
                                    case.format(corner=corner, temperature=temperature), "ac_response.txt")
                _, data = read_table(path, 2)
                axes.semilogx(data[:, 0], data[:, 1], STYLES[temperature], color=COLOURS[corner],
                              linewidth=1.0, label=f"{corner}, {temperature} C" if mode == 0 else None)
    axes.axvspan(0.35e6, 0.65e6, color="0.9", zorder=0, label="cutoff window, bw = 0")
    axes.axvspan(0.70e6, 1.30e6, color="0.95", zorder=0, label="cutoff window, bw = 1")
    axes.axhline(-3.0, color="0.5", linewidth=0.6)
    axes.set_xlim(1e4, 1e7)
    axes.set_ylim(-40, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=3, loc="lower left")
    footer(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(out, "magnitude.png"), dpi=110)


def transient(pyplot, path, logic_names, reference, out_name, label, out):
    """Logic traces above, the pins, their common mode and a reference below."""
    names, data = read_table(path, len(logic_names) + 4)
    time = data[:, 0] * 1e6
    column = {name: index for index, name in enumerate(names)}
    for name in (*logic_names, "v(outp)", "v(outn)", reference):
        if name not in column:
            raise PlotError(f"{path}: no column {name}")
    figure, (logic, analog) = pyplot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                              gridspec_kw={"height_ratios": [1, 2]})
    top = len(logic_names) - 1
    for offset, name in enumerate(logic_names):
        trace = data[:, column[name]]
        logic.plot(time, trace / max(np.max(trace), 1e-3) * 0.8 + 1.2 * (top - offset), linewidth=1.0)
        logic.text(-0.4, 1.2 * (top - offset) + 0.3, name[2:-1], fontsize=7, ha="right")
    logic.set_yticks([])
    common = (data[:, column["v(outp)"]] + data[:, column["v(outn)"]]) / 2
    analog.plot(time, data[:, column["v(outp)"]], linewidth=1.0, label="outp")
    analog.plot(time, data[:, column["v(outn)"]], linewidth=1.0, label="outn")
    analog.plot(time, common, linewidth=0.8, label="common mode")
    analog.plot(time, data[:, column[reference]], ":", color="0.4", linewidth=0.8,
                label="vcm" if reference == "v(vcmsrc)" else "vcm pin")
    analog.set_xlabel("time (us)")
    analog.set_ylabel("V")
    analog.set_xlim(0, time[-1])
    analog.grid(True, linewidth=0.3)
    analog.legend(fontsize=7)
    footer(figure, label)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(out, out_name), dpi=110)


def wake(pyplot, runs, corner, temperature, label, out):
    path = os.path.join(runs, f"wake_{corner}", "spec", "wake", f"{corner}_temp_{temperature}",
                        "wake_wave.txt")
    transient(pyplot, path, ("v(wake)", "v(en)", "v(pre)", "v(ready)"), "v(vcmsrc)", "wake.png", label, out)


def mode(pyplot, runs, corner, temperature, label, out):
    path = os.path.join(runs, f"mode_{corner}", "spec", "mode", f"{corner}_temp_{temperature}",
                        "mode_wave.txt")
    transient(pyplot, path, ("v(wide)", "v(pre)", "v(bw)", "v(ready)"), "v(vcm)", "mode.png", label, out)


def sfdr_spectrum(pyplot, runs, corner, tone, periods, label, out):
    # worst sample at 200 kHz ripple
    pattern = os.path.join(runs, f"sfdr_{corner}", "spec", "sfdr", f"{corner}_ripple_hz_200000*")
    folders = sorted(glob.glob(pattern))
    if not folders:
        raise PlotError(f"{pattern}: no run folders")
    worst = min((sfdr.measure(os.path.join(folder, "sfdr_wave.txt"), tone, periods)["sfdr_db"],
                 folder) for folder in folders)
    figure_db, folder = worst
    time, value = spectrum.read_waveform(os.path.join(folder, "sfdr_wave.txt"))
    samples, step = spectrum.coherent_window(time, value, tone, periods)
    levels = spectrum.amplitudes(samples)
    tone_index = spectrum.tone_bin(tone, samples, step)
    frequency = np.arange(len(levels)) / (len(samples) * step)
    relative = 20 * np.log10(np.maximum(levels, 1e-12) / levels[tone_index])
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    shown = (frequency > 0) & (frequency <= 1.5e6)
    axes.vlines(frequency[shown] / 1e3, -160, relative[shown], linewidth=1.0)
    axes.axhline(-40, color="tab:red", linewidth=0.6, label="specification, 40 dB")
    axes.set_xlim(0, 1500)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"50 kHz, 200 mVpp with 20 mVpp ripple at 200 kHz: SFDR {figure_db:.1f} dB",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    footer(figure, f"{label}, {os.path.basename(folder)}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(out, "sfdr_spectrum.png"), dpi=110)


def layout(pyplot, runs, cell, label, out):
    """The picture of one drawn cell, with its size and run in the footer."""
    import klayout.db

    path = os.path.join(runs, f"{cell}_layout_raw.png")
    gds = os.path.join("build", "gds", f"arrevo_{cell}.gds")
    for name in (path, gds):
        if not os.path.isfile(name):
            raise PlotError(f"{name}: file not found")
    drawn = klayout.db.Layout()
    drawn.read(gds)
    outline = drawn.top_cell().dbbox()
    picture = pyplot.imread(path)
    height, width = picture.shape[:2]
    figure = pyplot.figure(figsize=(width / 110, height / 110 + 0.3), dpi=110)
    axes = figure.add_axes((0, 0.3 / (height / 110 + 0.3), 1, 1 - 0.3 / (height / 110 + 0.3)))
    axes.imshow(picture)
    axes.set_axis_off()
    footer(figure, f"layout/plot_layout.py from {gds} (layout/arrevo_{cell}.py), "
                   f"{outline.width():.0f} x {outline.height():.0f} um; {label}")
    figure.savefig(os.path.join(out, f"{cell}_layout.png"), dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder of the signoff sim runs")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--label", required=True, help="run named in each plot's footer")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        magnitude(pyplot, arguments.runs, f"signoff sim ac at tt, slow_cold and fast_hot, bw = 0 and 1, "
                  f"extracted macro; {arguments.label}", arguments.out)
        wake(pyplot, arguments.runs, "slow_cold", 85, f"signoff sim wake at slow_cold, 85 C, "
             f"extracted macro; {arguments.label}", arguments.out)
        mode(pyplot, arguments.runs, "slow_cold", 85, f"signoff sim mode (wide configuration) at slow_cold, "
             f"85 C, extracted macro; {arguments.label}", arguments.out)
        sfdr_spectrum(pyplot, arguments.runs, "slow_cold", 50e3, 2, f"signoff sim sfdr at slow_cold, "
                      f"extracted macro; {arguments.label}", arguments.out)
        for cell in ("section", "filter"):
            layout(pyplot, arguments.runs, cell, arguments.label, arguments.out)
    except (PlotError, model_fit.MeasurementError, spectrum.WaveformError) as error:
        print(f"datasheet_plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
