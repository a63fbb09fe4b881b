FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rovelle_clkgen
export DESIGN_NICKNAME = rovelle_clkgen
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/rovelle_clkgen.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# CORNERS
# The flow repairs against both extremes, not only the typical Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4
