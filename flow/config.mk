NARCAZ_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
NARCAZ_ROOT := $(patsubst %/,%,$(dir $(NARCAZ_FLOW)))

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(NARCAZ_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NARCAZ_FLOW)/constraint.sdc

# corners
# the block runs from 1.62 to 1.98 V and -40 to 125 C. At -40 C the kit's ss cells are slower, and
# its ff cells faster, than at 100 C, and 1.60 and 1.95 V are its nearest supplies
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.4

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NARCAZ_FLOW)/post_cts.tcl
export NARCAZ_SDC = $(SDC_FILE)
export POST_FINAL_REPORT_TCL = $(NARCAZ_FLOW)/corner_slack.tcl

# legalisation
export PRE_DETAIL_PLACE_TCL = $(NARCAZ_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(NARCAZ_FLOW)/padding.tcl
export PRE_CTS_TCL = $(NARCAZ_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(NARCAZ_FLOW)/padding.tcl

export NUM_CORES ?= 2
