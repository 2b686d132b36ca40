export DESIGN_NAME = varsyn_ctrl
export DESIGN_NICKNAME = varsyn_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(VARSYN_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(VARSYN_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(VARSYN_ROOT)/flow/varsyn_ctrl.sdc

# both standard-cell corners, so that setup is repaired at slow and hold at fast
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# the kit's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# small tree buffers: a lighter load on the MASH's gate, and under half of buf_16's clock power
export CTS_BUF_LIST = sg13g2_buf_4

# the divider program's early clock branches, then the repair that CTS would have made
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(VARSYN_ROOT)/flow/post_cts.tcl

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(VARSYN_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(VARSYN_ROOT)/flow/fastroute.tcl

# filler only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# no drop analysis: the block's grid is the top level's
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

export NUM_CORES = 4

# the platform would take the SDC's first period, REF's 8 ns, for synthesis
export ABC_CLOCK_PERIOD_IN_PS = 5500
