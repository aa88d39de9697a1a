# ==============================================================================
# decoder.mk  Netlists of the synthesised decoder
# ==============================================================================

.PHONY: decoder

decoder: build/gen/decoder.sp

build/gen/decoder.json build/gen/decoder.v &: rtl/decoder.sv synth/decoder.tcl synth/decoder_flops.v
	mkdir -p build/gen
	yosys -q -l build/gen/decoder_yosys.log -c synth/decoder.tcl

build/gen/decoder.sp: build/gen/decoder.json scripts/decoder_netlist.py
	python3 scripts/decoder_netlist.py build/gen/decoder.json $@

# ------------------------------------------------------------------------------
# Data-to-clock skew sweep at slow
# ------------------------------------------------------------------------------
# The sweep is a recorded run, not a sign-off row, so it runs from the small
# configuration of the switching benches (mk/switching.mk).

SKEW_DIR := build/skew_sweep

.PHONY: skew-sweep

skew-sweep: build/switching/setup.toml
	signoff sim $< switching_skew --corner slow --samples 0 --out $(SKEW_DIR)/run
	grep '^skew_row' $(SKEW_DIR)/run/spec/switching_skew/slow/run.log | cut -c 9- > build/skew_sweep.txt
	cat build/skew_sweep.txt
