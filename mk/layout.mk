# ==============================================================================
# layout.mk  Drawn current-cell array and its extraction
# ==============================================================================

.PHONY: layout extracted

all: layout extracted

ARRAY_SCHEMATIC := circuit/cell_array.sp circuit/unary_cell.sp circuit/trim_dac.sp \
                   circuit/binary_cell.sp circuit/spare_cell.sp

layout: build/layout/cell_array.gds

build/layout/cell_array.gds: layout/cell_array.py
	$(PYTHON) layout/cell_array.py --gds $@ --png doc/cell_array_floorplan.png

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
# The whole-circuit benches simulate the merged netlist, one instance for
# each schematic device, because Magic's one instance a finger would more
# than double their run time.

extracted: build/extracted/cell_array_merged.spice

build/extracted/cell_array.spice: build/layout/cell_array.gds signoff/cell_array.toml $(ARRAY_SCHEMATIC)
	$(SIGNOFF) extract signoff/cell_array.toml cell_array

build/extracted/cell_array_merged.spice: build/extracted/cell_array.spice layout/merge_extracted.py $(ARRAY_SCHEMATIC)
	$(PYTHON) layout/merge_extracted.py $< $@ --schematic $(ARRAY_SCHEMATIC)
