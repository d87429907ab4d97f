# ----------------------------------------------------------------------------
# layout.mk  Drawn layout of the SOPLA core
# ----------------------------------------------------------------------------

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/gds/sopla_core.gds

.PHONY: layout layout_png

# The script reads its sizes from the netlists, so it is rerun every time
# instead of listing cir/sopla_values.spice, whose rule would start the search.
layout:
	mkdir -p $(dir $(CORE_GDS))
	$(LAYOUT_PYTHON) layout/sopla_core.py $(CORE_GDS)

# The picture in doc/, from the GDS just drawn
layout_png: layout
	python3 doc/layout_png.py $(CORE_GDS) doc/sopla_core_layout.png
