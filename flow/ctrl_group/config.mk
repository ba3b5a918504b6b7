export DESIGN_NAME = ctrl_group
export DESIGN_NICKNAME = ctrl_group
export PLATFORM = sky130hd

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../../rtl/ctrl_group.v
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export PDN_TCL = $(FLOW_DIR)pdn.tcl
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 55
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.75
export MAX_ROUTING_LAYER = met4

export EQUIVALENCE_CHECK = 0
export SKIP_LAST_GASP = 1

# The ungated CLK toggles in every group of the register, so it gets no tree: only the gated clock is
# buffered, and no delay buffers balance the UPQ flop against the gated flops (it captures half a period apart).
export DONT_BUFFER_PORTS = 1
export ABC_AREA = 1
export CTS_ARGS = -clk_nets group_clock -buf_list sky130_fd_sc_hd__clkbuf_2 -sink_clustering_enable -sink_clustering_size 20 -no_insertion_delay -dont_use_dummy_load
