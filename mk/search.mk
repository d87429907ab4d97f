# ----------------------------------------------------------------------------
# search.mk  Device characterisation and network search targets
# ----------------------------------------------------------------------------

CHAR_DEVICE := build/char/device.json
# Req targets searched at once; the choice does not depend on it
SEARCH_JOBS ?= $(shell nproc)

.PHONY: char search search_rebuilt wires

char: $(CHAR_DEVICE)

$(CHAR_DEVICE): benches/char/device.spice benches/char/buffer.spice benches/char/bank.spice benches/fixture.spice \
		cir/sopla_bias.spice cir/sopla_buf.spice cir/sopla_trim.spice sopla/char.py sopla/rf.py signoff/sopla.limits.toml
	python3 -m sopla.char --out $@

search: cir/sopla_values.spice

cir/sopla_values.spice: $(CHAR_DEVICE) benches/char/network.spice cir/sopla_wires.spice cir/sopla_trim.spice cir/sopla_buf.spice cir/sopla_core.spice benches/fixture.spice sopla/search.py
	python3 -m sopla.search --device $(CHAR_DEVICE) --out $@ --command "make search" --jobs $(SEARCH_JOBS)

# The search again into build/, for the sign-off's rebuilt check against the
# committed values
SEARCH_REBUILT := build/search/sopla_values.spice

search_rebuilt: $(SEARCH_REBUILT)

$(SEARCH_REBUILT): $(CHAR_DEVICE) benches/char/network.spice cir/sopla_wires.spice cir/sopla_trim.spice cir/sopla_buf.spice cir/sopla_core.spice benches/fixture.spice sopla/search.py
	mkdir -p $(@D)
	python3 -m sopla.search --device $(CHAR_DEVICE) --out $@ --command "make search" --jobs $(SEARCH_JOBS)

# Wire loads for the search from the extraction of the core as drawn now. Run
# by hand after a layout change, then `make search`; not part of the build,
# since the layout is drawn from the search's values.
wires: layout
	signoff extract signoff/sopla_core.toml sopla_core
	python3 -m sopla.wires build/extracted/sopla_core.spice --out cir/sopla_wires.spice
