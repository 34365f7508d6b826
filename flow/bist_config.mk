BIST_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = weyline_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(BIST_DIR)/../rtl/weyline_bist.sv)
export SDC_FILE = $(BIST_DIR)/bist.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# pins kept clear of the power grid at the core edge, where the router met spacing conflicts
export CORE_MARGIN = 4

# slow and fast corners
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 1
