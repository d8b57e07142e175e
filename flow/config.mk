# atrpga_ctrl on the stock flow, sky130hd
FLOW_DESIGN_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME = atrpga_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/atrpga_ctrl_core.sv $(PROJECT_DIR)/rtl/atrpga_ctrl.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Timing corners
# The repairs below are off, so these corners only set what the flow's own reports time.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Keep the hand-placed cells
# Every cell of the logic is a kit cell placed by hand, and the analog benches simulate
# exactly these cells, so the flow may place and route them but never resize, remove or
# buffer them. keep_cells.tcl marks every instance and net dont_touch before the first
# repair, and the repairs that would still try are skipped. Stock synthesis would also put
# a buf_4 between each select driver and its output pin (insbuf), so that is off.
export PRE_FLOORPLAN_TCL = $(FLOW_DESIGN_DIR)/keep_cells.tcl
export PRE_PDN_TCL = $(FLOW_DESIGN_DIR)/release_cells.tcl
export POST_PDN_TCL = $(FLOW_DESIGN_DIR)/keep_cells.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DESIGN_DIR)/pad_ties.tcl
export PRE_CTS_TCL = $(FLOW_DESIGN_DIR)/pad_ties.tcl
export SYNTH_INSBUF = 0
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
