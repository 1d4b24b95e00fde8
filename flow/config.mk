export DESIGN_NAME = tropa_ctrl
export DESIGN_NICKNAME = tropa_ctrl
export PLATFORM = sky130hd

TROPA_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(TROPA_FLOW)/../rtl/tropa_ctrl.sv
export SDC_FILE = $(TROPA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, each timed and repaired
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT must name the folder that holds sky130A)
endif
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan, with the cells filling about a quarter of the core
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.3
