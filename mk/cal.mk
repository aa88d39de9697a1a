# ==============================================================================
# cal.mk  Sequencer build and testbench rules
# ==============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp

.PHONY: sequencer sequencer-tb

# Sequencer for d_cosim
sequencer: build/gen/sequencer.vvp

build/gen/sequencer.vvp: rtl/sequencer.sv benches/cosim/sequencer_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ $^

# Self-checking testbench
sequencer-tb: build/gen/sequencer_tb.vvp
	$(VVP) -n $<

build/gen/sequencer_tb.vvp: rtl/sequencer.sv tb/sequencer_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^
