export DESIGN_NAME = mk_sequencer
export DESIGN_NICKNAME = mk_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/mk_sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/mk_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = SKEW_CODE $(SKEW_CODE)

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.62

# both library corners in every repair, with room for hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.02

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# decap cells break detailed routing on this platform
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# repair once the tree exists, against port budgets from its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC = $(PROJECT_ROOT)/flow/mk_sequencer.sdc
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
