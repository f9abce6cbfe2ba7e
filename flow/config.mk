# ============================================================================
# config.mk                stock OpenROAD flow settings for sar_logic
# ============================================================================
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME        = sar_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC would read the SDC's 625 as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 625000

# The platform's DONT_USE_CELLS already holds every probe and lpflow cell,
# the exclusions of synth/synth.sh, so none are added here.

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
KIT_LIB               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------
export CORE_UTILIZATION  = 40
export HOLD_SLACK_MARGIN = 0.1

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
