# ============================================================================
# config.mk    ORFS design of the four-slice padtrim logic
# ============================================================================

PADTRIM_HOME := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export PLATFORM           = sky130hd
export DESIGN_NAME        = padtrim_logic
export DESIGN_NICKNAME    = padtrim_logic
export VERILOG_FILES      = $(PADTRIM_HOME)/rtl/padtrim_logic.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = CHANNELS 4
export SDC_FILE           = $(PADTRIM_HOME)/flow/constraint.sdc

# The flow takes abc's target from the SDC's text, which holds a variable here
export ABC_CLOCK_PERIOD_IN_PS = 250000
export ABC_AREA               = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.60

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------

# Port delays count from the mean clock arrival at the registers, which exists
# only once the tree is built. CTS repair is skipped and post_cts.tcl reads the
# SDC again before it repairs, under a name of our own since the flow unsets
# SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PADTRIM_HOME)/flow/post_cts.tcl
export PADTRIM_SDC            = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Final checks
# ----------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(PADTRIM_HOME)/flow/final_checks.tcl
