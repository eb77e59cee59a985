# durix_ctrl on asap7

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM = asap7
export DESIGN_NAME = durix_ctrl
export DESIGN_NICKNAME = durix_ctrl

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/durix_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Threshold voltages
# LVT cells are loaded beside RVT so that repair can swap them in. The half-cycle path from the FB
# synchroniser, which samples on the REF falling edge, does not meet the slow corner on RVT alone.
export ASAP7_USE_VT = RVT LVT

# Corners
# Synthesis maps to the slow library, because the kit's default corner is the fast one.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Repair
# Timing is repaired once, after the clock tree, by a bounded repair of our own. The stock flow's
# repairs at floorplan and global route have no bound.
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20
export REMOVE_ABC_BUFFERS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Per-corner slack after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
