# Trim register on the stock OpenROAD flow, sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
REELF_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = reelf_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(REELF_ROOT)/rtl/reelf_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Liberty corners, one for each file, since neither slow file is slowest for every cell
export CORNERS = ss_n40c ss_100c ff_n40c ff_100c
export SS_N40C_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SS_100C_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FF_N40C_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FF_100C_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.06 5.44 54.74 54.4
export PLACE_DENSITY = 0.4

# Repair
# buffer_ports would otherwise pick clkdlybuf4s15_1, a delay cell, for every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
