# ==============================================================================
# top.mk  Whole macro at one corner, a recorded run
# ==============================================================================
# A run takes about an hour of CPU, so it is kept out of CI. It runs from a
# small configuration of its own on the locked corners, with the extracted
# array as in the sign-off. make top runs typical and slow, one after the
# other or side by side with make -j2 top.

TOP_CORNERS ?= typical slow
TOP_BASE    := build/top

.PHONY: top

top: $(addprefix top-,$(TOP_CORNERS))

build/gen/scan_receiver.vvp: benches/cosim/scan_receiver.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s scan_receiver -o $@ $<

$(TOP_BASE)/top.toml: mk/top.mk
	mkdir -p $(TOP_BASE)
	printf '%s\n' \
	  'include = "signoff/zantrel.limits.toml"' \
	  '[models]' \
	  'no_liberty = "recorded run of the whole macro"' \
	  '[spice]' \
	  'options = "method=gear klu"' \
	  '[library]' \
	  'cells = ["bias", "driver_rail", "clock_buffer", "latch_driver", "latch_driver_binary", "decoder", "sequencer", "cell_array", "output_load", "sense", "preamp", "comparator"]' \
	  'schematic = "circuit/{cell}.sp"' \
	  '[[cell]]' \
	  'name = "cell_array"' \
	  'schematic = ["circuit/cell_array.sp", "circuit/unary_cell.sp", "circuit/trim_dac.sp", "circuit/binary_cell.sp", "circuit/spare_cell.sp"]' \
	  'layout = "build/layout/cell_array.gds"' \
	  'extracted = "build/extracted/cell_array_merged.spice"' \
	  '[[cell]]' \
	  'name = "decoder"' \
	  'schematic = "build/gen/decoder.sp"' \
	  '[[cell]]' \
	  'name = "sequencer"' \
	  'schematic = "build/gen/sequencer.sp"' \
	  '[[bench]]' \
	  'name = "top"' \
	  'minutes = 240' \
	  'deck = "benches/top.sp"' \
	  'post = "python3 benches/top.py"' > $@

# trim_cosim at the same corner gives the code that the d_cosim sequencer
# finds for the same cell. Its failure leaves the comparison out of the page.
# The page is written whatever the result, and a failed run still fails here.
top-%: all build/gen/scan_receiver.vvp $(TOP_BASE)/top.toml
	mkdir -p $(TOP_BASE)/$*
	git describe --always --dirty > $(TOP_BASE)/$*/commit
	-signoff sim signoff/zantrel.toml trim_cosim --corner $* --samples 0 --out $(TOP_BASE)/$*/trim_cosim \
	  > $(TOP_BASE)/$*/trim_cosim.log 2>&1
	echo 'signoff sim $(TOP_BASE)/top.toml top --corner $* --samples 0 --out $(TOP_BASE)/$*/run' \
	  > $(TOP_BASE)/$*/command
	/usr/bin/time -o $(TOP_BASE)/$*/cpu -f 'cpu_s %U %S' \
	  signoff sim $(TOP_BASE)/top.toml top --corner $* --samples 0 --out $(TOP_BASE)/$*/run \
	  > $(TOP_BASE)/$*/sim.log 2>&1; echo $$? > $(TOP_BASE)/$*/status
	python3 benches/top.py --record $(TOP_BASE)/$* runs/top/$*.md --corner $* \
	  --trim-cosim $(TOP_BASE)/$*/trim_cosim/spec/trim_cosim/$*/command.log
	test "$$(cat $(TOP_BASE)/$*/status)" = 0
