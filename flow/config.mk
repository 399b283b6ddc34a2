# ORFS configuration of lynpll_ctrl on sky130hd (doc/flow.md). flow/run_flow.py runs it as
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder> route
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = lynpll_ctrl
export DESIGN_NICKNAME = lynpll_ctrl
export PLATFORM = sky130hd

# SystemVerilog through the slang frontend built into Yosys; the pump table is an include. The
# Icarus models of kit cells in rtl/sim stay out of synthesis, which takes those cells from the
# Liberty.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE = $(FLOW_DIR)/lynpll_ctrl.sdc
# ABC maps for area against the reference period (in ps), without the kit's full-adder cells,
# whose carry chains missed the slow corner; the q4 and fb counters are left to repair
export ABC_CLOCK_PERIOD_IN_PS = 20000
export ABC_AREA = 1
export ADDER_MAP_FILE :=

# Both Liberty corners in every OpenROAD step, so that repair sees the slow and the fast one
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# A small die, with a site of padding either side of every cell in detailed placement (two in
# global placement), which leaves met1 room for the pins and saves the detailed router passes
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock trees of small buffers, without the latency balancing that pads the clock gates and the
# ungated sinks to the insertion delay of the trees behind the gates. That balancing put
# u_q4_gate's latch 1.2 ns late on q4, which failed its clock-gating check, and its delay buffers
# and dummy loads on ref_clk ran on every cycle.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# conb_1 beside some cells breaks npc.2: pad it before each legalisation
PAD_TCL = $(FLOW_DIR)/pad_conb.tcl
export PRE_GLOBAL_PLACE_TCL = $(PAD_TCL)
export PRE_DETAIL_PLACE_TCL = $(PAD_TCL)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PAD_TCL)
export PRE_CTS_TCL = $(PAD_TCL)
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_grt.tcl

# The script times and measures the routed design itself
export SKIP_REPORT_METRICS = 1
