# ORFS configuration of the sequencer, used by flow/run.sh

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(NUNVEX_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(NUNVEX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 6 6 54 54
export PLACE_DENSITY = 0.35

# Repair
# The SDC is read again after the tree is built (flow/post_cts.tcl), so that
# repair sees propagated clocks.
export PRE_FLOORPLAN_TCL = $(NUNVEX_ROOT)/flow/pre_floorplan.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NUNVEX_ROOT)/flow/post_cts.tcl
export NUNVEX_SDC = $(NUNVEX_ROOT)/flow/constraint.sdc
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

export OR_SEED = 7
export SKIP_REPORT_METRICS = 1

# Ports
# The RTL drives every output through its own line driver (inv_8 on sae, buf_4 on
# pre_n), so the outputs get no port buffer, which would put a buf_2 in front of the
# line. The inputs get a plain buffer, because left to itself buffer_ports picks
# clkdlybuf4s15_1, a delay cell.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# Clock tree
# The slot gates depend on phase_clk reaching them ahead of phase_n and phase_late,
# which the RTL builds with its own inverters. A tree on phase_clk with delay buffers
# toward the gates turns that order round, so the tree is built on clk alone.
# The clk tree has 18 sinks in 50 um, and its latency delays every registered output
# against the word-line pulse, so it is one cluster of clkbuf_4 with no delay buffers
# for balancing and no dummy loads.
export CTS_ARGS = -repair_clock_nets -clk_nets clk -dont_use_dummy_load -no_insertion_delay \
  -sink_clustering_enable -sink_clustering_size 30 -sink_clustering_max_diameter 100 \
  -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8} -root_buf sky130_fd_sc_hd__clkbuf_4
