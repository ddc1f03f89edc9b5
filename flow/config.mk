# ---------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of lpf_ctrl on sky130hd
# ---------------------------------------------------------------------------
CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = lpf_ctrl
export DESIGN_NICKNAME    = lpf_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(CTRL_FLOW)/../rtl/lpf_ctrl.sv
export SDC_FILE           = $(CTRL_FLOW)/lpf_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CTRL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(CTRL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2

# Two threads, on a machine that other runs share
export NUM_CORES          = 2

# Floorplan
# The core spans two straps of the platform's 27 um power grid.
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 5.52 5.44 64.4 64.6
export PLACE_DENSITY      = 0.5
