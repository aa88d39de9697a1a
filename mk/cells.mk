# ==============================================================================
# cells.mk  Block benches of the current cells
# ==============================================================================
# The block benches are recorded runs, not sign-off rows, so they run from a
# small configuration of their own on the locked corners.

CELLS_DIR     := build/cells
CELLS_BENCHES := cells_unary cells_binary
CELLS_CORNERS := typical slow fast
CELLS_SAMPLES ?= 4

.PHONY: cells-check

$(CELLS_DIR)/cells.toml: mk/cells.mk
	mkdir -p $(CELLS_DIR)
	printf '%s\n' \
	  'include = "signoff/zantrel.limits.toml"' \
	  '[models]' \
	  'no_liberty = "block benches of the current cells"' \
	  '[spice]' \
	  'options = "method=gear klu"' \
	  '[library]' \
	  'cells = ["bias", "output_load", "cell_array"]' \
	  'schematic = "circuit/{cell}.sp"' \
	  '[[cell]]' \
	  'name = "cell_array"' \
	  'schematic = ["circuit/cell_array.sp", "circuit/unary_cell.sp", "circuit/trim_dac.sp", "circuit/binary_cell.sp", "circuit/spare_cell.sp"]' \
	  '[[bench]]' \
	  'name = "cells_unary"' \
	  'deck = "benches/blocks/cells_unary.sp"' \
	  '[[bench]]' \
	  'name = "cells_binary"' \
	  'deck = "benches/blocks/cells_binary.sp"' \
	  '[[bench]]' \
	  'name = "cells_mismatch"' \
	  'deck = "benches/blocks/cells_mismatch.sp"' > $@

cells-check: $(CELLS_DIR)/cells.toml
	@for bench in $(CELLS_BENCHES); do \
	  for corner in $(CELLS_CORNERS); do \
	    signoff sim $< $$bench --corner $$corner --samples 0 \
	      --at dvdd=1.08,1.32 --out $(CELLS_DIR)/$$bench.$$corner || exit 1; \
	  done; \
	done
	@for corner in $(CELLS_CORNERS); do \
	  signoff sim $< cells_mismatch --corner $$corner --samples $(CELLS_SAMPLES) -j 2 \
	    --out $(CELLS_DIR)/cells_mismatch.$$corner || exit 1; \
	done
