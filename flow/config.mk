export PLATFORM    = sky130hd
export DESIGN_NAME = jordac_logic

flow_dir    := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
project_dir := $(patsubst %/,%,$(dir $(flow_dir)))

# SOURCES
export VERILOG_FILES        = $(project_dir)/rtl/jordac_logic.sv
export VERILOG_INCLUDE_DIRS = $(project_dir)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(flow_dir)/jordac_logic.sdc

# The flow reads the period for ABC out of the SDC text, which holds it in a variable.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# FLOORPLAN
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 10.12 10.88 89.7 89.76
export PLACE_DENSITY = 0.5

# PORT BUFFERS
# Left to itself the placer buffers the ports with a delay cell, whose slow edges would reach the array.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# CORNERS
lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# REPAIR AFTER THE TREE
# Port budgets follow the built tree, so timing is repaired in the hook, after the SDC is read again.
# The flow unsets SDC_FILE by then and the hook finds the SDC under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export JORDAC_SDC             = $(SDC_FILE)
export POST_CTS_TCL           = $(flow_dir)/post_cts.tcl
