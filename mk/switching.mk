# ==============================================================================
# switching.mk  Block benches of the switching path
# ==============================================================================
# The block benches are recorded runs, not sign-off rows, so they run from a
# small configuration of their own on the locked corners.

SWITCHING_DIR     := build/switching
SWITCHING_CORNERS := typical slow fast

.PHONY: switching-output

$(SWITCHING_DIR)/switching.toml: mk/switching.mk
	mkdir -p $(SWITCHING_DIR)
	printf '%s\n' \
	  'include = "signoff/zantrel.limits.toml"' \
	  '[models]' \
	  'no_liberty = "block benches of the switching path"' \
	  '[spice]' \
	  'options = "method=gear klu"' \
	  '[library]' \
	  'cells = ["bias", "driver_rail", "clock_buffer", "latch_driver", "latch_driver_binary", "cell_array", "output_load", "sense", "preamp", "comparator"]' \
	  'schematic = "circuit/{cell}.sp"' \
	  '[[cell]]' \
	  'name = "cell_array"' \
	  'schematic = ["circuit/cell_array.sp", "circuit/unary_cell.sp", "circuit/trim_dac.sp", "circuit/binary_cell.sp", "circuit/spare_cell.sp"]' \
	  '[[bench]]' \
	  'name = "switching_output"' \
	  'deck = "benches/blocks/switching_output.sp"' > $@

$(SWITCHING_DIR)/setup.toml: mk/switching.mk
	mkdir -p $(SWITCHING_DIR)
	printf '%s\n' \
	  'include = "signoff/zantrel.limits.toml"' \
	  '[models]' \
	  'no_liberty = "block bench of the switching path"' \
	  '[spice]' \
	  'options = "method=gear"' \
	  '[library]' \
	  'cells = ["bias", "driver_rail", "clock_buffer", "latch_driver", "latch_driver_binary", "unary_cell", "trim_dac"]' \
	  'schematic = "circuit/{cell}.sp"' \
	  '[[bench]]' \
	  'name = "switching_setup"' \
	  'deck = "benches/blocks/switching_setup.sp"' \
	  '[[bench]]' \
	  'name = "switching_skew"' \
	  'deck = "benches/blocks/switching_skew.sp"' > $@

switching-output: $(SWITCHING_DIR)/switching.toml
	@for corner in $(SWITCHING_CORNERS); do \
	  signoff sim $< switching_output --corner $$corner --samples 0 \
	    --out $(SWITCHING_DIR)/switching_output.$$corner || exit 1; \
	done

# ------------------------------------------------------------------------------
# Setup and hold of the masters with the supplies apart
# ------------------------------------------------------------------------------
# Each run sets the supply that the corner leaves at its own value, so slow
# runs VDDA 1.08 V against DVDD 1.32 V, and fast VDDA 1.32 V against 1.08 V,
# and the other way round.

.PHONY: switching-setup

switching-setup: $(SWITCHING_DIR)/setup.toml
	signoff sim $< switching_setup --corner slow --samples 0 --at dvdd=1.32 --out $(SWITCHING_DIR)/setup.slow_dvdd_high
	signoff sim $< switching_setup --corner slow --samples 0 --at vdd=1.32 --out $(SWITCHING_DIR)/setup.slow_vdda_high
	signoff sim $< switching_setup --corner fast --samples 0 --at vdd=1.08 --out $(SWITCHING_DIR)/setup.fast_vdda_low
	signoff sim $< switching_setup --corner fast --samples 0 --at dvdd=1.08 --out $(SWITCHING_DIR)/setup.fast_dvdd_low
	python3 scripts/setup_table.py $(SWITCHING_DIR) > build/switching_setup.md
	cat build/switching_setup.md

# Both supplies at the same end, where d and db leave Q and Q_N of one flop
# with the least spread between them

.PHONY: switching-setup-tied

switching-setup-tied: $(SWITCHING_DIR)/setup.toml
	signoff sim $< switching_setup --corner slow --samples 0 --out $(SWITCHING_DIR)/setup.slow_tied
	signoff sim $< switching_setup --corner fast --samples 0 --out $(SWITCHING_DIR)/setup.fast_tied
	grep -h '_ps = ' $(SWITCHING_DIR)/setup.slow_tied/spec/switching_setup/*/run.log \
	  $(SWITCHING_DIR)/setup.fast_tied/spec/switching_setup/*/run.log
