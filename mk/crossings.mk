# ----------------------------------------------------------------------------
# crossings.mk  Crossing runs outside CI and their document
# ----------------------------------------------------------------------------

CROSSINGS_CONFIG := build/crossings/sopla_crossings.toml
CROSSINGS_OUT    := build/signoff/sopla_crossings
CROSSINGS_DOC    := doc/crossings.rst

.PHONY: crossings

# Only the spec check is run, because the configuration holds its own copy of
# the rows and no locked limits, which the lock check would fail. The document
# is written whatever the verdict, and the target then returns the run's status.
crossings: build
	$(PYTHON) benches/crossings.py --out $(CROSSINGS_CONFIG)
	status=0; \
	signoff run $(CROSSINGS_CONFIG) --only spec -j 2 --out $(CROSSINGS_OUT) || status=$$?; \
	$(PYTHON) doc/crossings.py --config $(CROSSINGS_CONFIG) --report $(CROSSINGS_OUT)/report.json \
		--out $(CROSSINGS_DOC) --command "make crossings" || exit 1; \
	exit $$status
