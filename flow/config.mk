export DESIGN_NAME = rakiq_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(RAKIQ_ROOT)/rtl/rakiq_counter.sv
export SDC_FILE = $(RAKIQ_ROOT)/flow/rakiq_counter.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# the flow repairs at both corners, with margin for hold
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
export OR_SEED = 7

# only the gated net gets a tree, because buffers between clk and the gate would toggle in filter mode;
# small buffers serve 63 sinks at 10 MHz
CLOCK_BUFFER = sky130_fd_sc_hd__clkbuf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clock \
  -buf_list $(CLOCK_BUFFER) -root_buf $(CLOCK_BUFFER)
