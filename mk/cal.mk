# ==============================================================================
# cal.mk  Sequencer build for d_cosim
# ==============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp

.PHONY: sequencer sequencer-netlist

# Sequencer for d_cosim. Phase lengths in cal_clk cycles can be set on the
# command line, e.g. make sequencer SEQUENCER_TIMING="-Psequencer_cosim.AZ_CYCLES=4".
SEQUENCER_TIMING ?=

sequencer: build/gen/sequencer.vvp sequencer-netlist

build/gen/sequencer.vvp: rtl/sequencer.sv benches/cosim/sequencer_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_cosim $(SEQUENCER_TIMING) -o $@ $^

# ------------------------------------------------------------------------------
# Standard-cell netlists
# ------------------------------------------------------------------------------
# The OpenROAD flow and the top-level bench take the same synthesis.

sequencer-netlist: build/gen/sequencer.sp

build/gen/sequencer.json build/gen/sequencer.v &: rtl/sequencer.sv synth/sequencer.tcl
	mkdir -p build/gen
	yosys -q -l build/gen/sequencer_yosys.log -c synth/sequencer.tcl

build/gen/sequencer.sp: build/gen/sequencer.json scripts/decoder_netlist.py
	python3 scripts/decoder_netlist.py --top sequencer build/gen/sequencer.json $@
