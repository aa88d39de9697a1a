# ==============================================================================
# datasheet.mk  Datasheet curves from a recorded sign-off
# ==============================================================================
# SOURCE is the spec folder of a sign-off run and LABEL its name in the
# captions. MODEL and MODEL_LABEL name the model runs when they come from
# another run than SOURCE.

SOURCE      ?= build/signoff/zantrel/spec
LABEL       ?=
MODEL       ?= $(SOURCE)
MODEL_LABEL ?= $(LABEL)

.PHONY: datasheet-plots

datasheet-plots:
	@test -n "$(LABEL)" || { echo "datasheet-plots: LABEL must name the run, e.g. LABEL=\"sign-off of commit 710f64a\""; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py --source "$(SOURCE)" --label "$(LABEL)" \
	    --model "$(MODEL)" --model-label "$(MODEL_LABEL)"
