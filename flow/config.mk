# Trim sequencer on ihp-sg13g2

CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = nilsa_trimseq
export DESIGN_NICKNAME = nilsa_trimseq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(CONFIG_DIR)/../rtl/nilsa_trimseq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CONFIG_DIR)/nilsa_trimseq.sdc

# Repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(CONFIG_DIR)/fastroute.tcl

# Clock tree
# Liberty allows a fanout of 8 on every net, the tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree against budgets from the built tree
# The flow drops SDC_FILE before CTS, so the post-CTS hook reads the SDC from SEQUENCER_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CONFIG_DIR)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)

# Fillers without decaps
# The flow places fillers after detailed routing, where the decaps' metal would short to the routes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
