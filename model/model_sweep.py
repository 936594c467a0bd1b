#!/usr/bin/env python3
"""Model ripple rejection from 10 kHz to 10 MHz at each corner in both bw modes, next to the mismatch seeds."""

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
MODES = (0, 1)
COLUMNS = ["corner", "bw", "frequency_hz", "model_db", "worst_db", "best_db"]
SEED_COLUMNS = ["corner", "bw", "frequency_hz", "worst_db", "best_db"]
CHECK_COLUMNS = ["corner", "bw", "frequency_hz", "seed", "transistor_db", "model_db"]
CHECKS = {"200k": 200e3, "2m8": 2.8e6}


def bench_run(config, corner, bw, out):
    """Run the model bench at one corner and mode, and return its record and run folder."""
    command = ["signoff", "sim", config, "model", "--corner", corner, "--out", str(out)]
    if bw:
        command += ["--at", "bw=1"]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    (out.parent / f"{out.name}.log").write_text(completed.stdout + completed.stderr, encoding="utf-8")
    records = sorted((out / "spec" / "model").glob(f"{corner}*/model_parameters.json"))
    if completed.returncode != 0 or len(records) != 1:
        lines = [line for line in (completed.stdout + completed.stderr).splitlines() if "error" in line.lower()]
        raise MeasurementError(lines[0].strip() if lines else f"signoff sim exited with {completed.returncode}")
    return read_record(records[0], bw), records[0].parent


def read_record(path, bw):
    try:
        record = json.loads(pathlib.Path(path).read_text(encoding="utf-8"))
    except (OSError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if record.get("bw") != bw:
        raise MeasurementError(f"{path}: a record of bw = {record.get('bw')}, expected {bw}")
    return record


def both_modes(records):
    """One set of model parameters from the two modes' records, as a chip simulation would take them."""
    narrow, wide = records[0]["parameters"], records[1]["parameters"]
    if narrow.get("StepNs") != wide.get("StepNs") or narrow.get("SupplyTauNs") != wide.get("SupplyTauNs"):
        raise MeasurementError("the two modes' records differ in StepNs or SupplyTauNs")
    parameters = {**narrow, **wide}
    missing = set(model_sim.PARAMETERS) - set(parameters)
    if missing:
        raise MeasurementError(f"the records lack {sorted(missing)}")
    return parameters


def model_rejection(vvp, parameters, bw):
    """Rejection of a 20 mVpp sine on vdd, by correlation over whole periods, at each sweep frequency."""
    step = parameters["StepNs"] * 1e-9
    folder = pathlib.Path(vvp).parent
    rows = []
    for frequency in FREQUENCIES:
        frequency, every = model_sim.tone_sampling(frequency, step)
        periods = max(4, math.ceil(40e-6 * frequency))
        transfer = model_sim.tone_transfer(vvp, folder / f"sweep_bw{bw}_{frequency:.0f}.txt", parameters, frequency,
                                           every, SETTLE_S, periods, "supply", SINE_VPP, bw=bw)
        rows.append((frequency, model_fit.decibels(1.0 / abs(transfer))))
    return rows


def seed_rejections(folder, record):
    """A function of frequency giving the worst and the best seed's rejection from their .ac transfers,
    and the .ac frequencies themselves."""
    transfers = {seed: model_fit.read_response(folder / name, "transfer")
                 for seed, name in record["seed_transfers"].items()}
    if not transfers:
        raise MeasurementError("the record lists no seed transfers")

    def at(frequency):
        levels = [-model_fit.decibels(abs(model_fit.interpolate(band, transfer, frequency)))
                  for band, transfer in transfers.values()]
        return min(levels), max(levels)

    band = next(iter(transfers.values()))[0]
    return at, band[band <= record["fit_top_hz"] * (1 + 1e-9)]


def corner_rows(configs, corner, out):
    runs = {bw: bench_run(configs[bw], corner, bw, out / f"{corner}_bw{bw}") for bw in MODES}
    parameters = both_modes({bw: record for bw, (record, _) in runs.items()})
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "sweep_tb.vvp"
    model_sim.compile_model(ROOT, parameters, vvp)
    rows, envelope = [], []
    for bw, (record, run_folder) in runs.items():
        seeds, band = seed_rejections(run_folder, record)
        rows += [[corner, bw, frequency, model_db, *seeds(frequency)]
                 for frequency, model_db in model_rejection(vvp, parameters, bw)]
        envelope += [[corner, bw, frequency, *seeds(frequency)] for frequency in band]
    return {bw: record for bw, (record, _) in runs.items()}, rows, envelope


def check_rows(corner, bw, record):
    """The bench's sawtooth checks: the worst seed's transistor transient and the model, in dB."""
    figures = record["figures"]
    return [[corner, bw, frequency, figures[f"worst_seed_{key}"], figures[f"rejection_db_{key}"],
             figures[f"model_rejection_db_{key}"]]
            for key, frequency in CHECKS.items()]


def run_description(configs):
    def git(*arguments):
        completed = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=False)
        return completed.stdout.strip() if completed.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "no commit"
    if git("status", "--porcelain", "--", "model", "tools", "netlist", "benches", "layout", "signoff"):
        commit += " with local changes"
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return (f"`make model-sweep` (model/model_sweep.py) with {configs[0]} at bw = 0 and {configs[1]} at bw = 1, "
            f"at commit {commit}, on {day}")


def kilohertz(frequency):
    return f"{frequency / 1e3:.3g} kHz" if frequency < 999.5e3 else f"{frequency / 1e3:.0f} kHz"


def write_table(path, run, results, failures):
    lines = [
        "# Model ripple sweep",
        "",
        "The real-number model carries the supply ripple as currents into its two integrating nodes, a",
        "conductive part and a capacitive part, with one set of terms for each bw mode. At each corner and",
        "mode the model bench takes the ten mismatch seeds of the ripple row and fits the ripple terms to",
        "their envelope, the largest supply-to-differential transfer of any seed at each .ac frequency from",
        "10 kHz to 10 MHz. The fit lies on or above the envelope at every point, so at each frequency the",
        "model reads at most the worst seed's rejection. It reads less where the envelope takes a shape that",
        "the model's three independent ripple coefficients cannot follow, since a different seed is the",
        "worst in different parts of the band. A sawtooth's fall also passes the seeds' transfer above",
        "10 MHz, which rises towards a peak near 40 MHz, so where the model's own sawtooth estimate would",
        "read within 0.5 dB of the worst seed's at 200 kHz or 2.8 MHz, the bench raises the whole path",
        "further. Each heading gives that raise.",
        "",
        "Here the model runs in Icarus with a 20 mVpp sine on vdd, three points per decade, built with both",
        "modes' parameters from the same corner. Its rejection is the supply amplitude over the differential",
        "output amplitude, both by correlation over whole periods. The seeds' columns come from the bench's",
        ".ac transfers, and the figure of the same name plots these rows with the seeds at every .ac point.",
        "",
        "Each heading also gives the bench's sawtooth check. The transistors' figure is a 20 mVpp sawtooth",
        "transient of the seed with the least rejection at that frequency, and the model's optimism is the",
        "model's rejection of the same sawtooth less the transistors'. Rows model_ripple_optimism and",
        "wide_model_ripple_optimism hold it at 1 dB or less.",
        "",
    ]
    for corner, (records, rows, _) in results.items():
        for bw in MODES:
            figures = records[bw]["figures"]
            lines += [f"## {corner}, bw = {bw}", ""]
            lines += [f"The model's transfer lies {figures['ripple_fit_min_db']:.2f} to "
                      f"{figures['ripple_fit_max_db']:.2f} dB above the seeds' envelope up to 10 MHz, "
                      f"with a raise of {figures['ripple_raise_db']:.2f} dB for the sawtooth."]
            for key, frequency in CHECKS.items():
                lines.append(f"Sawtooth at {kilohertz(frequency)}: seed {int(figures[f'worst_seed_{key}'])} reads "
                             f"{figures[f'rejection_db_{key}']:.1f} dB and the model "
                             f"{figures[f'model_rejection_db_{key}']:.1f} dB (optimism "
                             f"{figures[f'ripple_optimism_db_{key}']:+.1f} dB).")
            lines += ["", "| Frequency | Model | Worst seed | Best seed |", "|---|---|---|---|"]
            for _, mode, frequency, model_db, worst_db, best_db in rows:
                if mode == bw:
                    lines.append(f"| {kilohertz(frequency)} | {model_db:.1f} dB | {worst_db:.1f} dB | {best_db:.1f} dB |")
            lines.append("")
    lines += ["## Run", "", f"Made by {run}."]
    if failures:
        lines += ["", "These corners failed and have no table:", ""]
        lines += [f"- {corner}: {message}" for corner, message in failures.items()]
    else:
        lines += ["Every corner ran in both modes."]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def write_csv(path, run, columns, tables):
    lines = [f"# {run}", ",".join(columns)]
    for rows in tables:
        lines += [",".join([row[0], *(f"{value:.6g}" for value in row[1:])]) for row in rows]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="configuration of the model bench at bw = 0")
    parser.add_argument("--wide-config", required=True, help="configuration of the model bench at bw = 1")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--table", type=pathlib.Path, required=True)
    parser.add_argument("--csv", type=pathlib.Path, required=True, help="model sweep points")
    parser.add_argument("--seeds-csv", type=pathlib.Path, required=True, help="seeds at every .ac point")
    parser.add_argument("--checks-csv", type=pathlib.Path, required=True,
                        help="sawtooth rejection of the worst seed's transient and of the model")
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    configs = {0: arguments.config, 1: arguments.wide_config}
    run = run_description(configs)
    results, failures = {}, {}
    for corner in arguments.corners:
        try:
            results[corner] = corner_rows(configs, corner, arguments.out.resolve())
        except MeasurementError as error:
            failures[corner] = str(error)
            print(f"model_sweep.py: error: {corner}: {error}", file=sys.stderr)
    write_table(arguments.table, run, results, failures)
    write_csv(arguments.csv, run, COLUMNS, [rows for _, rows, _ in results.values()])
    write_csv(arguments.seeds_csv, run, SEED_COLUMNS, [envelope for _, _, envelope in results.values()])
    write_csv(arguments.checks_csv, run, CHECK_COLUMNS,
              [check_rows(corner, bw, records[bw]) for corner, (records, _, _) in results.items() for bw in MODES])
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
