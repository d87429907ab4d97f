# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of sopla_ctrl
# ----------------------------------------------------------------------------

CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME            = sopla_ctrl
export PLATFORM               = sky130hd
export VERILOG_FILES          = $(abspath $(CTRL_FLOW_DIR)/../rtl/sopla_ctrl.sv)
export SDC_FILE               = $(CTRL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# Given here because the flow reads it from the SDC's text, where the period
# is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# The speed script maps the load enable to and4bb_4 and mux2_4, which miss
# the sle budget at the slow corner. The area script maps it to NAND gates.
export ABC_AREA               = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The kit's grid puts its first met4 and met5 stripes 13.6 um into the core
# and stops with PDN-0185 on a core of less than about 29 um.
export DIE_AREA  = 0 0 45 45
export CORE_AREA = 5 5 40 40

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Without a cell named, the port buffers come out as clkdlybuf4s15_1 delay
# cells, which the resizer keeps because they share the buffers' footprint.
export BUFFER_PORTS_ARGS    = -buffer_cell sky130_fd_sc_hd__buf_4

# Tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(CTRL_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL          = $(CTRL_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CTRL_FLOW_DIR)/padding.tcl

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# The flow's own repair after the tree is replaced by post_cts.tcl, which
# reads the SDC again so that the port delays follow the built tree. The
# flow unsets SDC_FILE by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CTRL_FLOW_DIR)/post_cts.tcl
export CTRL_SDC_FILE          = $(SDC_FILE)
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.1
