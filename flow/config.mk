# ============================================================================
# config.mk               Stock-flow settings for the calibration logic
# ============================================================================

export DESIGN_NAME     = hazel_cal
export DESIGN_NICKNAME = hazel_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(HAZEL_ROOT)/rtl/hazel_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HAZEL_ROOT)/flow/hazel_cal.sdc
export HAZEL_SDC          = $(HAZEL_ROOT)/flow/hazel_cal.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# ss at 1.60 V and 100 C is the slowest library at or below the 1.62 V supply; ff at 1.95 V and
# -40 C is the fastest one the kit has.
HAZEL_LIB_DIR         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HAZEL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HAZEL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.6
export HOLD_SLACK_MARGIN      = 0.25
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HAZEL_ROOT)/flow/post_cts.tcl
export OR_SEED                = 7

export PRE_DETAIL_PLACE_TCL             = $(HAZEL_ROOT)/flow/conb_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(HAZEL_ROOT)/flow/conb_padding.tcl
export PRE_CTS_TCL                      = $(HAZEL_ROOT)/flow/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(HAZEL_ROOT)/flow/conb_padding.tcl
export POST_FINAL_REPORT_TCL            = $(HAZEL_ROOT)/flow/corner_slack.tcl
