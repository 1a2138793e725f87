# pga_ctrl OpenROAD flow configuration

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pga_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/pga_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/pga_ctrl.sdc

# Floorplan
# Size the core to hold a met4 and a met5 strap pair of the platform grid
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# Timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Leave the outputs to the kept drivers, because a port buffer would see no load.
export DONT_BUFFER_PORTS = 1

# Lift the dont_touch of the kept drivers while their supply pins are connected
export POST_PDN_TCL = $(FLOW_DIR)/connect_kept.tcl

# Fix the pins where the macro's top wires meet them
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
