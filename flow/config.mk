# jarrow_seq, the macro's power-down and wake-up sequencer, from RTL to GDS with the stock
# OpenROAD flow on IHP SG13G2. Run from the project's root (flow/seq_flow.sh does):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk
# Every output of the flow goes to build/seq_flow, none to flow/.

export DESIGN_NAME = jarrow_seq
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
export WORK_HOME = $(ROOT_DIR)/build/seq_flow

# The RTL is SystemVerilog (typedef enum, size casts, an elaboration $error): read it with slang.
export VERILOG_FILES      = $(ROOT_DIR)/rtl/jarrow_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the hook reads the SDC under this name.
export SEQ_SDC            = $(SDC_FILE)

# The kit's Liberty. The flow repairs both corners at once; synthesis maps on the typical view.
LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
# Hold is repaired to 50 ps past zero: a margin over the gap between the flow's placement
# estimate of the wires and the final extraction.
export HOLD_SLACK_MARGIN = 0.05

# A 100 um core, 20 um inside the die: the platform's power ring (TopMetal1/2, 4.5 um off the
# core, two 5 um rings 2 um apart) needs the margin, and its stripes want a core this wide.
# The floorplan snaps it to the rows (core 9,435 um2); 30 cells fill 5% of it after routing.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Tracks on the cells' grid (0.48 um sites, 3.78 um rows of nine 0.42 um tracks) and a 0.3
# layer adjustment in global routing, where the platform's own tracks miss the pins.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the tree: leaves of 8 at most, and buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the tree's mean arrival (/opt/signoff/sdc.tcl): the stock repair after
# the tree is skipped, and the hook sources the SDC again once the tree is built, then repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Filler cells only, no decap cells: the flow fills after detailed routing, and the machine's
# notes for this kit found decap cells clean only when placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The detailed router's seed, the flow's only one, fixed so that runs repeat.
export OR_SEED = 7

# The machine is shared: nproc, but 4 at most. Yosys's abc hangs with a long TMPDIR.
export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
export TMPDIR = /tmp
