# Sequencer on sky130hd

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export VERILOG_DEFINES = -D SYNTHESIS
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Slow and fast corners, matched to ss_cold and ff_hot
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Clock tree
# The tree builder treats the wake counter's clock-gating cell as a macro,
# splits the flops onto a net of their own and balances them with delay
# buffers, all at 160 MHz. Nothing needs that balance, so insertion delay is
# off, the dummy loads go and the buffers stay small.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
    -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -root_buf sky130_fd_sc_hd__clkbuf_4

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Per-corner slack and unrouted nets after extraction
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_checks.tcl
