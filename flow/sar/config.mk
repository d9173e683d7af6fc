# bunting_sar flow configuration
SAR_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SAR_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bunting_sar
export DESIGN_NICKNAME = bunting_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(SAR_FLOW_DIR)/../../rtl/bunting_sar.sv)
export SDC_FILE = $(SAR_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at the kit's views nearest the ends of the specification's range.
# The fastest view is 1.95 V at -40 C, since the kit has none at 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

export OR_SEED = 1
