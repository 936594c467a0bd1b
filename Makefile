# Arrevo build, tests and testbench runs

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/arrevo.toml

.PHONY: all lef setup test test-tools function signoff datasheet-plots clean

all: build/sequencer.vvp build/gds/arrevo_section.gds build/gds/arrevo_bias.gds build/gds/arrevo_buffer.gds build/gds/arrevo_filter.gds build/lef/arrevo_filter.lef

# drawn integrator section
build/gds/arrevo_section.gds: layout/arrevo_section.py layout/devices.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/arrevo_section.py $@

# drawn bias block
build/gds/arrevo_bias.gds: layout/arrevo_bias.py layout/devices.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/arrevo_bias.py $@

# drawn output buffer
build/gds/arrevo_buffer.gds: layout/arrevo_buffer.py layout/devices.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/arrevo_buffer.py $@

# drawn top level: both sections, the bias block, the buffer, balance MIMs, rings and pins
build/gds/arrevo_filter.gds: layout/arrevo_filter.py layout/devices.py build/gds/arrevo_section.gds build/gds/arrevo_bias.gds build/gds/arrevo_buffer.gds
	$(PYTHON_EXE) layout/arrevo_filter.py build/gds/arrevo_section.gds build/gds/arrevo_bias.gds build/gds/arrevo_buffer.gds $@

# LEF abstract of the macro, written by Magic. lef/arrevo_filter.lef is its committed copy, which
# `make lef` renews and the macro configuration holds equal to a fresh one.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build/lef/arrevo_filter.lef: build/gds/arrevo_filter.gds lef/write_lef.tcl
	@mkdir -p $(@D)
	LEF_GDS=$< LEF_OUT=$@.magic magic -dnull -noconsole -rcfile $(MAGICRC) lef/write_lef.tcl > $(@D)/write_lef.log 2>&1
	grep -q "^END LIBRARY" $@.magic
	{ echo "# Written by Magic from build/gds/arrevo_filter.gds with lef/write_lef.tcl (make lef); do not edit"; cat $@.magic; } > $@
	rm $@.magic

lef: build/lef/arrevo_filter.lef
	cp $< lef/arrevo_filter.lef

include rtl/rtl.mk
include flow/flow.mk
include model/model.mk
include benches/sar.mk
include benches/datasheet.mk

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
	# at bw = 1 the specification's cutoff row misses by design, so that run's exit status is not
	# used; the plot script refuses any run that left no response
	for corner in tt slow_cold fast_hot; do \
	  signoff sim $(CONFIG) ac --corner $$corner --out $(PLOT_RUNS)/ac_$$corner || exit 1; \
	  signoff sim $(CONFIG) ac --corner $$corner --at bw=1 --out $(PLOT_RUNS)/ac_$${corner}_bw1 || true; \
	done
	signoff sim $(CONFIG) wake --corner slow_cold --out $(PLOT_RUNS)/wake_slow_cold
	signoff sim signoff/wide.toml mode --corner slow_cold --out $(PLOT_RUNS)/mode_slow_cold
	signoff sim $(CONFIG) sfdr --corner slow_cold --out $(PLOT_RUNS)/sfdr_slow_cold
	$(PYTHON_EXE) layout/plot_layout.py build/gds/arrevo_section.gds $(PLOT_RUNS)/section_layout_raw.png 700
	$(PYTHON_EXE) layout/plot_layout.py build/gds/arrevo_filter.gds $(PLOT_RUNS)/filter_layout_raw.png 900
	$(PYTHON) tools/datasheet_plots.py --runs $(PLOT_RUNS) --out doc \
	  --label "commit $$(git describe --always --dirty), $$(date -u +%F)"

clean:
	rm -rf build spec
