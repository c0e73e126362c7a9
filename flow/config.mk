# danpong sequencer on the stock ORFS flow, run by flow/danpong_sequencer.tcl

export DESIGN_NAME = danpong_sequencer
export PLATFORM = ihp-sg13g2

DANPONG_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
DANPONG_ROOT := $(abspath $(DANPONG_FLOW)/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(DANPONG_ROOT)/rtl/danpong_sequencer.sv \
                       $(DANPONG_ROOT)/rtl/danpong_sequencer_state.sv \
                       $(DANPONG_ROOT)/rtl/danpong_sequencer_phases.sv
export SDC_FILE = $(DANPONG_FLOW)/danpong_sequencer.sdc
# The flow erases SDC_FILE before CTS, so the post-CTS hook reads this copy of the name.
export DANPONG_SDC = $(SDC_FILE)

# corners
# Without CORNERS the flow repairs the typical Liberty alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The platform's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(WORK_HOME)/hooks/tracks.tcl
# With the platform's FASTROUTE_TCL (0.05) emptied, the floorplan applies this adjustment.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# placement
# The phases module drives every output through its own buf_2.
export DONT_BUFFER_PORTS = 1
export PRE_GLOBAL_PLACE_TCL = $(WORK_HOME)/hooks/keep.tcl

# clock tree
# The Liberty fanout limit of 8 binds the clusters. The stock repair after CTS is replaced
# by the hook, which repairs with the tree propagated.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/hooks/post_cts.tcl

# routing and finish
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
export NUM_CORES = 2
