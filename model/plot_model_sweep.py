#!/usr/bin/env python3
"""Plot of the model's ripple rejection against the mismatch seeds in both bw modes, from the sweep's CSV."""

import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
MODES = (0, 1)


def read(path):
    """The run line and the rows by (corner, bw), each a dict of columns."""
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# "):
        raise ValueError(f"{path}: expected a run line and a header")
    names = lines[1].split(",")
    series = {}
    for line in lines[2:]:
        if not line:
            continue
        row = dict(zip(names, line.split(",")))
        columns = series.setdefault((row["corner"], int(float(row["bw"]))), {name: [] for name in names[2:]})
        for name in names[2:]:
            columns[name].append(float(row[name]))
    return lines[0][2:], series


def main(argv):
    if len(argv) != 5:
        print("usage: plot_model_sweep.py SWEEP.csv SEEDS.csv CHECKS.csv OUT.png", file=sys.stderr)
        return 2
    try:
        run, sweep = read(argv[1])
        _, seeds = read(argv[2])
        _, checks = read(argv[3])
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_model_sweep.py: error: {error}", file=sys.stderr)
        return 1
    if not sweep or set(sweep) != set(seeds) or set(sweep) != set(checks):
        print("plot_model_sweep.py: error: no corner in the sweep, or corners without seeds or checks",
              file=sys.stderr)
        return 1

    figure, panels = plt.subplots(1, 2, figsize=(12, 5), sharey=True)
    for bw, axes in zip(MODES, panels):
        for (corner, mode), series in sweep.items():
            if mode != bw:
                continue
            color = COLORS.get(corner, "tab:gray")
            envelope = seeds[(corner, mode)]
            band = [value / 1e6 for value in envelope["frequency_hz"]]
            axes.fill_between(band, envelope["worst_db"], envelope["best_db"], color=color, alpha=0.12)
            axes.plot(band, envelope["worst_db"], color=color, linestyle="--", linewidth=1)
            frequency = [value / 1e6 for value in series["frequency_hz"]]
            axes.plot(frequency, series["model_db"], color=color, marker="o", label=f"{corner}: model")
            points = [value / 1e6 for value in checks[(corner, mode)]["frequency_hz"]]
            axes.plot(points, checks[(corner, mode)]["transistor_db"], color=color, marker="s", markersize=8,
                      markerfacecolor="none", linestyle="none")
        axes.plot([], [], color="black", linestyle="--", linewidth=1, label="worst seed, .ac")
        axes.fill_between([], [], [], color="black", alpha=0.12, label="ten seeds, .ac")
        axes.plot([], [], color="black", marker="s", markerfacecolor="none", linestyle="none",
                  label="worst seed, 20 mVpp sawtooth transient")
        axes.axhline(40, color="black", linewidth=0.8)
        axes.set_ylim(20, 120)
        axes.set_xscale("log")
        axes.set_xlabel("Ripple frequency (MHz)")
        axes.set_title(f"bw = {bw}")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8, ncol=2, loc="lower right")
    panels[0].set_ylabel("Rejection, vdd to differential output (dB)")
    figure.suptitle("Arrevo model: supply ripple rejection")
    footer = textwrap.fill(f"model/plot_model_sweep.py from {run}", 180)
    figure.text(0.01, 0.01, footer, fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.03 * (1 + footer.count("\n")), 1, 1))
    figure.savefig(argv[4], dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
