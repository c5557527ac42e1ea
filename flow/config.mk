# ============================================================================
# config.mk  ORFS design configuration of the trim sequencer
# ============================================================================
# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before the CTS hook, which reads it by this name
export SEQUENCER_SDC = flow/sequencer.sdc
export SDC_FILE      = $(SEQUENCER_SDC)

# abc takes the period in picoseconds, and the SDC gives it in nanoseconds
export ABC_CLOCK_PERIOD_IN_PS = 30517578
export ABC_AREA               = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export LIBERTY_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 55
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.70

# buffer_ports otherwise takes the delay cell clkdlybuf4s15_1 for every port
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Steps that legalise the placement
export PRE_DETAIL_PLACE_TCL = flow/tie_padding.tcl
export PRE_CTS_TCL          = flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = flow/tie_padding.tcl

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# The stock repair after the tree keeps the port delays from before it, so
# it is skipped and the hook repairs with delays that follow the tree.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = flow/post_cts.tcl
