# moolark_cal on the stock ORFS flow for ihp-sg13g2
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = moolark_cal
export DESIGN_NICKNAME = moolark_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/moolark_cal.sv $(FLOW_DIR)../rtl/moolark_cal_sequencer.sv)
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export MOOLARK_RTL_SDC = $(abspath $(FLOW_DIR)../rtl/moolark_cal.sdc)
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# both Liberty corners, so that repair sees setup at slow and hold at fast
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the power ring needs a core of 100 um and 20 um around it
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
