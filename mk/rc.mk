# ----------------------------------------------------------------------------
# rc.mk  Sign-off on the resistance extraction, outside CI
# ----------------------------------------------------------------------------

RC_CONFIG  := build/rc/sopla_rc.toml
RC_OUT     := build/signoff/sopla_rc
RC_C_OUT   := build/signoff/sopla
RC_STAMP   := build/rc/tree.json
RC_STATUS  := build/rc/status
RC_CPU     := build/rc/cpu
RC_DOC     := doc/rc_figures.rst
RC_CORNER  := ss_hot
RC_JOBS    ?= $(shell nproc)
RC_TIME    := /usr/bin/time -f "%e %U %S"

# configuration of each side of the run-time table
RC_SIDE_c  := signoff/sopla.toml
RC_SIDE_rc := $(RC_CONFIG)

# Expanded only in a recipe, so that no other target starts Python
RC_TIMED    = $(shell $(PYTHON) benches/rc.py --timed)
RC_TIMES    = $(foreach side,c rc,$(RC_CPU)/extract/$(side).time \
                $(foreach bench,$(RC_TIMED),$(RC_CPU)/sim/$(side)/$(bench).time))

.PHONY: rc rc_cpu

# Both sign-off runs are made here, one after the other, so that the two
# reports come from one work tree and one layout; the document refuses them
# otherwise. It is written whatever the verdicts, and the target then returns
# the status of the run on the resistance extraction. That status goes
# through a file, because a recipe line that holds $(MAKE) runs even under
# make -n, and the sign-off runs must not.
rc: build
	mkdir -p build/rc
	$(PYTHON) doc/rc.py stamp --out $(RC_STAMP)
	$(PYTHON) benches/rc.py --out $(RC_CONFIG)
	signoff validate $(RC_CONFIG)
	signoff run signoff/sopla.toml -j $(RC_JOBS) --out $(RC_C_OUT) || true
	status=0; signoff run $(RC_CONFIG) -j $(RC_JOBS) --out $(RC_OUT) || status=$$?; \
	echo $$status > $(RC_STATUS)
	$(MAKE) --no-print-directory rc_cpu
	$(PYTHON) doc/rc.py write --stamp $(RC_STAMP) \
		--c-config signoff/sopla.toml --c-report $(RC_C_OUT)/report.json \
		--rc-config $(RC_CONFIG) --rc-report $(RC_OUT)/report.json \
		--cpu $(RC_CPU) --cpu-corner $(RC_CORNER) --out $(RC_DOC) --command "make rc"
	exit $$(cat $(RC_STATUS))

# ----------------------------------------------------------------------------
# Run time of each testbench
# ----------------------------------------------------------------------------
# Each testbench again at one corner under /usr/bin/time, since signoff keeps
# no processor time of a run. One ngspice run at a time in each, several
# testbenches at once. A miss or a failed run still leaves its time, with the
# exit status in the file, for the document to mark.
rc_cpu:
	rm -rf $(RC_CPU)
	$(MAKE) --no-print-directory -j $(RC_JOBS) $(RC_TIMES)

$(RC_CPU)/extract/%.time:
	mkdir -p $(@D)
	$(RC_TIME) -o $@ signoff extract $(RC_SIDE_$*) sopla_core -j 1 --to $(@D)/$* \
		--out $(@D)/$*.run > $(@D)/$*.log 2>&1 || true

$(RC_CPU)/sim/%.time:
	mkdir -p $(@D)
	$(RC_TIME) -o $@ signoff sim $(RC_SIDE_$(firstword $(subst /, ,$*))) $(notdir $*) \
		--corner $(RC_CORNER) -j 1 --out $(RC_CPU)/sim/$* > $(RC_CPU)/sim/$*.log 2>&1 || true
