# d_cosim libraries of the calibration logic, from ngspice's vlnggen script and Verilator

VLNGGEN ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen)
COSIM := $(BUILD)/cosim
COLUMN_CHANNELS := 4 16 17 64
SEQUENCER_RTL := rtl/moolark_cal_sequencer.sv
COLUMN_RTL := rtl/moolark_column_cal.sv $(SEQUENCER_RTL)

cosim: $(COSIM)/moolark_cal.so $(COLUMN_CHANNELS:%=$(COSIM)/moolark_column_cal_%.so)

# vlnggen names its library after the first source ending in .v, and Verilator reads every file as SystemVerilog,
# so the top is copied under that name. The script exits 0 even when Verilator fails: the old library is removed
# first and the new one tested for.
$(COSIM)/moolark_cal.so: rtl/moolark_cal.sv $(SEQUENCER_RTL) mk/cosim.mk
	@mkdir -p $(@D)
	verilator --lint-only -Wall rtl/moolark_cal.sv $(SEQUENCER_RTL)
	rm -rf $@ $(COSIM)/moolark_cal_obj_dir
	cp $< $(COSIM)/moolark_cal.v
	cd $(COSIM) && ngspice -b -n $(VLNGGEN) moolark_cal.v $(abspath $(SEQUENCER_RTL)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat $(COSIM)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# the column's top for each channel count, typed out by scripts/gen_column_logic.py
$(COSIM)/moolark_column_cal_%.so: rtl/moolark_column_cosim_%.sv $(COLUMN_RTL) mk/cosim.mk
	@mkdir -p $(@D)
	verilator --lint-only -Wall $< $(COLUMN_RTL)
	rm -rf $@ $(COSIM)/moolark_column_cal_$*_obj_dir
	cp $< $(COSIM)/moolark_column_cal_$*.v
	cd $(COSIM) && ngspice -b -n $(VLNGGEN) moolark_column_cal_$*.v $(abspath $(COLUMN_RTL)) \
	  > vlnggen_column_$*.log 2>&1 || { cat vlnggen_column_$*.log; exit 1; }
	@test -s $@ || { cat $(COSIM)/vlnggen_column_$*.log; echo "vlnggen made no $@"; exit 1; }
