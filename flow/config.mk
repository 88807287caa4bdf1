# ==============================================================================
# config.mk -- OpenROAD flow settings of the sequencer
# ==============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT     := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = spoqi_seq
export PLATFORM           = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(ROOT)/rtl/spoqi_seq.sv
export SDC_FILE           = $(FLOW_DIR)/spoqi_seq.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The product runs from 1.7 to 1.95 V and -40 to 85 C. The slow corner is an
# ss file at 1.6 V, the highest ss supply under 1.7 V, and the fast corner an
# ff file at 1.95 V. Of the two temperatures at each supply, the cold file is
# the worse for this logic: timed alone on the routed result of `make flow`,
# ss at -40 C left 34.96 ns of setup slack against 35.70 ns at 100 C, and ff
# at -40 C 0.225 ns of hold slack against 0.239 ns at 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# The stock repair after the tree is skipped. post_cts.tcl reads the SDC again
# with the clocks propagated and repairs at both corners.
export HOLD_SLACK_MARGIN      = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SPOQI_SDC              = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
export NUM_CORES = 1
export OR_SEED   = 1
