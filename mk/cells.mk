# ==============================================================================
# cells.mk  Block benches of the current cells
# ==============================================================================
# The block benches are recorded runs, not sign-off rows, so they run from
# benches/blocks/blocks.toml on the locked corners.

BLOCKS        := benches/blocks/blocks.toml
CELLS_DIR     := build/cells
CELLS_BENCHES := cells_unary cells_binary
CELLS_CORNERS := typical slow fast
CELLS_SAMPLES ?= 4

.PHONY: cells-check

cells-check:
	@for bench in $(CELLS_BENCHES); do \
	  for corner in $(CELLS_CORNERS); do \
	    signoff sim $(BLOCKS) $$bench --corner $$corner --samples 0 \
	      --at dvdd=1.08,1.32 --out $(CELLS_DIR)/$$bench.$$corner || exit 1; \
	  done; \
	done
	@for corner in $(CELLS_CORNERS); do \
	  signoff sim $(BLOCKS) cells_mismatch --corner $$corner --samples $(CELLS_SAMPLES) -j 2 \
	    --out $(CELLS_DIR)/cells_mismatch.$$corner || exit 1; \
	done

# ------------------------------------------------------------------------------
# Block budgets from fixed-seed samples
# ------------------------------------------------------------------------------

BUDGET_BENCHES := cells_mismatch cal_sense cal_offset cal_trim_bit switching_driver

.PHONY: budgets

budgets:
	mkdir -p build
	git describe --always --dirty --exclude '*' > build/budgets.commit
	signoff sim $(BLOCKS) $(BUDGET_BENCHES) -j 4 --out build/budgets
	$(PYTHON) scripts/block_table.py budgets $(BLOCKS) build/budgets/spec doc/budgets.md

# ------------------------------------------------------------------------------
# Blocks at the crossed corners
# ------------------------------------------------------------------------------

# A missed row is a result to record, so the page is written either way and
# make reports the miss as ignored.
CROSSED         := benches/blocks/crossed.toml
CROSSED_BENCHES := cells_unary cells_binary cal_sense cal_offset cal_trim_loop \
                   switching_driver switching_park switching_decoder

.PHONY: crossed

crossed:
	mkdir -p build
	git describe --always --dirty --exclude '*' > build/crossed.commit
	-signoff sim $(CROSSED) $(CROSSED_BENCHES) -j 4 --out build/crossed
	$(PYTHON) scripts/block_table.py crossed $(CROSSED) build/crossed/spec doc/crossed.md
