# abelia_cal, the calibration logic, through the stock OpenROAD flow on sky130hd.
# flow/flow.py runs make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=<this file> with WORK_HOME under
# build/flow; every path here counts from this file's folder.

ABELIA_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ABELIA_ROOT := $(abspath $(ABELIA_FLOW_DIR)/..)

export DESIGN_NAME = abelia_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(ABELIA_ROOT)/rtl/abelia_cal.sv
export SDC_FILE = $(ABELIA_FLOW_DIR)/abelia_cal.sdc
# The RTL is SystemVerilog (enum, always_ff, logic): read it with Yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang
# No adder map: with the platform's, the edge counter's increment became a ripple chain of
# half-adder cells, 0.01 ns inside the 5.0 ns divided clock at the slow corner; ABC's own logic
# leaves 1.1 ns
export ADDER_MAP_FILE :=

# Two corners for repair, the project's ss_cold and ff_hot: slow at -40 C and 1.60 V (slower than
# 100 C at this supply), fast at 100 C and 1.95 V (faster than -40 C at this supply)
ABELIA_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ABELIA_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(ABELIA_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A few hundred cells: a small square core with room for hold buffers
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Bounded by counts: two threads for every OpenROAD step, at most 16 detailed-routing iterations
# (a run that has not converged by then ends with its violations counted)
export NUM_CORES = 2
export DETAILED_ROUTE_END_ITERATION = 16
# Seed of the detailed router
export OR_SEED = 1
