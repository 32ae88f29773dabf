# Tracking logic on sky130hd through the stock OpenROAD flow (make flow, make logic-netlist)

TURVANE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = tvn_logic
export DESIGN_NICKNAME = tvn_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(addprefix $(TURVANE_ROOT)/,$(shell cat $(TURVANE_ROOT)/rtl/files.f))
export SDC_FILE      = $(TURVANE_ROOT)/flow/tvn_logic.sdc

# Synthesis
export SYNTH_HDL_FRONTEND = slang
# Without -noabc the adders on sky130hd come out as slow ripple chains.
export SYNTH_ARGS = -noabc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Routing
#
# Global routing already finds every pin's access points and keeps them current
# through its repairs, so the first detailed route pass reuses them.
export PRE_DETAIL_ROUTE_TCL = $(TURVANE_ROOT)/flow/pin_access.tcl

export OR_SEED   = 1
export NUM_CORES ?= 2
