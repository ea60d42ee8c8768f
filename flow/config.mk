# benzol_ctrl through the stock OpenROAD flow: make -C $FLOW_HOME DESIGN_CONFIG=$(pwd)/flow/config.mk
BENZOL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
BENZOL_ROOT := $(abspath $(BENZOL_FLOW)/..)

export DESIGN_NAME = benzol_ctrl
export DESIGN_NICKNAME = benzol_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(BENZOL_ROOT)/rtl/benzol_ctrl.sv
export SDC_FILE = $(BENZOL_FLOW)/benzol_ctrl.sdc

# Slow and fast corners in every repair; the stock flow repairs one corner otherwise
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# The kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# Clocks of a few hundred kHz: small tree buffers, which the flow would otherwise take as buf_16
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2

# The gated clocks' trees are left later than CKR's own: delay buffers and dummy loads to balance
# them would run at the reference's rate, and the hold repair pads the few data paths instead
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -buf_list "$(CTS_BUF_LIST)" -no_insertion_delay -dont_use_dummy_load

# Tracks on the cells' grid (site 0.48 wide, rows 9 x 0.42 high); the platform's miss it
export MAKE_TRACKS = $(BENZOL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(BENZOL_FLOW)/fastroute.tcl

# Decap cells placed after routing break spacing rules, so fill only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
