# ==============================================================================
# top.mk  Whole macro at typical, a recorded run
# ==============================================================================
# The run takes about an hour of CPU, so it is kept out of CI. It runs from a
# small configuration of its own on the locked corners, with the extracted
# array as in the sign-off.

TOP_DIR  := build/top
TOP_PAGE := runs/top/typical.md
TOP_RUN  := signoff sim $(TOP_DIR)/top.toml top --corner typical --samples 0 --out $(TOP_DIR)/run
TRIM_RUN := signoff sim signoff/zantrel.toml trim_cosim --corner typical --samples 0 --out $(TOP_DIR)/trim_cosim

.PHONY: top

$(TOP_DIR)/top.toml: mk/top.mk
	mkdir -p $(TOP_DIR)
	printf '%s\n' \
	  'include = "signoff/zantrel.limits.toml"' \
	  '[models]' \
	  'no_liberty = "recorded run of the whole macro"' \
	  '[spice]' \
	  'options = "method=gear klu"' \
	  '[library]' \
	  'cells = ["bias", "driver_rail", "clock_buffer", "latch_driver", "decoder", "sequencer", "cell_array", "output_load", "sense", "preamp", "comparator"]' \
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

# trim_cosim at typical gives the code that the d_cosim sequencer finds for
# the same cell. Its failure leaves the comparison out of the page.
TRIM_LOG := $(TOP_DIR)/trim_cosim/spec/trim_cosim/typical/command.log

$(TRIM_LOG): $(wildcard circuit/*.sp) benches/trim_cosim.py build/gen/sequencer.vvp
	mkdir -p $(TOP_DIR)
	-$(TRIM_RUN) > $(TOP_DIR)/trim_cosim.log 2>&1

# The page is written whatever the result, and a failed run still fails here
top: all $(TOP_DIR)/top.toml
	-$(MAKE) --no-print-directory $(TRIM_LOG)
	echo '$(TOP_RUN)' > $(TOP_DIR)/command
	/usr/bin/time -o $(TOP_DIR)/cpu -f 'cpu_s %U %S' $(TOP_RUN) > $(TOP_DIR)/sim.log 2>&1; \
	  echo $$? > $(TOP_DIR)/status
	python3 benches/top.py --record $(TOP_DIR) $(TOP_PAGE) \
	  --trim-cosim $(TRIM_LOG)
	test "$$(cat $(TOP_DIR)/status)" = 0
