# flash_encoder on sky130hd
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = flash_encoder
export DESIGN_NICKNAME = flash_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/flash_encoder.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map the ones count to plain gates. The full and half adder cells added about 10 s
# of pin access to each of global and detailed routing.
export ADDER_MAP_FILE :=

# slow and fast libraries, which bracket 1.71 to 1.89 V and -20 to 85 C
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# die and core (um)
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
