export DESIGN_NAME = wacmul_cal
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
RTL_DIR := $(FLOW_DIR)/../rtl

export VERILOG_FILES = $(RTL_DIR)/wacmul_clock_gate.sv $(RTL_DIR)/wacmul_cal.sv
export SDC_FILE = $(FLOW_DIR)/wacmul_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55

# the clock runs at 1 MHz, so the tree is built from the smallest clock buffer to save clock power
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# repair at both ends of 0 to 70 C and 1.62 to 1.98 V
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
