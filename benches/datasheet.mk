# Datasheet figures that no row holds, each with its table in doc/: the output offset over mismatch
# seeds and linearity against tone amplitude, both on the whole extracted macro

DATASHEET_CONFIG := benches/datasheet.toml
DATASHEET_JOBS ?= 2
DATASHEET_LABEL = commit $$(git describe --always --dirty), run on $$(date -u +%F)

OFFSET_RUNS := build/offset
OFFSET_SEEDS := 20

LINEARITY_RUNS := build/linearity
LINEARITY_CORNERS := tt,slow_cold,fast_hot
LINEARITY_VPP := 0.2,0.4,0.6,0.7,0.75,0.8,0.85,0.9,1.0,1.1,1.2,1.3,1.4,1.5,1.6,1.7,1.8

.PHONY: offset linearity

# operating points of every seed in both modes, then a transient from precharge on the first two seeds
offset: all setup
	rm -rf $(OFFSET_RUNS)
	signoff sim -j $(DATASHEET_JOBS) $(DATASHEET_CONFIG) offset --corner tt --at bw=0,1 --samples $(OFFSET_SEEDS) \
	  --out $(OFFSET_RUNS)/seeds
	signoff sim -j $(DATASHEET_JOBS) $(DATASHEET_CONFIG) offset --corner tt --at bw=0,1 --at settle=30e-6 --samples 2 \
	  --out $(OFFSET_RUNS)/check
	$(PYTHON) tools/offset_table.py $(OFFSET_RUNS)/seeds $(OFFSET_RUNS)/check doc/offset.md --count $(OFFSET_SEEDS) \
	  --label "$(DATASHEET_LABEL)"

# the 50 kHz tone on a flat supply at bw = 0, and the output noise at the same corners
linearity: all setup
	rm -rf $(LINEARITY_RUNS)
	signoff sim -j $(DATASHEET_JOBS) $(DATASHEET_CONFIG) noise --corner $(LINEARITY_CORNERS) --out $(LINEARITY_RUNS)/noise
	signoff sim -j $(DATASHEET_JOBS) $(DATASHEET_CONFIG) sfdr --corner $(LINEARITY_CORNERS) --at ripple_vpp=0 \
	  --at tone_vpp=$(LINEARITY_VPP) --out $(LINEARITY_RUNS)/sweep
	$(PYTHON) tools/linearity.py $(LINEARITY_RUNS)/sweep $(LINEARITY_RUNS)/noise doc/linearity.md \
	  --corners $(LINEARITY_CORNERS) --amplitudes $(LINEARITY_VPP) --label "$(DATASHEET_LABEL)"
