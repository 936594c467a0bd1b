# Arrevo build, tests and testbench runs

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/arrevo.toml

.PHONY: all setup test test-tools function signoff clean

all: build/sequencer.vvp build/gds/arrevo_section.gds

# drawn integrator section
build/gds/arrevo_section.gds: layout/arrevo_section.py layout/devices.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/arrevo_section.py $@

include rtl/rtl.mk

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

clean:
	rm -rf build spec
