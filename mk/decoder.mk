# ==============================================================================
# decoder.mk  Transistor netlist of the synthesised decoder
# ==============================================================================

.PHONY: decoder

decoder: build/gen/decoder.sp

build/gen/decoder.json: rtl/decoder.sv synth/decoder.tcl
	mkdir -p build/gen
	yosys -q -l build/gen/decoder_yosys.log -c synth/decoder.tcl

build/gen/decoder.sp: build/gen/decoder.json scripts/decoder_netlist.py
	python3 scripts/decoder_netlist.py build/gen/decoder.json $@
