FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = demtra_logic
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(addprefix $(FLOW_FOLDER)/../rtl/,demtra_sequencer.sv demtra_sar.sv demtra_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_FOLDER)/demtra_logic.sdc

# CORNERS
# At 1.60 V these cells are slower cold than hot, so the slow view is the one at -40 C. The fast view
# (1.95 V, -40 C) is at the kit's highest supply, a little below our 1.98 V.
LIBERTY_FOLDER        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 10.12 10.88 129.72 127.84

# TIMING REPAIR
# Repair waits until the tree is built and the constraints are read again, so that the output
# budgets count from the mean clock arrival. The flow drops SDC_FILE by then.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export DEMTRA_SDC             = $(SDC_FILE)
export POST_CTS_TCL           = $(FLOW_FOLDER)/post_cts.tcl

# RUN
export NUM_CORES = 2
export OR_SEED   = 1
