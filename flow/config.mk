# Array sequencer on ihp-sg13g2, stock OpenROAD flow
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
REPOSITORY := $(abspath $(FLOW_DIR)/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer

# Synthesis
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(REPOSITORY)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# Corners
# Hold is repaired with 50 ps to spare, because the flow times estimated
# parasitics and the figures come from extraction.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree
# Liberty limits every net to a fanout of 8, clock nets included, so sinks
# are clustered by 8 and the root net is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# Fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
