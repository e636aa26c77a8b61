#------------------------------------------------------------------------------
# config.mk  rq_ctl through the stock flow on sky130hd
#------------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/../..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = rq_ctl
export DESIGN_NICKNAME = rq_ctl
export PLATFORM        = sky130hd

# SystemVerilog through yosys's built-in slang front end
export VERILOG_FILES      = $(ROOT_DIR)/rtl/rq_ctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Slow and fast corners, so that setup and hold are repaired at both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Small die at a moderate density, so that routing stays short and clean
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 4

# Hold repaired with 100 ps to spare; the derate is in the SDC
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# Clock tree of clkbuf_4 without dummy loads. The stock tree of clkbuf_16 and balancing loads
# took half of the logic's power at typical for 70 sinks at 87.5 MHz.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -buf_list sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load
