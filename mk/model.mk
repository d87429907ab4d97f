# ----------------------------------------------------------------------------
# model.mk  Verilog-A model compile
# ----------------------------------------------------------------------------

MODEL_OSDI := build/model/sopla.osdi

.PHONY: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/sopla.va
	mkdir -p $(@D)
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------
# Fits the model at every corner on the extracted core, then runs the trim
# over the passive spread and the curves on the model. Not part of CI.
RECORD_CORNERS := tt ss_cold ss_hot ff_cold

.PHONY: records

records: model layout ctrl
	for corner in $(RECORD_CORNERS); do \
	    signoff sim signoff/sopla.toml model --corner $$corner --out build/records/$$corner || exit 1; \
	done
	python3 benches/records.py build/records --out doc/model_records.rst --jobs $(SEARCH_JOBS)
