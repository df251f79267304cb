FIGRIX_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = figrix
export PLATFORM = sky130hd
export VERILOG_FILES = $(sort $(wildcard $(FIGRIX_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D FIGRIX_KIT_CELLS
export SDC_FILE = $(FIGRIX_ROOT)/flow/constraints.sdc
export FIGRIX_SDC = $(SDC_FILE)
export FIGRIX_ROOT

# SYNTHESIS
# Without -noabc the adders on sky130hd become slow ripple chains.
export SYNTH_ARGS = -noabc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45
export PRE_FLOORPLAN_TCL = $(FIGRIX_ROOT)/flow/keep_word_clock_buffer.tcl
export PRE_DETAIL_PLACE_TCL = $(FIGRIX_ROOT)/flow/pad_tie_cells.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FIGRIX_ROOT)/flow/pad_tie_cells.tcl

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FIGRIX_ROOT)/flow/post_cts.tcl

# After the clock tree the word clock misses setup at the slow corner by about
# 11 ns, and repair over all 502 failing endpoints gained under 0.5 ns in 8 minutes.
# Repair takes the worst tenth of them and is not repeated after global routing.
export TNS_END_PERCENT = 10
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1

export OR_SEED = 1
