# Arrevo build, tests and testbench runs

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/arrevo.toml

.PHONY: all setup test test-tools function signoff datasheet-plots clean

all: build/sequencer.vvp build/gds/arrevo_section.gds

# drawn integrator section
build/gds/arrevo_section.gds: layout/arrevo_section.py layout/devices.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/arrevo_section.py $@

include rtl/rtl.mk
include flow/flow.mk
include model/model.mk

test: test-tools test-rtl

# Python packages that the measurement scripts and their tests import
setup:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

test-tools: setup
	$(PYTHON) -m pytest -q tests

# the main job: the whole filter woken by its sequencer, typical corner
function: all
	signoff sim $(CONFIG) function --corner tt

signoff: all
	signoff run $(CONFIG)

# datasheet curves, from their own runs of the benches
PLOT_RUNS := build/plots
datasheet-plots: all
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	for corner in tt slow_cold fast_hot; do \
	  signoff sim $(CONFIG) ac --corner $$corner --out $(PLOT_RUNS)/ac_$$corner || exit 1; \
	done
	signoff sim $(CONFIG) wake --corner slow_cold --out $(PLOT_RUNS)/wake_slow_cold
	signoff sim $(CONFIG) sfdr --corner slow_cold --out $(PLOT_RUNS)/sfdr_slow_cold
	$(PYTHON_EXE) layout/plot_section.py build/gds/arrevo_section.gds $(PLOT_RUNS)/section_layout_raw.png 700
	$(PYTHON) tools/datasheet_plots.py --runs $(PLOT_RUNS) --out doc \
	  --label "commit $$(git describe --always --dirty), $$(date -u +%F)"

clean:
	rm -rf build spec
