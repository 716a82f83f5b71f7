# The logic through the stock OpenROAD flow, sky130hd. Run by flow/run.sh (make flow).
export DESIGN_NAME = alacount_logic
export PLATFORM    = sky130hd

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES      = $(PROJECT)/rtl/alacount_logic.sv
export SDC_FILE           = $(PROJECT)/flow/alacount_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, each repaired; the logic supply shares the analog's 1.62 to 1.98 V
# and -40 to 85 C, so the nearest libraries outside that range are used
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
