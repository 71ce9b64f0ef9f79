# dapsel_sequencer on sky130_fd_sc_hd, for the stock flow run out of tree by flow/run.sh

export DESIGN_NAME = dapsel_sequencer
export DESIGN_NICKNAME = dapsel_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DAPSEL_ROOT)/rtl/dapsel_sequencer.sv
export SDC_FILE = $(DAPSEL_ROOT)/flow/constraint.sdc
export LAYER_PARASITICS_FILE = $(DAPSEL_ROOT)/flow/derate.tcl
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
