# Wake-up sequencer: d_cosim module and testbenches

SEQUENCER_RTL := rtl/arrevo_sequencer.sv
SEQUENCER_COSIM := rtl/arrevo_sequencer_cosim.sv
SEQUENCER_TB := tb/arrevo_sequencer_tb.sv

build/sequencer.vvp: $(SEQUENCER_RTL) $(SEQUENCER_COSIM)
	@mkdir -p $(@D)
	iverilog -g2012 -o build/sequencer.vvp $(SEQUENCER_RTL) $(SEQUENCER_COSIM)

build/sequencer_tb.vvp: $(SEQUENCER_RTL) $(SEQUENCER_TB) tb/sequencer_harness.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I tb -o build/sequencer_tb.vvp $(SEQUENCER_RTL) $(SEQUENCER_TB)

# vvp exits 0 even when checks fail, so the closing lines decide.
# The benches around the model and from time zero are built and run by signoff's logic bench script.
.PHONY: test-rtl test-rtl-logic
test-rtl-logic:
	@mkdir -p build
	sh tb/run_logic.sh build/sequencer_logic > build/sequencer_logic.counts; status=$$?; \
	  cat build/sequencer_logic.counts; \
	  test $$status -eq 0 && grep -Eq '^failures = 0$$' build/sequencer_logic.counts && \
	  grep -Eq '^unknown_outputs = 0$$' build/sequencer_logic.counts

test-rtl: build/sequencer_tb.vvp test-rtl-logic
	vvp -n build/sequencer_tb.vvp > build/sequencer_tb.log; status=$$?; \
	  cat build/sequencer_tb.log; \
	  test $$status -eq 0 && grep -Eq '^[1-9][0-9]* passed, 0 failed$$' build/sequencer_tb.log
