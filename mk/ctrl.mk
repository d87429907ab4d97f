# ----------------------------------------------------------------------------
# ctrl.mk  Serial register co-simulation build and logic bench
# ----------------------------------------------------------------------------

CTRL_BUILD := build/ctrl
CTRL_RTL   := rtl/sopla_ctrl.sv
CTRL_SHELL := benches/ctrl_cosim.sv
CTRL_VVP   := $(CTRL_BUILD)/sopla_ctrl.vvp
CTRL_PATH  := $(CTRL_BUILD)/sopla_ctrl_path.spice
CTRL_CHECK := $(CTRL_BUILD)/check

.PHONY: ctrl ctrl_check logic

# ----------------------------------------------------------------------------
# Co-simulation build
# ----------------------------------------------------------------------------

ctrl: $(CTRL_VVP) $(CTRL_PATH)

$(CTRL_VVP): $(CTRL_RTL) $(CTRL_SHELL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s sopla_ctrl_cosim -o $@ $(CTRL_RTL) $(CTRL_SHELL)

$(CTRL_PATH): $(CTRL_VVP)
	printf '%s\n' \
	    '* sopla_ctrl_path.spice  written by make ctrl (mk/ctrl.mk)' \
	    '.param ctrl_vvp_file = "$(abspath $(CTRL_VVP))"' > $@

# ----------------------------------------------------------------------------
# Co-simulation check deck
# ----------------------------------------------------------------------------

# The deck prints code_ok = 1 only when the reset code and both written codes
# are read back through the buffers. ngspice exits 0 either way.
ctrl_check: ctrl
	rm -rf $(CTRL_CHECK)
	mkdir -p $(CTRL_CHECK)
	cd $(CTRL_CHECK) && ROOT=$(CURDIR) ngspice -b $(CURDIR)/benches/ctrl_check.sp > ctrl_check.log 2>&1
	grep -E '^[a-z_0-9]+ += ' $(CTRL_CHECK)/ctrl_check.log
	grep -Eq '^code_ok = 1$$' $(CTRL_CHECK)/ctrl_check.log

# ----------------------------------------------------------------------------
# Logic bench
# ----------------------------------------------------------------------------

logic:
	benches/logic/run.sh $(CURDIR)/$(CTRL_RTL) $(CURDIR)/build/logic
