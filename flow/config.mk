# ------------------------------------------------------------------------------
# config.mk : stock sky130hd flow settings of the controller
# ------------------------------------------------------------------------------

# flow/run.sh sets BODPGA_ROOT to the project's root.
export DESIGN_NAME     = bodpga_dcoc
export DESIGN_NICKNAME = bodpga_dcoc
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(BODPGA_ROOT)/rtl/bodpga_dcoc.sv
export SDC_FILE        = $(BODPGA_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The stock flow repairs one corner unless both are named.
LIBERTY_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
