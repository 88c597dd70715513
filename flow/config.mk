# rx_logic on ASAP7

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM    = asap7
export DESIGN_NAME = rx_logic

# Threshold voltages
# The training loops close in one 1 GHz cycle at the slow corner only on LVT cells, with SLVT cells where a path
# needs them (about one cell in six after synthesis). The logic's leakage is not part of the lane's energy figure.
export ASAP7_USE_VT = LVT SLVT

# Sources
ifeq ($(strip $(RX_RTL)),)
  $(error RX_RTL is empty: run the flow through flow/run.py, which reads the RTL list from the Makefile)
endif
export VERILOG_FILES      = $(RX_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/rx_logic.sdc

# Leave adders to ABC
# The kit's full-adder cells make ripple chains that ABC cannot restructure, which doubled the clock
# recovery's loop path at the slow corner.
export ADDER_MAP_FILE =

# Synthesis at the slow corner, repair at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# Repair once the tree is built
export HOLD_SLACK_MARGIN      = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# The SDC again after the tree, since the flow unsets SDC_FILE by then
export RX_LOGIC_SDC = $(SDC_FILE)
