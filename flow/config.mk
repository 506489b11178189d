# vtmon sequencer, stock OpenROAD flow

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = vtmon_seq
export DESIGN_NICKNAME = vtmon_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/seq_line.sv \
                       $(FLOW_DIR)/../rtl/seq_late_line.sv \
                       $(FLOW_DIR)/../rtl/vtmon_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Slow and fast corners, synthesised against the slow one
export CORNERS = slow fast
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 binds the clock trees too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# Tracks on the cells' grid, and a lighter routing adjustment
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers only: the decap cells break detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
