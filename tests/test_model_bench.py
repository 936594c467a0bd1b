"""Decks that the model bench writes, and its checks on ngspice's logs."""

import re
import sys

import pytest

from conftest import CASES, ROOT
from model_fit import MeasurementError

sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models.spice
.option seed=1 
.temp 27
.param vdd=1.8
"""


def instances(text):
    """Instance names outside every subcircuit, in order."""
    names, depth = [], 0
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            depth += 1
        elif line.lower().startswith(".ends"):
            depth -= 1
        elif depth == 0 and re.match(r"x\w+ ", line):
            names.append(line.split()[0])
    return names


@pytest.fixture
def cells(tmp_path):
    """A run netlist that serves the extracted top level, as signoff writes it."""
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench model\n.subckt arrevo_filter vdd vss inp inn outp outn vcm iref en pre\n"
                    "c1 outp vss 1f\n.ends\n.subckt arrevo_section a b\n.ends\n", encoding="utf-8")
    return str(path)


def test_mismatch_header_sets_switch_and_seed():
    header = model_bench.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in header.splitlines()
    assert ".option seed=7" in header.splitlines()
    assert "MC_MM_SWITCH=0" not in header and "seed=1" not in header


@pytest.mark.parametrize("header", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                    HEADER.replace(".option seed=1 \n", ""),
                                    HEADER + ".option seed=2\n"])
def test_mismatch_header_without_exactly_one_line_fails(header):
    with pytest.raises(MeasurementError):
        model_bench.mismatch_header(header, 3)


def test_settings_follow_the_bench_body():
    settings = model_bench.header_settings(model_bench.mismatch_header(HEADER, 2))
    assert ".param vdd=1.8" in settings and ".temp 27" in settings
    assert ".param MC_MM_SWITCH=1" in settings


WIDE_HEADER = HEADER + ".param bw=1.0\n"


def test_settings_keep_the_bandwidth_mode():
    assert ".param bw=1.0" in model_bench.header_settings(WIDE_HEADER)
    assert not any("bw" in line for line in model_bench.header_settings(HEADER))


@pytest.mark.parametrize("deck", [lambda cells: model_bench.ripple_ac_deck(WIDE_HEADER, cells, 4),
                                  lambda cells: model_bench.ripple_tran_deck(WIDE_HEADER, cells, 4, 200e3),
                                  lambda cells: model_bench.filter_ac_deck(WIDE_HEADER, cells),
                                  lambda cells: model_bench.block_deck(WIDE_HEADER, cells)])
def test_wide_mode_follows_each_bench_body(cells, deck):
    text = deck(cells)
    body_end = text.rindex(".endc")
    assert re.search(r"^\.param .*\bbw=0\b", text[:body_end], flags=re.M)
    assert ".param bw=1.0" in text[body_end:].splitlines()


def test_block_deck_drives_the_bank_from_bw():
    deck = model_bench.block_deck(WIDE_HEADER, "/run/cells.spice")
    assert "vfull fullset 0 {(1-bw)*vdd}" in deck.splitlines()
    assert "xfull rail fullset full bench_buffer" in deck.splitlines()
    assert len(re.findall(r" full arrevo_section$", deck, flags=re.M)) == 8


@pytest.mark.parametrize("text, mode", [("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_bandwidth_mode(text, mode):
    assert model_bench.bandwidth_mode(text) == mode


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "wide", ""])
def test_other_bandwidth_modes_fail(text):
    with pytest.raises(MeasurementError):
        model_bench.bandwidth_mode(text)


BLOCKS = {"f0": 383.9e3, "q": 0.919, "gain": 0.974}
RIPPLE = [841.0, 0.0, 1294.0, 3.6e-4]


def test_model_parameters_of_each_mode():
    narrow = model_bench.model_parameters(0, BLOCKS, RIPPLE)
    wide = model_bench.model_parameters(1, BLOCKS, RIPPLE)
    assert narrow["F0Hz"] == 383.9e3 and narrow["Ripple2PerS"] == 1294.0 and narrow["Ripple2Feed"] == 3.6e-4
    assert wide["WideF0Hz"] == 383.9e3 and wide["WideQ"] == 0.919 and wide["WideRipple1PerS"] == 841.0
    assert not any(name.startswith("Wide") for name in narrow)
    assert {name for name in wide if not name.startswith("Wide")} == {"SupplyTauNs", "StepNs"}


@pytest.mark.parametrize("model, transistor, worst", [({"200k": 70.0, "2m8": 80.0}, {"200k": 69.5, "2m8": 81.0}, 0.5),
                                                      ({"200k": 69.0, "2m8": 82.0}, {"200k": 69.5, "2m8": 81.0}, 1.0),
                                                      ({"200k": 66.0, "2m8": 78.0}, {"200k": 69.0, "2m8": 81.0}, -3.0)])
def test_ripple_optimism_takes_the_worse_check(model, transistor, worst):
    optimism, largest = model_bench.ripple_optimism(model, transistor)
    assert optimism == {key: pytest.approx(model[key] - transistor[key], abs=1e-12) for key in model}
    assert largest == pytest.approx(worst, abs=1e-12)


@pytest.mark.parametrize("model, transistor", [({"200k": 70.0}, {"200k": 69.5, "2m8": 81.0}),
                                               ({"200k": 70.0, "2m8": 80.0}, {"200k": 69.5, "2m8": float("nan")})])
def test_ripple_optimism_without_both_checks_fails(model, transistor):
    with pytest.raises(MeasurementError):
        model_bench.ripple_optimism(model, transistor)


def test_ripple_ac_deck_is_the_ripple_circuit_with_an_ac_rail(cells):
    deck = model_bench.ripple_ac_deck(HEADER, cells, 4)
    bench = (ROOT / "benches" / "ripple.sp").read_text()
    assert "vrail railsrc 0 dc {vdd} ac 1" in deck
    assert "ac dec 20 10k 100meg" in deck.splitlines()
    assert "pulse(" not in deck.split(".control")[0].split("vrail")[1].splitlines()[0]
    assert ".option seed=4" in deck and ".param MC_MM_SWITCH=1" in deck
    assert f".include {cells}" in deck
    # the same instances in the same order keep each seed's mismatch draw
    assert instances(deck) == instances(bench)
    body_end = deck.rindex(".endc")
    assert ".param vdd=1.8" in deck[body_end:]


def test_ripple_transient_deck_keeps_the_bench_measurement(cells):
    deck = model_bench.ripple_tran_deck(HEADER, cells, 9, 2.8e6)
    assert "meas tran out_pp pp differential from=$&tstart to=$&tstop" in deck
    assert ".csparam tstart={settle}" in deck and "settle=5u" in deck
    assert "vrail railsrc 0 pwl(" in deck
    assert deck.rstrip().endswith(".param ripple_hz=2.8e+06\n.end")
    assert ".option seed=9" in deck


def test_filter_ac_deck_keeps_the_cutoff_measure(cells):
    deck = model_bench.filter_ac_deck(HEADER, cells)
    assert "meas ac f3db when response_db=corner_db fall=last" in deck
    assert "wrdata filter_ac.txt response" in deck
    assert "MC_MM_SWITCH=0" in deck and "seed=1" in deck


def test_served_top_level_replaces_the_schematic_one(cells):
    deck = model_bench.filter_ac_deck(HEADER, cells)
    subcircuits = re.findall(r"^\.subckt (\S+)", deck, flags=re.M)
    assert subcircuits.count("arrevo_filter_core") == 1
    assert "arrevo_filter" not in subcircuits


def test_unserved_top_level_keeps_the_schematic_one(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt arrevo_section a b\n.ends\n", encoding="utf-8")
    subcircuits = re.findall(r"^\.subckt (\S+)", model_bench.filter_ac_deck(HEADER, str(path)), flags=re.M)
    assert subcircuits.count("arrevo_filter") == 1 and subcircuits.count("arrevo_filter_core") == 1


def test_missing_run_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.filter_ac_deck(HEADER, str(tmp_path / "cells.spice"))


def test_schematic_without_ends_fails(tmp_path):
    path = tmp_path / "broken.spice"
    path.write_text(".subckt arrevo_filter a b\nx1 a b cell\n", encoding="utf-8")
    with pytest.raises(MeasurementError):
        model_bench.schematic(path, {"arrevo_filter"})


def test_block_deck_states_the_top_level_loads_itself():
    deck = model_bench.block_deck(HEADER, "/run/cells.spice")
    assert "arrevo_filter.spice" not in deck
    assert re.search(r"^xcbp midp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7$", deck, flags=re.M)
    assert re.search(r"^xcbn midn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7$", deck, flags=re.M)
    assert len(re.findall(r"^xloads_\w+ .* model_top_loads$", deck, flags=re.M)) == 4

    # Section 2's nodes drive the buffer, and only the buffer drives the ADC's capacitance.
    assert len(re.findall(r"^xbuf_(\w+) rail 0 (\S+) (\S+) pinp_\1 pinn_\1 pinp_\1 pinn_\1 ibn2_\1 arrevo_buffer$",
                          deck, flags=re.M)) == 4
    assert re.search(r"^xbuf_n2 rail 0 o2p_n2 o2n_n2 ", deck, flags=re.M)
    assert len(re.findall(r"^cadc[pn]_(\w+) pin[pn]_\1 0 1p$", deck, flags=re.M)) == 8
    assert not re.search(r"^cadc\S* o2", deck, flags=re.M)


def test_block_deck_measures_every_transconductor():
    deck = model_bench.block_deck(HEADER, "/run/cells.spice")
    for name in ("gm_a1", "gm_b1", "gm_a2", "gm_b2", "h1", "h2"):
        assert re.search(rf"^let {name} = ", deck, flags=re.M)
    assert deck.count("arrevo_bias\n") == 4


def test_clean_log_passes():
    log = "No. of Data Rows : 61\nNote: Simulation executed from .control section\n"
    assert model_bench.checked_log("run", log) == log


@pytest.mark.parametrize("log", [(CASES / "model_bench_log_failed.txt").read_text(),
                                 "Error: no such vector v(outq)\nNo. of Data Rows : 61\n",
                                 "Warning: singular matrix:  check node outp\nNo. of Data Rows : 3\n",
                                 "doAnalyses: TRAN:  Timestep too small\n", ""])
def test_failed_logs_fail(log):
    with pytest.raises(MeasurementError):
        model_bench.checked_log("run", log)
