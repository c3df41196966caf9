# Datasheet plots from signoff sim runs in build/plots; the PNGs are committed, so CI need not draw them

PLOT_RUNS := $(BUILD)/plots
PLOT_BENCHES := pulse linearity noise stability channel
PLOT_CORNERS := tt_1v20_27c,ss_1v08_0c,ff_1v32_70c
PLOT_CORNERS_channel := tt_1v20_27c
SIGNOFF_JOBS ?= 2

.PHONY: plots
plots: $(PLOT_BENCHES:%=$(PLOT_RUNS)/%/spec/values.csv)
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plots.py $(PLOT_RUNS) doc/plots

# A run that stops half way leaves no values.csv, so the next make starts it again from an empty folder.
$(PLOT_RUNS)/%/spec/values.csv: | all
	@mkdir -p $(PLOT_RUNS)
	rm -rf $(PLOT_RUNS)/$*
	signoff sim signoff/moolark.toml $* --corner $(or $(PLOT_CORNERS_$*),$(PLOT_CORNERS)) --samples 0 \
	  -j $(SIGNOFF_JOBS) --out $(PLOT_RUNS)/$* > $(PLOT_RUNS)/$*.log 2>&1 || { cat $(PLOT_RUNS)/$*.log; exit 1; }
	@test -s $@ || { cat $(PLOT_RUNS)/$*.log; echo "signoff sim wrote no $@"; exit 1; }
