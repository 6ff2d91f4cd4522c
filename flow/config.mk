# Sequencer in the stock flow

export DESIGN_NAME = mmdac6_sequencer
export PLATFORM = ihp-sg13g2

# Project paths, from this file's own folder
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)
SEQUENCER_NETLIST ?= $(PROJECT_DIR)/build/sequencer/mmdac6_sequencer.v

# Place the netlist that the transistor benches simulate.
# SYNTH_NETLIST_FILES skips the flow's own Yosys run, so the layout and the
# SPICE view come from the one synthesis in scripts/synth_sequencer.sh.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/mmdac6_sequencer.sv
export SYNTH_NETLIST_FILES = $(SEQUENCER_NETLIST)
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# Kit Liberty at both corners
CELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(CELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan and placement.
# The stock power grid's TopMetal2 straps need a core over 54 um wide, which
# 20% utilisation gives this block (at 30% pdngen stops with PDN-0185).
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Fill without decap cells, which sign-off rejects on this kit
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
