export DESIGN_NAME = ctrl_top
export DESIGN_NICKNAME = ctrl_top
export PLATFORM = sky130hd

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../../rtl/ctrl_top.v
export VERILOG_INCLUDE_DIRS = $(FLOW_DIR)../../build/ctrl
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export PDN_TCL = $(FLOW_DIR)../ctrl_group/pdn.tcl
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)keep.tcl
export SYNTH_HDL_FRONTEND = slang

# The block is set by its pins (one for each pattern bit), not by its few cells.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 2 2 48 48
export PLACE_DENSITY = 0.5
export MAX_ROUTING_LAYER = met4

export EQUIVALENCE_CHECK = 0
export SKIP_LAST_GASP = 1

# CLK gets no tree, as in the groups. The delay line and the two super-group gates drive only output pins,
# so there is no gated net to build a tree on either.
export DONT_BUFFER_PORTS = 1
export ABC_AREA = 1
export CTS_ARGS = -clk_nets GCLK_F -buf_list sky130_fd_sc_hd__clkbuf_2 -no_insertion_delay -dont_use_dummy_load
