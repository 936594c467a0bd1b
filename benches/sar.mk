# SAR sampling droop against sample rate at the typical corner in both bandwidths, with its table in doc/

SAR_SWEEP := build/sar_sweep
SAR_RATES := 2e6,4e6,8e6,16e6

# signoff sim exits non-zero when the droop rows miss their limit, which must not stop the table.
# A run that failed leaves no figures, and the table script refuses a sweep with any rate missing.
.PHONY: sar-sweep
sar-sweep: all setup
	rm -rf $(SAR_SWEEP)
	-signoff sim $(CONFIG) sar --corner tt --at fs=$(SAR_RATES) --out $(SAR_SWEEP)/narrow
	-signoff sim signoff/wide.toml sar --corner tt --at fs=$(SAR_RATES) --at bw=1 --at tone_hz=800e3 \
	  --at settle=3.75e-6 --out $(SAR_SWEEP)/wide
	$(PYTHON) tools/sar_sweep.py $(SAR_SWEEP)/narrow $(SAR_SWEEP)/wide doc/sar_droop.md --rates $(SAR_RATES) \
	  --label "commit $$(git describe --always --dirty), run on $$(date -u +%F)"
