# Stock flow settings of beam_ctrl

export DESIGN_NAME = beam_ctrl
export DESIGN_NICKNAME = beam_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BEAM_ROOT)/rtl/beam_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(BEAM_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BEAM_ROOT)/benches/flow/beam_ctrl.sdc
export BEAM_SDC = $(SDC_FILE)

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# slow and fast corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# Liberty limits the fanout to 8, which binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BEAM_ROOT)/benches/flow/post_cts.tcl

# routing
export MAKE_TRACKS = $(BEAM_ROOT)/benches/flow/tracks.tcl
export FASTROUTE_TCL = $(BEAM_ROOT)/benches/flow/fastroute.tcl

# Leave the decap cells out of the fill, because they break the routing rules
# once placed after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# reports
export POST_FINAL_REPORT_TCL = $(BEAM_ROOT)/benches/flow/corner_slack.tcl
