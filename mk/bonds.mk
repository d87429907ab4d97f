# ----------------------------------------------------------------------------
# bonds.mk  Ground-bond sweeps outside CI and their document
# ----------------------------------------------------------------------------

BONDS_FOLDER    := build/bonds
BONDS_RUNS      := build/signoff
BONDS_DOC       := doc/bonds.rst
BONDS_JOBS      ?= 3
BONDS_SCHEMATIC ?=

# BONDS_SCHEMATIC=1 simulates the core from its schematic, which needs no layout
BONDS_VIEW      := $(if $(BONDS_SCHEMATIC),--schematic)
BONDS_NEEDS     := $(if $(BONDS_SCHEMATIC),,layout)
BONDS_COMMAND   := make bonds$(if $(BONDS_SCHEMATIC), BONDS_SCHEMATIC=$(BONDS_SCHEMATIC))

.PHONY: bonds

# signoff sim exits with 1 when a row misses, which a sweep expects at its
# largest bonds, so only a higher status stops the target. The document then
# reads every figure, and exits with 1 on a missing one or on ground bonds
# that hold below 0.5 nH.
bonds: $(BONDS_NEEDS)
	$(PYTHON) benches/bonds.py --out $(BONDS_FOLDER)
	signoff validate $(BONDS_FOLDER)/sopla_bonds.toml
	signoff validate $(BONDS_FOLDER)/sopla_core_bonds.toml
	signoff sim $(BONDS_FOLDER)/sopla_bonds.toml stab s11 $(BONDS_VIEW) -j $(BONDS_JOBS) \
		--out $(BONDS_RUNS)/sopla_bonds || [ $$? -eq 1 ]
	signoff sim $(BONDS_FOLDER)/sopla_core_bonds.toml core $(BONDS_VIEW) -j $(BONDS_JOBS) \
		--out $(BONDS_RUNS)/sopla_core_bonds || [ $$? -eq 1 ]
	$(PYTHON) doc/bonds.py --configs $(BONDS_FOLDER) --runs $(BONDS_RUNS) --out $(BONDS_DOC) \
		--command "$(BONDS_COMMAND)"
