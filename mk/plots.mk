# Datasheet plots and studies from signoff sim runs in build/plots and build/studies, outside CI
#   make plots      the plots in doc/plots; the PNGs are committed, so CI need not draw them
#   make studies    baseline return, pile-up, leakage tolerance, power of each block, the pseudo-resistor, and ENC
#                   against the sensor, and the channel bench with its hit 0.2, 1 and 5 us after DONE

PLOT_RUNS := $(BUILD)/plots
PLOT_BENCHES := pulse linearity noise stability channel
SHEET_CORNERS := tt_1v20_27c,ss_1v08_0c,ff_1v32_70c
STUDY_RUNS := $(BUILD)/studies
STUDY_BENCHES := baseline_return pileup leakage power pseudo
SIGNOFF_JOBS ?= 2

# signoff sim also exits 1 when a row misses at some corner, and the plots still want that run. Its log is
# printed so that the miss shows; a run that left no figures fails on the test below or in scripts/plots.py.
runs_kept = { status=$$?; tail -n 30 $(1); echo "signoff sim exited $$status; its runs are kept"; }

.PHONY: plots studies
plots: $(PLOT_BENCHES:%=$(PLOT_RUNS)/%/spec/values.csv) layout-plot
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plots.py $(PLOT_RUNS) doc/plots

# A run that stops half way leaves no values.csv, so the next make starts it again from an empty folder.
$(PLOT_RUNS)/%/spec/values.csv: | all
	@mkdir -p $(PLOT_RUNS)
	rm -rf $(PLOT_RUNS)/$*
	signoff sim signoff/moolark.toml $* --corner $(SHEET_CORNERS) --samples 0 \
	  -j $(SIGNOFF_JOBS) --out $(PLOT_RUNS)/$* > $(PLOT_RUNS)/$*.log 2>&1 || $(call runs_kept,$(PLOT_RUNS)/$*.log)
	@test -s $@ || { cat $(PLOT_RUNS)/$*.log; echo "signoff sim wrote no $@"; exit 1; }

studies: $(STUDY_BENCHES:%=$(STUDY_RUNS)/%/spec/values.csv) $(STUDY_RUNS)/noise_cdet/spec/values.csv \
  $(STUDY_RUNS)/early_hit/spec/values.csv
	@for bench in $(STUDY_BENCHES); do grep "^$$bench " $(STUDY_RUNS)/$$bench.log; done
	$(PYTHON) -m moolark.sheet $(STUDY_RUNS)/noise_cdet/spec/noise --figure enc_e --param cdet --unit 1p
	$(PYTHON) -m moolark.sheet $(STUDY_RUNS)/noise_cdet/spec/noise --figure gain_mv_per_fc --param cdet --unit 1p

$(STUDY_RUNS)/%/spec/values.csv: | all
	@mkdir -p $(STUDY_RUNS)
	rm -rf $(STUDY_RUNS)/$*
	signoff sim signoff/moolark.toml $* --corner $(SHEET_CORNERS) --samples 0 \
	  -j $(SIGNOFF_JOBS) --out $(STUDY_RUNS)/$* > $(STUDY_RUNS)/$*.log 2>&1 || $(call runs_kept,$(STUDY_RUNS)/$*.log)
	@test -s $@ || { cat $(STUDY_RUNS)/$*.log; echo "signoff sim wrote no $@"; exit 1; }

# the noise bench at three sensor capacitances
$(STUDY_RUNS)/noise_cdet/spec/values.csv: | all
	@mkdir -p $(STUDY_RUNS)
	rm -rf $(STUDY_RUNS)/noise_cdet
	signoff sim signoff/moolark.toml noise --corner $(SHEET_CORNERS) --samples 0 --at cdet=0.5p,1p,2p \
	  -j $(SIGNOFF_JOBS) --out $(STUDY_RUNS)/noise_cdet > $(STUDY_RUNS)/noise_cdet.log 2>&1 \
	  || $(call runs_kept,$(STUDY_RUNS)/noise_cdet.log)
	@test -s $@ || { cat $(STUDY_RUNS)/noise_cdet.log; echo "signoff sim wrote no $@"; exit 1; }

# The channel bench with its 2 fC hit moved to DONE + 0.2, 1 and 5 us (DONE rises at 12.5 us), each read against
# the settled baseline at the end of the run (peak_settled_mv) beside the same hit at 30 us.
EARLY_HITS := 12.7u,13.5u,17.5u,30u

$(STUDY_RUNS)/early_hit/spec/values.csv: | all
	@mkdir -p $(STUDY_RUNS)
	rm -rf $(STUDY_RUNS)/early_hit
	signoff sim signoff/moolark.toml channel --corner $(SHEET_CORNERS) --samples 0 --at tq=$(EARLY_HITS) \
	  -j $(SIGNOFF_JOBS) --out $(STUDY_RUNS)/early_hit > $(STUDY_RUNS)/early_hit.log 2>&1 \
	  || $(call runs_kept,$(STUDY_RUNS)/early_hit.log)
	@test -s $@ || { cat $(STUDY_RUNS)/early_hit.log; echo "signoff sim wrote no $@"; exit 1; }
