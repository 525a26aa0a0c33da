# Calibration logic on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/cal_fsm.sdc

# time and repair both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.15

# Every port already passes a kit buffer at the level above, so the flow adds none.
export DONT_BUFFER_PORTS = 1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Lay tracks on the cells' own grid, which the platform's tracks miss.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
