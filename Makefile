# ==============================================================================
# Makefile  Zantrel build, benches and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
BUILD   := build

.PHONY: all tables test demo signoff clean

all: decoder sequencer

-include mk/*.mk

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) scripts/tables.py

# ------------------------------------------------------------------------------
# Tests and the main run
# ------------------------------------------------------------------------------

test: all logic-check
	$(PYTHON) -m pytest -q tests

demo: all
	$(SIGNOFF) sim signoff/zantrel.toml dac_function --corner typical --samples 0
	$(PYTHON) scripts/plot_output.py

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: all
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
