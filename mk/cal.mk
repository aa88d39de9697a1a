# ==============================================================================
# cal.mk  Sequencer build and testbench rules
# ==============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp

.PHONY: sequencer sequencer-tb

# Sequencer for d_cosim. Phase lengths in cal_clk cycles can be set on the
# command line, e.g. make sequencer SEQUENCER_TIMING="-Psequencer_cosim.AZ_CYCLES=4".
SEQUENCER_TIMING ?=

sequencer: build/gen/sequencer.vvp

build/gen/sequencer.vvp: rtl/sequencer.sv benches/cosim/sequencer_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_cosim $(SEQUENCER_TIMING) -o $@ $^

# Self-checking testbench
sequencer-tb: build/gen/sequencer_tb.vvp
	$(VVP) -n $<

build/gen/sequencer_tb.vvp: rtl/sequencer.sv tb/sequencer_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^
