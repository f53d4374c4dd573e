# wessar logic through the stock flow

WESSAR_ROOT := $(realpath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = wessar_logic
export DESIGN_NICKNAME = wessar_logic
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(WESSAR_ROOT)/rtl/,phase_gen.sv sar_reg.sv out_reg.sv wessar_logic.sv)
export SDC_FILE      = $(WESSAR_ROOT)/flow/constraint.sdc

# Time both Liberty corners
# The margins cover the 11% RC spread that the flow's single extraction leaves
# out. The hold margin also covers PHASE, which reaches the strobe registers
# through the decoder alone.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Keep the floorplan small
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.7

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_8

# Tracks on the cells' grid
export MAKE_TRACKS   = $(WESSAR_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(WESSAR_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Repair once the root buffer is gone
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WESSAR_ROOT)/flow/post_cts.tcl

# Map the flops by hand
export DFF_MAP_FILE = $(WESSAR_ROOT)/flow/cells_dff.v

# Buffer the inputs alone
# An output buffer adds 0.12 to 0.18 ns to t_q at the slow corner and left no
# slack in the 0.7 ns budget, so the registers drive the analog pins themselves.
export BUFFER_PORTS_ARGS = -inputs
