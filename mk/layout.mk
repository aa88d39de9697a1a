# ==============================================================================
# layout.mk  Drawn current-cell array
# ==============================================================================

.PHONY: layout

all: layout

layout: build/layout/cell_array.gds

build/layout/cell_array.gds: layout/cell_array.py
	$(PYTHON) layout/cell_array.py --gds $@ --png doc/cell_array_floorplan.png
