# txpll_ctrl on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = txpll_ctrl
export DESIGN_NICKNAME = txpll_ctrl
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Time both ends of the library
# The library has no ss view at 125 C, so the slow corner is ss at 1.60 V and 100 C, the
# view that signoff also times sky130hd with. ff at 1.95 V and -40 C lies beyond 1.89 V.
SKY130HD_LIB     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
