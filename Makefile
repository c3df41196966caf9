# Moolark channel build
#   make            netlists of the leaf cells and the d_cosim library
#   make test       pytest on the measurement package
#   make rules      the project's own LU.b and wide-metal measurement on the drawn CSA
#   make plots      the datasheet's plots in doc/plots (make studies: its study runs)
#   make signoff    the whole sign-off run of both configurations

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
BUILD := build
LEAVES := moolark_csa moolark_shaper moolark_bias moolark_dac moolark_cmp moolark_disc moolark_colbias
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)

XSCHEM_FLAGS := --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists cosim model test signoff clean
.NOTPARALLEL:
all: netlists cosim

netlists: $(NETLISTS)

# one xschem at a time: several starting in the same second can exit 1 with no netlist
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o $(abspath $(@D)) $<
	@test -s $@

-include mk/*.mk

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/moolark.toml
	signoff run signoff/moolark_csa.toml

clean:
	rm -rf $(BUILD)
