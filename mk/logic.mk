# Sequencer: d_cosim image, logic bench, OpenROAD flow

.PHONY: rtl logic logic-faults flow

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer.sv benches/sequencer_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $^

logic:
	tests/logic/run.sh

logic-faults:
	tests/logic/faults.sh

flow:
	flow/run.sh
