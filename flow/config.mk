# ------------------------------------------------------------------------------
# config.mk    Stock ORFS settings for the loop logic
# ------------------------------------------------------------------------------

export DESIGN_NAME     = aegdel_logic
export DESIGN_NICKNAME = aegdel_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(AEGDEL_ROOT)/rtl/*.sv))
export SDC_FILE           = $(AEGDEL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The logic's clock gates map to the kit's latched gate (dlclkp) through the
# platform's OPENROAD_CLKGATE cell, which is a plain wire without this define.
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit has no 1.71 V or 1.89 V Liberty, so the flow brackets the slow and
# fast corners with the ss view at 1.60 V and the ff view at 1.95 V. At 1.95 V
# the cold view is the faster one.

LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Setup repair aims 0.3 ns above zero, because with 0.1 ns the routed
# layout with the clock gate missed setup at the slow corner.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.3

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100
