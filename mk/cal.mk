# ==============================================================================
# cal.mk  Sequencer build for d_cosim
# ==============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp

.PHONY: sequencer

# Sequencer for d_cosim. Phase lengths in cal_clk cycles can be set on the
# command line, e.g. make sequencer SEQUENCER_TIMING="-Psequencer_cosim.AZ_CYCLES=4".
SEQUENCER_TIMING ?=

sequencer: build/gen/sequencer.vvp

build/gen/sequencer.vvp: rtl/sequencer.sv benches/cosim/sequencer_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_cosim $(SEQUENCER_TIMING) -o $@ $^
