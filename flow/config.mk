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
export DIE_AREA = 0 0 44 44
export CORE_AREA = 4 4 40 40
export PLACE_DENSITY = 0.7

# Repair
# The SDC is read again after the tree is built (flow/post_cts.tcl), so that
# repair sees propagated clocks.
export PRE_FLOORPLAN_TCL = $(NUNVEX_ROOT)/flow/pre_floorplan.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NUNVEX_ROOT)/flow/post_cts.tcl
export NUNVEX_SDC = $(NUNVEX_ROOT)/flow/constraint.sdc
export HOLD_SLACK_MARGIN = 0.0
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

export OR_SEED = 7
export SKIP_REPORT_METRICS = 1

# Ports
# The RTL drives every output through its own line driver, and the inputs come from the
# bench's or the controller's own drivers, so no port gets a buffer.
export DONT_BUFFER_PORTS = 1

# Clock tree
# clk reaches its sinks from the RTL's own clkbuf_4 and phase_clk from the phase inverter,
# so there is no tree to build. CTS is pointed at the clk pin, whose one sink is that
# buffer, and skips a net of one sink.
export CTS_ARGS = -clk_nets clk -dont_use_dummy_load -no_insertion_delay \
  -buf_list {sky130_fd_sc_hd__clkbuf_4} -root_buf sky130_fd_sc_hd__clkbuf_4
