# ============================================================================
# config.mk  OpenROAD flow settings of orpin_sar
# ============================================================================

CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME   = orpin_sar
export PLATFORM      = sky130hd

# Yosys's read_verilog -sv takes the RTL as it stands
export VERILOG_FILES = $(abspath $(CONFIG_DIR)/../rtl/orpin_sar.sv)
export SDC_FILE      = $(CONFIG_DIR)/orpin_sar.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The kit's slowest and fastest Liberty, whose 1.60 V and 1.95 V lie beyond
# VDDL's 1.71 to 1.89 V. Synthesis keeps the platform's typical view.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export OR_SEED          = 1

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(CONFIG_DIR)/corner_slack.tcl
