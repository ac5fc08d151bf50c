FLOW_SETUP := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = loud_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SETUP)/../rtl/loud_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SETUP)/constraint.sdc

# the flow unsets SDC_FILE before its post-CTS hook, which sources the SDC again
export LOUD_SDC = $(SDC_FILE)

# abc in yosys' own synth pass turns the counter into a slow ripple chain
export SYNTH_ARGS = -noabc

# slow and fast Liberty bracket the specification's 1.71 to 1.89 V and 0 to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# port budgets count from the built tree, so timing is repaired once the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SETUP)/post_cts.tcl

# before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_SETUP)/pad_tie_cells.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_SETUP)/pad_tie_cells.tcl
export PRE_CTS_TCL = $(FLOW_SETUP)/pad_tie_cells.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SETUP)/pad_tie_cells.tcl

# port buffers: the stock choice is a delay buffer
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
