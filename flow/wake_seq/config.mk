SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/../..)
PDK_ROOT ?= /opt/pdk
SEQ_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = sky130hd

# DESIGN
# clock_gate_sky130.sv takes the place of the behavioural clock_gate.sv, as in the project's own
# synthesis. Its kit cells pass the flow unchanged, which seq_flow.sh checks; they carry no
# dont_touch, which would keep the clock tree and the power grid from connecting them.
export VERILOG_FILES = $(SEQ_ROOT)/rtl/wake_seq.sv $(SEQ_ROOT)/rtl/clock_gate_sky130.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/wake_seq.sdc
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/repair_output_gate.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v65.lib
export HOLD_SLACK_MARGIN = 0.2

# CLOCK TREE
# A 200 kHz tree of a dozen sinks needs neither latency balancing nor dummy loads, and the smallest
# clock buffers drive it. The balancer's delay chains put the output gate's AND tens of nanoseconds
# behind its latch.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
	-buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2}

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
