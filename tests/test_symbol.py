"""The macro's xschem symbol netlists against netlist/arrevo_filter.spice, pin for pin."""

import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT


def netlist(tmp_path, schematic):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    (tmp_path / ".xschem").mkdir()
    paths = f"{ROOT / 'xschem'}:{ROOT / 'netlist'}"
    command = ["xschem", "-n", "-s", "-q", "-x", "-o", str(tmp_path),
               "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{paths}", str(schematic)]
    subprocess.run(command, cwd=tmp_path, env={**os.environ, "HOME": str(tmp_path)},
                   capture_output=True, text=True, timeout=120, check=False)
    output = tmp_path / (schematic.stem + ".spice")
    if not output.exists():
        pytest.fail(f"xschem wrote no netlist for {schematic.name}")
    return output.read_text(encoding="utf-8")


def test_symbol_pins_follow_the_subcircuit(tmp_path):
    text = netlist(tmp_path, CASES / "arrevo_symbol.sch")
    subckt = re.search(r"^\.subckt arrevo_filter (.*)$", (ROOT / "netlist" / "arrevo_filter.spice").read_text(), re.M)
    instance = re.search(r"^x1 (.*) arrevo_filter$", text, re.M)
    assert subckt and instance
    # each pin of the test schematic is labelled with its own name in capitals
    assert instance.group(1).split() == [name.upper() for name in subckt.group(1).split()]


def test_symbol_includes_the_macro_and_its_blocks(tmp_path):
    text = netlist(tmp_path, CASES / "arrevo_symbol.sch")
    includes = re.findall(r"^\.include (\S+)$", text, re.M)
    assert [os.path.basename(path) for path in includes] == ["arrevo_filter.spice", "arrevo_section.spice",
                                                              "arrevo_bias.spice", "arrevo_buffer.spice"]
    assert all(os.path.isfile(path) for path in includes)
