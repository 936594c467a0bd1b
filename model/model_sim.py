"""Icarus runs of the filter model with a sine or sawtooth stimulus."""

import math
import pathlib
import re
import subprocess

import model_fit

MODEL = "model/arrevo_filter_model.sv"
TESTBENCH = "model/arrevo_filter_model_tb.sv"
TOP = "arrevo_filter_model_tb"
MODE_PARAMETERS = ("F0Hz", "Q", "PassbandGain", "Ripple1PerS", "Ripple1Feed", "Ripple2PerS", "Ripple2Feed")
PARAMETERS = (*MODE_PARAMETERS, *(f"Wide{name}" for name in MODE_PARAMETERS), "SupplyTauNs", "StepNs")
TIMEOUT_S = 600


def compile_model(root, parameters, output):
    """Compile the testbench with the given model parameters into output (a .vvp file)."""
    unknown = set(parameters) - set(PARAMETERS)
    if unknown:
        raise model_fit.MeasurementError(f"unknown model parameters {sorted(unknown)}")
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(output)]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise model_fit.MeasurementError(f"model parameter {name} is {value}")
        command += ["-P", f"{TOP}.{name}={value:.12e}"]
    command += [str(pathlib.Path(root) / MODEL), str(pathlib.Path(root) / TESTBENCH)]
    _run(command, pathlib.Path(output).parent, pathlib.Path(output).with_suffix(".log"))


def simulate(vvp, output, parameters, **plusargs):
    """Run a compiled testbench and return its samples (time, input, supply, output).

    The testbench echoes its parameters and its bw setting, so one that Icarus did not take is caught here.
    """
    try:
        expected = {**parameters, "bw": float(plusargs.get("bw", 0))}
    except ValueError:
        raise model_fit.MeasurementError(f"bw is {plusargs['bw']!r}, expected 0 or 1") from None
    output = pathlib.Path(output)
    command = ["vvp", "-n", str(vvp), f"+out={output.name}"]
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    log = _run(command, output.parent, output.with_suffix(".log"))
    for name, value in expected.items():
        echoed = model_fit.printed_value(log, name)
        if abs(echoed - value) > 1e-9 * max(abs(value), 1e-30):
            raise model_fit.MeasurementError(f"{vvp}: {name} is {echoed:.9g}, expected {value:.9g}")
    if not re.search(r"\$finish called", log):
        raise model_fit.MeasurementError(f"{vvp}: the run did not reach its end")
    return model_fit.read_samples(output)


def tone_transfer(vvp, output, parameters, frequency, every, settle_s, periods, source, vpp, bw=0):
    """Output over source of one sine through the model, by correlation over whole periods after settle_s.

    source is "input" for a differential sine on inp and inn, or "supply" for a sine on vdd; bw is the
    model's bw pin.
    """
    stimulus = {"input": "input", "supply": "ripple"}
    if source not in stimulus:
        raise model_fit.MeasurementError(f"tone source {source!r} is neither input nor supply")
    step = parameters["StepNs"] * 1e-9
    stop = settle_s + periods / frequency + 2 * every * step
    samples = simulate(vvp, output, parameters, bw=bw, every=every,
                       start_ns=f"{settle_s * 1e9:.6f}", stop_ns=f"{stop * 1e9:.6f}",
                       **{f"{stimulus[source]}_hz": f"{frequency:.15g}", f"{stimulus[source]}_vpp": vpp})
    response = model_fit.tone_phasor(samples["time"], samples["output"], frequency, settle_s + step, periods)
    drive = model_fit.tone_phasor(samples["time"], samples[source], frequency, settle_s + step, periods)
    return response / drive


def _run(command, directory, log_path):
    try:
        completed = subprocess.run(command, cwd=directory, capture_output=True, text=True,
                                   timeout=TIMEOUT_S, check=False)
    except FileNotFoundError:
        raise model_fit.MeasurementError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise model_fit.MeasurementError(f"{command[0]} ran past {TIMEOUT_S} s") from None
    text = completed.stdout + completed.stderr
    pathlib.Path(log_path).write_text(text, encoding="utf-8")
    if completed.returncode != 0 or re.search(r"error", text, flags=re.I):
        raise model_fit.MeasurementError(f"{command[0]} failed, see {log_path}")
    return text


def tone_sampling(frequency, step_s, per_period=500):
    """A frequency near the one asked whose period is a whole number of samples, and the model
    steps per sample, so that each period keeps at least per_period samples."""
    every = max(1, int(1.0 / (frequency * step_s) / per_period + 1e-9))
    samples = max(2, round(1.0 / (frequency * step_s * every)))
    return 1.0 / (samples * every * step_s), every
