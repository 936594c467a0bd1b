#!/usr/bin/env python3
"""Model ripple rejection from 10 kHz to 10 MHz at each corner, next to the mismatch seeds' envelope."""

import argparse
import datetime
import json
import math
import pathlib
import subprocess
import sys

import model_fit
import model_sim
from model_fit import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent

FREQUENCIES = [10e3 * 10 ** (step / 3) for step in range(10)]
SINE_VPP = 0.02
SETTLE_S = 400e-6
COLUMNS = ["corner", "frequency_hz", "model_db", "fitted_seed_db", "worst_db", "best_db"]
SEED_COLUMNS = ["corner", "frequency_hz", "fitted_seed_db", "worst_db", "best_db"]
CHECK_COLUMNS = ["corner", "frequency_hz", "transistor_db", "model_db"]
CHECKS = {"200k": 200e3, "2m8": 2.8e6}


def bench_run(config, corner, out):
    """Run the model bench at one corner and return its record and run folder."""
    command = ["signoff", "sim", config, "model", "--corner", corner, "--out", str(out)]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    (out.parent / f"{corner}.log").write_text(completed.stdout + completed.stderr, encoding="utf-8")
    folder = out / "spec" / "model" / corner
    record_path = folder / "model_parameters.json"
    if completed.returncode != 0 or not record_path.exists():
        lines = [line for line in (completed.stdout + completed.stderr).splitlines() if "error" in line.lower()]
        raise MeasurementError(lines[0].strip() if lines else f"signoff sim exited with {completed.returncode}")
    try:
        return json.loads(record_path.read_text(encoding="utf-8")), folder
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{record_path}: {error}") from None


def model_rejection(folder, parameters):
    """Rejection of a 20 mVpp sine on vdd, by correlation over whole periods, at each sweep frequency."""
    step = parameters["StepNs"] * 1e-9
    vvp = folder / "sweep_tb.vvp"
    model_sim.compile_model(ROOT, parameters, vvp)
    rows = []
    for frequency in FREQUENCIES:
        frequency, every = model_sim.tone_sampling(frequency, step)
        periods = max(4, math.ceil(40e-6 * frequency))
        transfer = model_sim.tone_transfer(vvp, folder / f"sweep_{frequency:.0f}.txt", parameters, frequency,
                                           every, SETTLE_S, periods, "supply", SINE_VPP)
        rows.append((frequency, model_fit.decibels(1.0 / abs(transfer))))
    return rows


def seed_rejections(folder, record):
    """A function of frequency giving the fitted seed's, the worst and the best seed's rejection,
    from their .ac transfers, and the .ac frequencies themselves."""
    transfers = {seed: model_fit.read_response(folder / name, "transfer")
                 for seed, name in record["seed_transfers"].items()}
    fitted_seed = str(int(record["figures"]["worst_seed"]))
    if fitted_seed not in transfers:
        raise MeasurementError(f"fitted seed {fitted_seed} has no transfer")

    def at(frequency):
        levels = {seed: -model_fit.decibels(abs(model_fit.interpolate(band, transfer, frequency)))
                  for seed, (band, transfer) in transfers.items()}
        return levels[fitted_seed], min(levels.values()), max(levels.values())

    return at, transfers[fitted_seed][0]


def corner_rows(config, corner, out):
    record, folder = bench_run(config, corner, out / corner)
    seeds, band = seed_rejections(folder, record)
    rows = [[corner, frequency, model_db, *seeds(frequency)]
            for frequency, model_db in model_rejection(folder, record["parameters"])]
    envelope = [[corner, frequency, *seeds(frequency)] for frequency in band]
    return record, rows, envelope


def check_rows(corner, record):
    """The bench's sawtooth checks: the fitted seed's transistor transient and the model, in dB."""
    figures = record["figures"]
    return [[corner, frequency, figures[f"rejection_db_{key}"], figures[f"model_rejection_db_{key}"]]
            for key, frequency in CHECKS.items()]


def run_description(config):
    def git(*arguments):
        completed = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=False)
        return completed.stdout.strip() if completed.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "no commit"
    if git("status", "--porcelain", "--", "model", "tools", "netlist", "benches", "layout", "signoff"):
        commit += " with local changes"
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"`make model-sweep` (model/model_sweep.py) with {config}, at commit {commit}, on {day}"


def write_table(path, run, results, failures):
    lines = [
        "# Model ripple sweep",
        "",
        "The real-number model carries the supply ripple as currents into its two integrating nodes, a",
        "conductive part and a capacitive part. At each corner the model bench takes the ten mismatch seeds",
        "of the ripple row, picks the one whose supply-to-differential transfer is largest at 200 kHz, and",
        "fits the model's ripple parameters to that seed's .ac transfer from 10 kHz to 10 MHz.",
        "",
        "Here the model runs in Icarus with a 20 mVpp sine on vdd, three points per decade, and its",
        "rejection is the supply amplitude over the differential output amplitude, both by correlation over",
        "whole periods. The seeds' columns come from the same run's .ac transfers. The worst seed has the",
        "lowest rejection at that frequency, which need not be the fitted one. The figure of the same",
        "name plots these rows, with the seeds at every .ac point.",
        "",
        "The model's ripple path has three independent degrees of freedom (node 1's capacitive feed and node",
        "2's conductive feed give the same output), while the transistors' transfer also carries the",
        "common-mode loops' dynamics. The fit therefore misses the transfer near and above the filter's",
        "corner, by the worst fit error that each corner's heading gives (the bench's ripple_fit_error_db).",
        "Where the model reads more rejection than the transistors, it is optimistic, and the transistors'",
        "figures are the ones to design with.",
        "",
    ]
    for corner, (record, rows, _) in results.items():
        figures = record["figures"]
        lines += [f"## {corner}", "",
                  f"Fitted seed {int(figures['worst_seed'])}, worst fit error {figures['ripple_fit_error_db']:.2f} dB. "
                  f"Sawtooth check against the seed's transient: {figures['model_rejection_db_200k']:.1f} dB "
                  f"(model) and {figures['rejection_db_200k']:.1f} dB (transistors) at 200 kHz, "
                  f"{figures['model_rejection_db_2m8']:.1f} dB and {figures['rejection_db_2m8']:.1f} dB at 2.8 MHz.",
                  "",
                  "| Frequency | Model | Fitted seed | Worst seed | Best seed |",
                  "|---|---|---|---|---|"]
        for _, frequency, model_db, fitted_db, worst_db, best_db in rows:
            kilohertz = f"{frequency / 1e3:.3g}" if frequency < 999.5e3 else f"{frequency / 1e3:.0f}"
            lines.append(f"| {kilohertz} kHz | {model_db:.1f} dB | {fitted_db:.1f} dB | "
                         f"{worst_db:.1f} dB | {best_db:.1f} dB |")
        lines.append("")
    lines += ["## Run", "", f"Made by {run}."]
    if failures:
        lines += ["", "These corners failed and have no table:", ""]
        lines += [f"- {corner}: {message}" for corner, message in failures.items()]
    else:
        lines += ["Every corner ran."]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def write_csv(path, run, columns, tables):
    lines = [f"# {run}", ",".join(columns)]
    for rows in tables:
        lines += [",".join([row[0], *(f"{value:.6g}" for value in row[1:])]) for row in rows]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--table", type=pathlib.Path, required=True)
    parser.add_argument("--csv", type=pathlib.Path, required=True, help="model sweep points")
    parser.add_argument("--seeds-csv", type=pathlib.Path, required=True, help="seeds at every .ac point")
    parser.add_argument("--checks-csv", type=pathlib.Path, required=True,
                        help="sawtooth rejection of the fitted seed's transient and of the model")
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    run = run_description(arguments.config)
    results, failures = {}, {}
    for corner in arguments.corners:
        try:
            results[corner] = corner_rows(arguments.config, corner, arguments.out.resolve())
        except MeasurementError as error:
            failures[corner] = str(error)
            print(f"model_sweep.py: error: {corner}: {error}", file=sys.stderr)
    write_table(arguments.table, run, results, failures)
    write_csv(arguments.csv, run, COLUMNS, [rows for _, rows, _ in results.values()])
    write_csv(arguments.seeds_csv, run, SEED_COLUMNS, [envelope for _, _, envelope in results.values()])
    write_csv(arguments.checks_csv, run, CHECK_COLUMNS,
              [check_rows(corner, record) for corner, (record, _, _) in results.items()])
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
