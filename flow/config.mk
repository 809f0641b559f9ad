# ============================================================================
# config.mk
# OpenROAD flow settings of the logic on ihp-sg13g2
# ============================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ---- Design ----
export DESIGN_NAME        = caspian_logic
export DESIGN_NICKNAME    = caspian_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/caspian_logic.sv $(ROOT_DIR)/rtl/caspian_ctrl.sv $(ROOT_DIR)/rtl/caspian_ready.sv
export SDC_FILE           = $(FLOW_DIR)/caspian_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Corners ----
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- Floorplan ----
# The power ring sits in the 20 um between core and die.
export DIE_AREA          = 0 0 140 140
export CORE_AREA         = 20 20 120 120
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/floorplan.tcl

# Port buffers would stand between the hand-sized switch drivers and their loads
export DONT_BUFFER_PORTS = 1

# ---- Timing repair ----
export HOLD_SLACK_MARGIN = 0.1

# ---- Clock tree ----
# Liberty's fanout limit of 8 binds the leaves. The tree is named by its root
# net, because the search from the CLK port ends in a crash at the NAND gate.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -clk_nets ready_clock

# ---- Fill and reports ----
# Decap cells break rule M1.b, so the rows get plain fill.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export PRE_FINAL_REPORT_TCL  = $(FLOW_DIR)/route_checks.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl

# ---- Machine ----
export NUM_CORES := $(shell cores=$$(nproc); echo $$(( cores < 4 ? cores : 4 )))
