# trim_sar on sky130hd

export TRIM_SAR_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export TRIM_SAR_ROOT := $(abspath $(TRIM_SAR_FLOW)/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TRIM_SAR_ROOT)/rtl/trim_sar.sv
export SDC_FILE = $(TRIM_SAR_FLOW)/constraint.sdc

# repair both ends, the project's slow (cold) and fast (hot) corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5
