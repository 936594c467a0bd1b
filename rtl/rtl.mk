# Wake-up sequencer: d_cosim module and testbench

SEQUENCER_RTL := rtl/arrevo_sequencer.sv
SEQUENCER_COSIM := rtl/arrevo_sequencer_cosim.sv
SEQUENCER_TB := tb/arrevo_sequencer_tb.sv

build/sequencer.vvp: $(SEQUENCER_RTL) $(SEQUENCER_COSIM)
	@mkdir -p $(@D)
	iverilog -g2012 -o build/sequencer.vvp $(SEQUENCER_RTL) $(SEQUENCER_COSIM)

build/sequencer_tb.vvp: $(SEQUENCER_RTL) $(SEQUENCER_TB)
	@mkdir -p $(@D)
	iverilog -g2012 -o build/sequencer_tb.vvp $(SEQUENCER_RTL) $(SEQUENCER_TB)

# vvp exits 0 even when checks fail, so the closing line decides
.PHONY: test-rtl
test-rtl: build/sequencer_tb.vvp
	vvp -n build/sequencer_tb.vvp > build/sequencer_tb.log; status=$$?; \
	  cat build/sequencer_tb.log; \
	  test $$status -eq 0 && grep -Eq '^[1-9][0-9]* passed, 0 failed$$' build/sequencer_tb.log
