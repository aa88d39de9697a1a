# ==============================================================================
# cal.mk  Sequencer build and testbench rules
# ==============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp

.PHONY: sequencer sequencer-netlist sequencer-tb

# Sequencer for d_cosim. Phase lengths in cal_clk cycles can be set on the
# command line, e.g. make sequencer SEQUENCER_TIMING="-Psequencer_cosim.AZ_CYCLES=4".
SEQUENCER_TIMING ?=

sequencer: build/gen/sequencer.vvp sequencer-netlist

build/gen/sequencer.vvp: rtl/sequencer.sv benches/cosim/sequencer_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_cosim $(SEQUENCER_TIMING) -o $@ $^

# Self-checking testbench
sequencer-tb: build/gen/sequencer_tb.vvp
	$(VVP) -n $<

build/gen/sequencer_tb.vvp: rtl/sequencer.sv tb/sequencer_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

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
