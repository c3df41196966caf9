# Calibration logic: Verilator bench, Icarus reset test and the stock OpenROAD flow
#   make logic         the logic bench and the reset test, failing when a check fails
#   make logic-figures the same two for signoff, which reads the failure count from the figures
#   make logic-bench   self-checking bench of moolark_cal around a model of the trim loop
#   make reset-test    outputs left unknown after reset, in Icarus
#   make flow          moolark_cal routed by ORFS on ihp-sg13g2, with slack at the slow and fast corners

LOGIC := $(BUILD)/logic
LOGIC_TB := $(LOGIC)/cal_tb
CAL_RTL := rtl/moolark_cal.sv rtl/moolark_cal_sequencer.sv

.PHONY: logic logic-figures logic-tb logic-bench reset-test flow

logic: logic-bench reset-test

logic-tb: $(LOGIC_TB)

# Registers start random rather than at zero, so that the bench sees what reset really sets.
$(LOGIC_TB): $(CAL_RTL) benches/logic/cal_tb.cpp mk/logic.mk
	@mkdir -p $(LOGIC)
	@verilator --cc --exe --build -j 2 -Wall --x-assign unique --x-initial unique -CFLAGS -O1 \
	  --Mdir $(LOGIC)/obj -o $(abspath $@) $(CAL_RTL) benches/logic/cal_tb.cpp \
	  > $(LOGIC)/build.log 2>&1 || { cat $(LOGIC)/build.log; exit 1; }

logic-bench: $(LOGIC_TB)
	@$(LOGIC_TB)

# signoff judges bench_failures itself and voids a run whose command exits non-zero, which would turn a caught
# fault into an error. This target runs the same two, passes a failed check (exit 1) on as its figures and fails
# only when a bench cannot run.
logic-figures: $(LOGIC_TB)
	@$(LOGIC_TB) || [ $$? -eq 1 ]
	@$(MAKE) -s reset-test

reset-test:
	@mkdir -p $(LOGIC)
	@iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC)/cal_reset.vvp benches/logic/cal_reset_tb.sv $(CAL_RTL)
	@vvp -n $(LOGIC)/cal_reset.vvp > $(LOGIC)/cal_reset.log 2>&1 || { cat $(LOGIC)/cal_reset.log; exit 1; }
	@grep -v '\$$finish called' $(LOGIC)/cal_reset.log

flow:
	flow/run.sh $(BUILD)/flow
