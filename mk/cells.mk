# ==============================================================================
# cells.mk  Block benches of the current cells
# ==============================================================================

CELLS_CONFIG  ?= signoff/zantrel.toml
CELLS_BENCHES := cells_unary cells_binary
CELLS_CORNERS := typical slow fast
CELLS_SAMPLES ?= 4

.PHONY: cells-check

cells-check:
	@for bench in $(CELLS_BENCHES); do \
	  for corner in $(CELLS_CORNERS); do \
	    signoff sim $(CELLS_CONFIG) $$bench --corner $$corner --samples 0 \
	      --at dvdd=1.08,1.32 --out build/cells/$$bench.$$corner || exit 1; \
	  done; \
	done
	@for corner in $(CELLS_CORNERS); do \
	  signoff sim $(CELLS_CONFIG) cells_mismatch --corner $$corner --samples $(CELLS_SAMPLES) -j 2 \
	    --out build/cells/cells_mismatch.$$corner || exit 1; \
	done
