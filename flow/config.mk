THORNCAL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
THORNCAL_LIB := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = thorncal_cal
export DESIGN_NICKNAME = thorncal_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(THORNCAL_ROOT)/rtl/thorncal_cal.sv
export SDC_FILE = $(THORNCAL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# output tree
export WORK_HOME = $(THORNCAL_ROOT)/build/flow
export FLOW_VARIANT = base
export NUM_CORES = 3

# timing corners
# signoff's own sky130hd corners, so the flow repairs what signoff times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(THORNCAL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(THORNCAL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 110 110
export CORE_AREA = 5.52 5.44 103.96 104.4
export PLACE_DENSITY = 0.5

# fixed seed for the detailed router
export OR_SEED = 7
