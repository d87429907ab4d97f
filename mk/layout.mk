# ----------------------------------------------------------------------------
# layout.mk  Drawn layout of the SOPLA core
# ----------------------------------------------------------------------------

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/gds/sopla_core.gds
CORE_NETLISTS := cir/sopla_lna.spice cir/sopla_trim.spice cir/sopla_buf.spice \
                 cir/sopla_core.spice cir/sopla_values.spice

.PHONY: layout layout_png

layout: $(CORE_GDS)

$(CORE_GDS): layout/sopla_core.py $(CORE_NETLISTS)
	mkdir -p $(@D)
	$(LAYOUT_PYTHON) layout/sopla_core.py $@

# The picture in doc/, from the GDS just drawn
layout_png: $(CORE_GDS)
	python3 doc/layout_png.py $(CORE_GDS) doc/sopla_core_layout.png
