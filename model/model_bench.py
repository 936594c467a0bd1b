#!/usr/bin/env python3
"""Arrevo's real-number model against its transistors at one corner."""

import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

import model_fit
import model_sim
from model_fit import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent

SEEDS = range(1, 11)
RIPPLE_CHECKS = {"200k": 200e3, "2m8": 2.8e6}
WORKERS = 2
SPICE_TIMEOUT_S = 1200
LOW_HZ = 1e3
ADC_LOAD = "1p"

MODEL_STEP_NS = 2.0
SUPPLY_TAU_NS = 200000.0
CUTOFF_POINTS = (0.94, 0.97, 1.0, 1.03, 1.06)
PASSBAND_HZ = 10e3
INPUT_VPP = 0.2
RIPPLE_VPP = 0.02
SETTLE_S = 40e-6
RIPPLE_WINDOW_S = 10e-6

# The seeds' .ac runs reach 100 MHz so that a sawtooth's harmonics have a transfer to go through,
# and the ripple path is fitted up to 10 MHz, the top of the model's own sweep.
RIPPLE_AC = "ac dec 20 10k 100meg"
FIT_TOP_HZ = 10e6

# A sawtooth's fall also passes the seeds' transfer above 10 MHz, which rises towards a peak near
# 40 MHz, so the fitted path is raised where needed until the model's own sawtooth estimate reads at
# least this much less rejection than the worst seed's. The seeds' estimates come within 0.4 dB of
# their transients, and the model's within 0.15 dB of its Icarus runs.
SAWTOOTH_MARGIN_DB = 0.5

# the model's parameters in each mode of the bw pin
PARAMETER_NAMES = ("F0Hz", "Q", "PassbandGain", "Ripple1PerS", "Ripple1Feed", "Ripple2PerS", "Ripple2Feed")

# The model's running mean of vdd settles far slower than the transistors' 5 us before their
# window, so the model's sawtooth window starts later.
RIPPLE_SETTLE_S = 200e-6


# Decks

def read(path):
    try:
        return pathlib.Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise MeasurementError(f"cannot read {path} ({error})") from None


def replace_once(text, pattern, replacement, what):
    result, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise MeasurementError(f"{what}: found {count} times, expected once")
    return result


def mismatch_header(header, seed):
    """The corner's header with mismatch on and the seed of ripple sample `seed`."""
    header = replace_once(header, r"^\.param MC_MM_SWITCH=\S+\s*$", ".param MC_MM_SWITCH=1",
                          "MC_MM_SWITCH in the header")
    return replace_once(header, r"^\.option seed=\S+\s*$", f".option seed={seed}", "seed option in the header")


def header_settings(header):
    """The header's .param and .temp lines, repeated after a bench body that sets vdd itself."""
    pattern = r"\.(param (vdd|bw|MC_|corner_factor|process_mc|mismatch)|temp )"
    return [line for line in header.splitlines() if re.match(pattern, line)]


def served_cells(netlist):
    """Names of the subcircuits that the run's netlist defines."""
    return {line.split()[1].lower() for line in read(netlist).splitlines() if line.lower().startswith(".subckt ")}


def schematic(path, served):
    """A schematic file's lines without the subcircuits that the run's netlist serves, as signoff does for a deck."""
    lines, skipping = [], False
    for line in read(path).splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] in served:
            skipping = True
        elif not skipping:
            lines.append(line)
        elif words[:1] == [".ends"]:
            skipping = False
    if skipping:
        raise MeasurementError(f"{path}: a subcircuit has no .ends")
    return lines


class Bench:
    """A testbench of benches/ as this run's own circuit: schematics inlined, control split off."""

    def __init__(self, name, netlist):
        lines = read(ROOT / "benches" / f"{name}.sp").splitlines()[1:]
        served = served_cells(netlist)
        self.circuit, self.control, inside = [], [], False
        for line in lines:
            if line.strip().lower() == ".control":
                inside = True
            elif line.strip().lower() == ".endc":
                inside = False
            elif inside:
                self.control.append(line)
            elif line.strip().lower() == ".end":
                continue
            elif line.startswith(".include ../netlist/"):
                self.circuit += schematic(ROOT / "netlist" / line.split("/")[-1], served)
            elif line.startswith(".include fixture.spice"):
                self.circuit.append(f".include {ROOT / 'benches' / 'fixture.spice'}")
            elif line.startswith(".include"):
                raise MeasurementError(f"benches/{name}.sp: unexpected include {line!r}")
            else:
                self.circuit.append(line)
        if not self.control:
            raise MeasurementError(f"benches/{name}.sp has no control section")


def deck(title, header, netlist, body, control, settings):
    return "\n".join([title, header.rstrip(), f".include {netlist}", *body,
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *control, ".endc", *settings, ".end", ""])


# The top level's loads on the integrating nodes as the design intends them: the balance MIM on
# each of section 1's outputs and the drawn top level's own wiring. They are stated here rather than
# read from the top level's extraction, so a slip in the drawn top level shows as a cutoff error of
# the model. The wiring is the extracted macro's capacitance on each node less the sections' and the
# buffer's own extraction on the ports that the node joins (signoff extract, capacitance only).
TOP_LOADS = [
    ".subckt model_top_loads vss midp midn outp outn",
    "xcbp midp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
    "xcbn midn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
    "cwmp midp vss 99f",
    "cwmn midn vss 99f",
    "cwop outp vss 77f",
    "cwon outn vss 77f",
    ".ends model_top_loads",
]


def block_circuit(tag, section1, section2, nodes):
    """Bias, both sections, the top-level loads and the output buffer. sectionN gives (A+, A-, B+, B-, out+, out-)."""
    midp, midn, outp, outn = nodes
    lines = [f"* {tag}",
             f"xref_{tag} refrail iref_{tag} bench_iref",
             f"rcm_{tag} vcmsrc vcm_{tag} 1k",
             f"xbias_{tag} rail 0 iref_{tag} en ibn1_{tag} ibp1_{tag} ibn2_{tag} ibp2_{tag} arrevo_bias"]
    for index, pins in ((1, section1), (2, section2)):
        a_p, a_n, b_p, b_n, o_p, o_n = pins
        lines.append(f"xs{index}_{tag} rail 0 {a_p} {a_n} {b_p} {b_n} {o_p} {o_n} {o_p} {o_n} vcm_{tag} "
                     f"ibn{index}_{tag} ibp{index}_{tag} en pre full arrevo_section")
    lines.append(f"xloads_{tag} 0 {midp} {midn} {outp} {outn} model_top_loads")
    lines.append(f"xbuf_{tag} rail 0 {outp} {outn} pinp_{tag} pinn_{tag} pinp_{tag} pinn_{tag} ibn2_{tag} arrevo_buffer")
    lines += [f"cadcp_{tag} pinp_{tag} 0 {ADC_LOAD}", f"cadcn_{tag} pinn_{tag} 0 {ADC_LOAD}"]
    return lines


def block_deck(header, netlist):
    """Transconductance of every transconductor with its outputs held, and each node in its place.

    Circuits a and b hold the section outputs at 0.9 V through 0 V sources and drive one input pair
    of each section. Circuit n1 drives section 1 open loop into its loads (balance MIMs, wires,
    section 2's A inputs). Circuit n2 drives section 2 as the lossy integrator it is, into the output
    buffer, its wires and section 1's B inputs. Every circuit's buffer drives the ADC's capacitance.
    """
    body = [".include " + str(ROOT / "benches" / "fixture.spice"), *TOP_LOADS,
            "vrail rail 0 {vdd}", "vref refrail 0 {vdd}", "vcm vcmsrc 0 0.9", "vquiet quiet 0 0.9",
            "vhi hi 0 {vdd}", "xen rail hi en bench_buffer", "xpre rail 0 pre bench_buffer",
            ".param bw=0", "vfull fullset 0 {(1-bw)*vdd}", "xfull rail fullset full bench_buffer",
            "vdrivep drivep 0 dc 0.9 ac 0.5", "vdriven driven 0 dc 0.9 ac 0.5 180"]
    for tag, first, second in (("a", ("drivep", "driven", "quiet", "quiet"), ("quiet", "quiet", "drivep", "driven")),
                               ("b", ("quiet", "quiet", "drivep", "driven"), ("drivep", "driven", "quiet", "quiet"))):
        nodes = (f"h1p_{tag}", f"h1n_{tag}", f"h2p_{tag}", f"h2n_{tag}")
        body += block_circuit(tag, (*first, *nodes[:2]), (*second, *nodes[2:]), nodes)
        body += [f"vh{index}{side}_{tag} h{index}{side}_{tag} quiet 0" for index in (1, 2) for side in "pn"]
    for tag, first_inputs, second_inputs in (("n1", ("drivep", "driven"), ("m1p_n1", "m1n_n1")),
                                             ("n2", ("quiet", "quiet"), ("drivep", "driven"))):
        midp, midn, outp, outn = f"m1p_{tag}", f"m1n_{tag}", f"o2p_{tag}", f"o2n_{tag}"
        # section 1's B inputs: quiet while section 1 is measured, section 2's output otherwise
        feedback = ("quiet", "quiet") if tag == "n1" else (outn, outp)
        body += block_circuit(tag, (*first_inputs, *feedback, midp, midn),
                              (*second_inputs, outn, outp, outp, outn), (midp, midn, outp, outn))
    control = ["ac dec 40 1k 10meg",
               "let drive = v(drivep) - v(driven)",
               "let gm_a1 = (i(vh1p_a) - i(vh1n_a))/2/drive",
               "let gm_b2 = (i(vh2p_a) - i(vh2n_a))/2/drive",
               "let gm_b1 = (i(vh1p_b) - i(vh1n_b))/2/drive",
               "let gm_a2 = (i(vh2p_b) - i(vh2n_b))/2/drive",
               "let h1 = (v(m1p_n1) - v(m1n_n1))/drive",
               "let h2 = (v(o2p_n2) - v(o2n_n2))/drive",
               "wrdata blocks.txt gm_a1 gm_b1 gm_a2 gm_b2 h1 h2"]
    return deck("Arrevo model: section transconductance and node loads", header, netlist, body, control,
                header_settings(header))


def filter_ac_deck(header, netlist):
    bench = Bench("ac", netlist)
    control = [*bench.control, "let response = v(outp) - v(outn)", "wrdata filter_ac.txt response"]
    return deck("Arrevo model: whole filter response", header, netlist, bench.circuit, control,
                header_settings(header))


def ripple_ac_deck(header, netlist, seed):
    bench = Bench("ripple", netlist)
    circuit = [line for line in bench.circuit]
    index = [number for number, line in enumerate(circuit) if line.startswith("vrail railsrc 0 ")]
    if len(index) != 1:
        raise MeasurementError("benches/ripple.sp: rail source vrail not found once")
    circuit[index[0]] = "vrail railsrc 0 dc {vdd} ac 1"
    control = [RIPPLE_AC, "let transfer = (v(outp) - v(outn))/v(rail)",
               f"wrdata ripple_ac_seed{seed}.txt transfer"]
    header = mismatch_header(header, seed)
    return deck(f"Arrevo model: supply to differential output, mismatch seed {seed}", header, netlist,
                circuit, control, header_settings(header))


def ripple_tran_deck(header, netlist, seed, ripple_hz):
    bench = Bench("ripple", netlist)
    header = mismatch_header(header, seed)
    return deck(f"Arrevo model: supply sawtooth at {ripple_hz:g} Hz, mismatch seed {seed}", header, netlist,
                bench.circuit, bench.control, [*header_settings(header), f".param ripple_hz={ripple_hz:g}"])


# Runs

def run_spice(directory, name, text):
    """Run one deck in the run folder and return its log; any error or non-zero exit fails."""
    path = directory / f"{name}.sp"
    path.write_text(text, encoding="utf-8")
    try:
        completed = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True,
                                   timeout=SPICE_TIMEOUT_S, check=False)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice ran past {SPICE_TIMEOUT_S} s") from None
    log = completed.stdout + completed.stderr
    (directory / f"{name}.log").write_text(log, encoding="utf-8")
    if completed.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {completed.returncode}, see {name}.log")
    return checked_log(name, log)


def checked_log(name, log):
    """The log of a run that reported no error, failed measure or convergence trouble."""
    bad = [line for line in log.splitlines() if re.search(r"error|failed|singular|too small", line, flags=re.I)]
    if bad:
        raise MeasurementError(f"{name}: {bad[0].strip()}")
    if "Simulation executed" not in log and "No. of Data Rows" not in log:
        raise MeasurementError(f"{name}: no analysis ran")
    return log


def run_all(jobs):
    """Run callables two at a time and return their results by key; the first failure is raised."""
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    futures = {key: pool.submit(job) for key, job in jobs.items()}
    try:
        return {key: future.result() for key, future in futures.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# Extraction

def block_parameters(directory, passband_sign, bw):
    names, data = model_fit.read_table(directory / "blocks.txt")
    frequency = data[:, 0]
    values = {name: model_fit.complex_column(names, data, name)
              for name in ("gm_a1", "gm_b1", "gm_a2", "gm_b2", "h1", "h2")}
    for name in ("gm_a1", "gm_b1", "gm_a2", "gm_b2"):
        low = model_fit.interpolate(frequency, values[name], LOW_HZ)
        if not low.real > 0:
            raise MeasurementError(f"{name} is {low:.4g} S at {LOW_HZ:g} Hz, expected a positive transconductance")

    def admittances(hz):
        gm = {name: model_fit.interpolate(frequency, values[name], hz) for name in ("gm_a1", "gm_a2")}
        return (model_fit.node_admittance(gm["gm_a1"], model_fit.interpolate(frequency, values["h1"], hz)),
                model_fit.node_admittance(gm["gm_a2"], model_fit.interpolate(frequency, values["h2"], hz)))

    gm = {name: model_fit.interpolate(frequency, values[name], LOW_HZ) for name in ("gm_a1", "gm_b1", "gm_a2")}
    low = admittances(LOW_HZ)

    # The response is made exact at the model's own cutoff, found by iteration.
    evaluation_hz = 400e3 * (1 + bw)
    for _ in range(6):
        w1, w2, gain = model_fit.biquad(gm["gm_a1"], gm["gm_b1"], gm["gm_a2"], low, 2 * math.pi * LOW_HZ,
                                        admittances(evaluation_hz), 2 * math.pi * evaluation_hz)
        f0, q = model_fit.f0_and_q(w1, w2)
        previous, evaluation_hz = evaluation_hz, f0 * model_fit.cutoff_ratio(q)
    if abs(evaluation_hz / previous - 1) > 1e-4:
        raise MeasurementError(f"model cutoff does not converge ({previous:.6g} and {evaluation_hz:.6g} Hz)")
    near = admittances(previous)
    omega = 2 * math.pi * previous
    return {
        "w1": w1, "w2": w2, "f0": f0, "q": q, "gain": passband_sign * gain, "evaluation_hz": previous,
        "gm_us": {name: abs(model_fit.interpolate(frequency, values[name], LOW_HZ)) * 1e6 for name in values
                  if name.startswith("gm")},
        "c1_pf": near[0].imag / omega * 1e12, "c2_pf": near[1].imag / omega * 1e12,
        "g1_low_ns": low[0].real * 1e9, "g1_ns": near[0].real * 1e9, "g2_us": near[1].real * 1e6,
    }


def filter_figures(directory, log):
    f3db_mhz = model_fit.printed_value(log, "f3db_mhz")
    frequency, response = model_fit.read_response(directory / "filter_ac.txt", "response")
    phase = math.degrees(np.angle(model_fit.interpolate(frequency, response, LOW_HZ)))
    return f3db_mhz, model_fit.passband_sign(phase)


# Model runs

def tone_frequencies(predicted_hz):
    """A passband tone, then tones around the predicted cutoff, each a whole number of model steps long."""
    step = MODEL_STEP_NS * 1e-9
    return [model_sim.tone_sampling(frequency, step)
            for frequency in (PASSBAND_HZ, *(predicted_hz * share for share in CUTOFF_POINTS))]


def model_gain(directory, vvp, parameters, bw, frequency, every):
    """Model gain at one input frequency."""
    periods = max(2, math.ceil(40e-6 * frequency))
    return model_sim.tone_transfer(vvp, directory / f"model_tone_{frequency:.0f}.txt", parameters, frequency,
                                   every, SETTLE_S, periods, "input", INPUT_VPP, bw=bw)


def model_ripple(directory, vvp, parameters, bw, ripple_hz):
    stop = RIPPLE_SETTLE_S + RIPPLE_WINDOW_S
    samples = model_sim.simulate(vvp, directory / f"model_sawtooth_{ripple_hz:.0f}.txt", parameters, bw=bw,
                                 ripple_hz=f"{ripple_hz:.15g}", ripple_vpp=RIPPLE_VPP, sawtooth=1,
                                 start_ns=f"{(RIPPLE_SETTLE_S - 1e-6) * 1e9:.6f}",
                                 stop_ns=f"{(stop + 1e-6) * 1e9:.6f}")
    supply = model_fit.peak_to_peak(samples["time"], samples["supply"], RIPPLE_SETTLE_S, stop)
    output = model_fit.peak_to_peak(samples["time"], samples["output"], RIPPLE_SETTLE_S, stop)
    return model_fit.decibels(supply / output)


def model_parameters(bw, blocks, ripple):
    """The model's parameters for one mode, under that mode's names (Wide... for bw = 1)."""
    values = (blocks["f0"], blocks["q"], blocks["gain"], *ripple)
    prefix = "Wide" if bw else ""
    return {**{prefix + name: float(value) for name, value in zip(PARAMETER_NAMES, values)},
            "SupplyTauNs": SUPPLY_TAU_NS, "StepNs": MODEL_STEP_NS}


def ripple_optimism(model_db, transistor_db):
    """The model's rejection less the transistors' at each sawtooth check, positive where the model
    reads better, and the largest of them."""
    if set(model_db) != set(RIPPLE_CHECKS) or set(transistor_db) != set(RIPPLE_CHECKS):
        raise MeasurementError(f"ripple checks {sorted(model_db)} and {sorted(transistor_db)}, "
                               f"expected {sorted(RIPPLE_CHECKS)}")
    optimism = {key: model_db[key] - transistor_db[key] for key in RIPPLE_CHECKS}
    if not all(math.isfinite(value) for value in optimism.values()):
        raise MeasurementError("a ripple check is not finite")
    return optimism, max(optimism.values())


# Bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set; the bench runs under signoff, whose start-up "
                               "file the mismatch seeds depend on")
    settings = {name: os.environ[name] for name in names}
    settings["bw"] = bandwidth_mode(os.environ.get("SIGNOFF_BW", "0"))
    return settings


def bandwidth_mode(text):
    """0 or 1 from the row's bw parameter, which signoff may write as 1.0."""
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_BW is {text!r}, expected 0 or 1") from None
    if value not in (0.0, 1.0):
        raise MeasurementError(f"SIGNOFF_BW is {text!r}, expected 0 or 1")
    return int(value)


def bench():
    settings = environment()
    directory = pathlib.Path(settings["SIGNOFF_DIR"])
    header = read(settings["SIGNOFF_HEADER"])
    netlist = settings["SIGNOFF_NETLIST"]
    bw = settings["bw"]
    tau = SUPPLY_TAU_NS * 1e-9
    figures = {}

    # transistor runs: blocks, whole filter, each mismatch seed
    jobs = {"blocks": lambda: run_spice(directory, "blocks", block_deck(header, netlist)),
            "filter_ac": lambda: run_spice(directory, "filter_ac", filter_ac_deck(header, netlist))}
    for seed in SEEDS:
        jobs[seed] = (lambda seed=seed:
                      run_spice(directory, f"ripple_ac_seed{seed}", ripple_ac_deck(header, netlist, seed)))
    logs = run_all(jobs)

    f3db_mhz, sign = filter_figures(directory, logs["filter_ac"])
    blocks = block_parameters(directory, sign, bw)

    # ripple path: the seeds' envelope, and the worst seed at each sawtooth frequency
    transfers = {number: model_fit.read_response(directory / f"ripple_ac_seed{number}.txt", "transfer")
                 for number in SEEDS}
    band, level = model_fit.envelope(transfers)
    inside = band <= FIT_TOP_HZ * (1 + 1e-9)
    worst = {key: model_fit.worst_seed(transfers, hz) for key, hz in RIPPLE_CHECKS.items()}
    ripple = model_fit.fit_ripple(band[inside], level[inside], blocks["w1"], blocks["w2"], tau)
    ripple, raise_db = model_fit.raise_for_sawtooth(ripple, blocks["w1"], blocks["w2"], tau,
                                                    {hz: worst[key][1] for key, hz in RIPPLE_CHECKS.items()},
                                                    SAWTOOTH_MARGIN_DB)
    ratio = model_fit.envelope_ratio_db(band[inside], ripple, level[inside], blocks["w1"], blocks["w2"], tau)

    parameters = model_parameters(bw, blocks, ripple)
    vvp = directory / "model_tb.vvp"
    model_sim.compile_model(ROOT, parameters, vvp)

    # model runs next to the worst seeds' transients
    jobs = {key: (lambda hz=hz, key=key: run_spice(directory, f"ripple_tran_seed{worst[key][0]}_{key}",
                                                   ripple_tran_deck(header, netlist, worst[key][0], hz)))
            for key, hz in RIPPLE_CHECKS.items()}
    sampling = tone_frequencies(blocks["f0"] * model_fit.cutoff_ratio(blocks["q"]))
    tones = [frequency for frequency, _ in sampling]
    for frequency, every in sampling:
        jobs[("tone", frequency)] = (lambda frequency=frequency, every=every:
                                     model_gain(directory, vvp, parameters, bw, frequency, every))
    for key, hz in RIPPLE_CHECKS.items():
        jobs[("sawtooth", key)] = lambda hz=hz: model_ripple(directory, vvp, parameters, bw, hz)
    results = run_all(jobs)
    model_passband = results[("tone", tones[0])]
    model_hz = model_fit.cutoff(tones[1:], [results[("tone", frequency)] for frequency in tones[1:]], model_passband)

    figures["f3db_mhz"] = f3db_mhz
    figures["passband_sign"] = sign
    for name, value in blocks["gm_us"].items():
        figures[f"{name}_us"] = value
    for name in ("c1_pf", "c2_pf", "g1_low_ns", "g1_ns", "g2_us"):
        figures[name] = blocks[name]
    figures["evaluation_khz"] = blocks["evaluation_hz"] / 1e3
    figures["f0_khz"] = blocks["f0"] / 1e3
    figures["q"] = blocks["q"]
    figures["passband_gain"] = blocks["gain"]
    figures["model_passband_gain"] = abs(model_passband)
    figures["model_f3db_mhz"] = model_hz / 1e6
    figures["fc_error_pct"] = 100.0 * abs(model_hz / 1e6 - f3db_mhz) / f3db_mhz
    figures["ripple_raise_db"] = raise_db
    figures["ripple_fit_min_db"] = float(ratio.min())
    figures["ripple_fit_max_db"] = float(ratio.max())
    transistor = {key: model_fit.printed_value(results[key], "rejection_db") for key in RIPPLE_CHECKS}
    model = {key: results[("sawtooth", key)] for key in RIPPLE_CHECKS}
    optimism, worst_optimism = ripple_optimism(model, transistor)
    for key in RIPPLE_CHECKS:
        figures[f"worst_seed_{key}"] = worst[key][0]
        figures[f"seed_estimate_db_{key}"] = worst[key][1]
        figures[f"rejection_db_{key}"] = transistor[key]
        figures[f"model_rejection_db_{key}"] = model[key]
        figures[f"ripple_optimism_db_{key}"] = optimism[key]
    figures["ripple_optimism_db"] = worst_optimism

    record = {"corner": settings["SIGNOFF_CORNER"], "bw": bw, "parameters": parameters, "figures": figures,
              "seed_transfers": {str(number): f"ripple_ac_seed{number}.txt" for number in SEEDS},
              "fit_top_hz": FIT_TOP_HZ}
    (directory / "model_parameters.json").write_text(json.dumps(record, indent=2) + "\n", encoding="utf-8")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        bench()
    except MeasurementError as error:
        print(f"model_bench.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
