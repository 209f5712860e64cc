# Calibration logic on sky130hd

export DESIGN_NAME = vfc_cal
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(BUNVIC_ROOT)/logic/vfc_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc
export SDC_FILE           = $(BUNVIC_ROOT)/flow/constraint.sdc

# Repair the slow and the fast corner
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Timing repair
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1

# Repair timing after the tree against the propagated clock
# The stock step reads no SDC after clock tree synthesis, so the script below sources it again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BUNVIC_ROOT)/flow/post_cts.tcl
export BUNVIC_SDC             = $(BUNVIC_ROOT)/flow/constraint.sdc
