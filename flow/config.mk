# range_fsm on sky130hd

CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME = range_fsm
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(CONFIG_DIR)/../rtl/range_fsm.sv)
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for area, because the 10 us clock leaves the logic nothing to gain from speed.
export ABC_AREA = 1

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The core is kept above 30 um on each side, so that the stock grid has a VDD
# and a VSS strap of met4 and of met5 inside it.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10.12 10.88 49.68 48.96

# repair
export HOLD_SLACK_MARGIN = 0.1

# routing
export OR_SEED = 1
