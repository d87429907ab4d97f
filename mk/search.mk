# ----------------------------------------------------------------------------
# search.mk  Device characterisation and network search targets
# ----------------------------------------------------------------------------

CHAR_DEVICE := build/char/device.json
# Req targets searched at once; the choice does not depend on it
SEARCH_JOBS ?= $(shell nproc)
SEARCH_INPUTS := $(CHAR_DEVICE) benches/char/network.spice cir/sopla_wires.spice cir/sopla_trim.spice \
		cir/sopla_buf.spice cir/sopla_core.spice benches/fixture.spice sopla/search.py sopla/wires.py

.PHONY: char search search_rebuilt wires agreement

char: $(CHAR_DEVICE)

# The buffer's run takes its supply and ground paths from the wires file.
$(CHAR_DEVICE): benches/char/device.spice benches/char/buffer.spice benches/char/bank.spice benches/fixture.spice \
		cir/sopla_bias.spice cir/sopla_buf.spice cir/sopla_trim.spice cir/sopla_wires.spice \
		sopla/char.py sopla/rf.py sopla/wires.py signoff/sopla.limits.toml
	python3 -m sopla.char --out $@

search: cir/sopla_values.spice

cir/sopla_values.spice: $(SEARCH_INPUTS)
	python3 -m sopla.search --device $(CHAR_DEVICE) --out $@ --command "make search" --jobs $(SEARCH_JOBS)

# The search again into build/, for the sign-off's rebuilt check against the
# committed values, at the Req target that the committed file records
SEARCH_REBUILT := build/search/sopla_values.spice

search_rebuilt: $(SEARCH_REBUILT)

$(SEARCH_REBUILT): $(SEARCH_INPUTS)
	mkdir -p $(@D)
	python3 -m sopla.search --device $(CHAR_DEVICE) --out $@ --command "make search" --jobs $(SEARCH_JOBS) \
		--target-from cir/sopla_values.spice

# Wire loads and path resistances for the search from the extractions of the
# core as drawn now: the loads from the capacitance extraction, which the
# sign-off simulates, the paths from the resistance extraction. Run by hand
# after a layout change, then `make char search`; not part of the build,
# since the layout is drawn from the search's values.
WIRES_FOLDER := build/wires

core_config = sed -e '/^parasitics *=/d' -e '/^schematic *=/a parasitics = "$(1)"' signoff/sopla_core.toml > $(2)

wires: layout
	mkdir -p $(WIRES_FOLDER)
	$(call core_config,rc,$(WIRES_FOLDER)/sopla_core_rc.toml)
	$(call core_config,c,$(WIRES_FOLDER)/sopla_core_c.toml)
	signoff extract $(WIRES_FOLDER)/sopla_core_rc.toml sopla_core
	cp build/extracted/sopla_core.spice $(WIRES_FOLDER)/sopla_core_rc.spice
	signoff extract $(WIRES_FOLDER)/sopla_core_c.toml sopla_core
	cp build/extracted/sopla_core.spice $(WIRES_FOLDER)/sopla_core_c.spice
	python3 -m sopla.wires $(WIRES_FOLDER)/sopla_core_c.spice --resistance $(WIRES_FOLDER)/sopla_core_rc.spice \
		--out cir/sopla_wires.spice

# S21 of the extracted core at codes 0 and 7 against the search's model, at
# the locked corners, on both extractions. The model takes its wiring from
# cir/sopla_wires.spice, so run `make wires` first after a layout change.
# Not part of the build or CI.
agreement: $(CHAR_DEVICE) layout
	python3 -m sopla.agreement --parasitics rc c --jobs 2
