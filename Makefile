# ----------------------------------------------------------------------------
# Makefile  Build, tests and sign-off of SOPLA
# ----------------------------------------------------------------------------

PYTHON ?= python3

.PHONY: all build test signoff trim clean

all: build

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
build: ctrl search_rebuilt layout model

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: build
	$(PYTHON) -m pytest -q tests
	signoff run signoff/sopla_core.toml
	signoff run signoff/sopla.toml

signoff: build
	signoff run signoff/sopla_core.toml
	signoff run signoff/sopla.toml

# The trim procedure on the whole circuit at the typical corner. It runs on the
# committed network values and needs only the register's co-simulation and the
# drawn core, so it starts no search.
trim: ctrl layout
	signoff sim signoff/sopla.toml trim --corner tt

clean:
	rm -rf build spec

include mk/search.mk
include mk/ctrl.mk
include mk/crossings.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk
include mk/rc.mk
include mk/bonds.mk
