export DESIGN_NAME = band_select
export DESIGN_NICKNAME = band_select
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/band_select.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/band_select.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CORNERS
# The flow repairs both corners at once; synthesis still maps with the platform's typical library.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# TIMING REPAIR AFTER THE TREE
# The stock repair after clock tree synthesis is replaced by post_cts.tcl, which reads the SDC again
# with the tree built. SDC_FILE is no longer set at that stage, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export BAND_SELECT_SDC = $(PROJECT_ROOT)/flow/band_select.sdc
