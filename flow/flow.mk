# Stock OpenROAD flow on the sequencer, sky130hd

.PHONY: flow
flow:
	flow/run.sh
