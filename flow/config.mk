# clock_phases on sky130hd, placed and routed as instantiated
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = clock_phases
export DESIGN_NICKNAME = clock_phases
export VERILOG_FILES = $(PROJECT_DIR)/rtl/clock_phases.sv
export SDC_FILE = $(FLOW_DIR)/clock_phases.sdc
export CLOCK_PHASES_SDC = $(FLOW_DIR)/clock_phases.sdc
export CLOCK_PHASES_FLOW = $(FLOW_DIR)

# timing corners
# ss at -40 C and 1.60 V is slower than slow_cold (ss, -40 C, 1.62 V), and ff at 100 C and
# 1.95 V is the nearest kit view to fast_hot (ff, 85 C, 1.98 V): the kit has no ff view above
# 1.95 V, so the hold margin below covers the last 30 mV.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# small die, 30 cells
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# the netlist goes through as written
export SYNTH_HIERARCHICAL = 0
export SYNTH_INSBUF = 0
export REMOVE_ABC_BUFFERS = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export SKIP_VT_SWAP = 1
export SKIP_CRIT_VT_SWAP = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export MAX_REPAIR_ANTENNAS_ITER_DRT = 0
export RECOVER_POWER = 0
export FILL_CELLS = sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8

# hooks: dont_touch, conb_1 padding, no clock tree
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/pad.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/pad.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/no_tree.tcl
export POST_CTS_TCL = $(FLOW_DIR)/after_tree.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad.tcl
export PRE_FILLCELL_TCL = $(FLOW_DIR)/pad.tcl
