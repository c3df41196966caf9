# flow constraints: the RTL's own, with a 5% derate on every delay
# The flow copies this file into its results, so the RTL's file comes by an absolute path from config.mk.
source $::env(MOOLARK_RTL_SDC)

set_timing_derate -early 0.95
set_timing_derate -late 1.05
