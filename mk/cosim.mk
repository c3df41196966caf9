# d_cosim library of the calibration logic, from ngspice's vlnggen script and Verilator

VLNGGEN ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen)
COSIM := $(BUILD)/cosim
SEQUENCER_RTL := rtl/moolark_cal_sequencer.sv

cosim: $(COSIM)/moolark_cal.so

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
