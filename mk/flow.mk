# ----------------------------------------------------------------------------
# flow.mk  OpenROAD flow of the serial register
# ----------------------------------------------------------------------------

.PHONY: flow

# The flow works in build/flow and prints its three figures
flow:
	sh flow/run.sh
