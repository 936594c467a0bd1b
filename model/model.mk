# Real-number model: its ripple sweep at each corner in both bw modes, with a table and a plot in doc/

MODEL_CONFIG ?= $(CONFIG)
MODEL_WIDE_CONFIG ?= signoff/wide.toml
MODEL_CORNERS := tt slow_cold fast_hot

# The plot is drawn from whatever corners ran, and a failed corner still fails the target.
.PHONY: model-sweep
model-sweep: all setup
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	@mkdir -p build/model
	status=0; \
	$(PYTHON) model/model_sweep.py --config $(MODEL_CONFIG) --wide-config $(MODEL_WIDE_CONFIG) \
	  --corners $(MODEL_CORNERS) \
	  --out build/model --table doc/model_sweep.md --csv build/model/sweep.csv \
	  --seeds-csv build/model/seeds.csv --checks-csv build/model/checks.csv || status=$$?; \
	$(PYTHON) model/plot_model_sweep.py build/model/sweep.csv build/model/seeds.csv \
	  build/model/checks.csv doc/model_ripple_sweep.png || status=1; \
	exit $$status
