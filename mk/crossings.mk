# Crossings, whole-channel mismatch and comparator offset, outside CI
#   make crossings    every bench once at each crossing of the specification's ranges
#   make mismatch     channel bench, 50 mismatch samples at tt_1v20_27c and 20 at ff_1v08_70c
#   make cmp-offset   comparator bench, 10 mismatch samples at tt_1v20_27c

CROSSINGS_CONFIG := crossings/moolark_crossings.toml
CROSSING_CORNERS := ss_1v32_0c,ff_1v08_70c,tt_1v20_27c_wcs,tt_1v20_27c_bcs,ss_1v08_0c_bcs,ff_1v32_70c_wcs
CROSSING_BENCHES := pseudo csa_droop shaper_loop dac_step cmp stability pulse noise linearity channel
SIGNOFF_JOBS := 2
SUMMARY := $(PYTHON) -m moolark.summary

.PHONY: crossings mismatch cmp-offset

# Each bench runs in its own folder and the loop goes on past a bench that misses, so that the table
# has every figure; the target fails at the end if any bench missed a row or could not run.
crossings: all
	@mkdir -p $(BUILD)/crossings
	@failed=""; started=$$(date +%s); \
	for bench in $(CROSSING_BENCHES); do \
	  begin=$$(date +%s); \
	  echo "signoff sim $(CROSSINGS_CONFIG) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(SIGNOFF_JOBS) --out $(BUILD)/crossings/$$bench"; \
	  signoff sim $(CROSSINGS_CONFIG) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(SIGNOFF_JOBS) \
	    --out $(BUILD)/crossings/$$bench > $(BUILD)/crossings/$$bench.log 2>&1 || failed="$$failed $$bench"; \
	  cat $(BUILD)/crossings/$$bench.log; \
	  echo "$$bench: $$(( $$(date +%s) - begin )) s"; \
	done; \
	echo "crossings: $$(( $$(date +%s) - started )) s"; \
	{ for bench in $(CROSSING_BENCHES); do \
	    echo "## $$bench"; echo; cat $(BUILD)/crossings/$$bench/spec/table.md; echo; \
	  done; \
	  echo "## Figures at each crossing"; echo; \
	  $(SUMMARY) corners --corners $(CROSSING_CORNERS) $(CROSSING_BENCHES:%=$(BUILD)/crossings/%/spec/values.csv); \
	} > $(BUILD)/crossings/table.md || failed="$$failed table"; \
	echo "table: $(BUILD)/crossings/table.md"; \
	test -z "$$failed" || { echo "crossings missed or failed in:$$failed"; exit 1; }

# mismatch samples of the channel bench at typical and at the fast crossing at low supply
MISMATCH_RUNS := tt_1v20_27c:50 ff_1v08_70c:20

mismatch: all
	@mkdir -p $(BUILD)/mismatch
	@failed=""; started=$$(date +%s); \
	for run in $(MISMATCH_RUNS); do \
	  corner=$${run%%:*}; samples=$${run##*:}; \
	  echo "signoff sim $(CROSSINGS_CONFIG) channel --corner $$corner --samples $$samples -j $(SIGNOFF_JOBS) --out $(BUILD)/mismatch/$$corner"; \
	  signoff sim $(CROSSINGS_CONFIG) channel --corner $$corner --samples $$samples -j $(SIGNOFF_JOBS) \
	    --out $(BUILD)/mismatch/$$corner > $(BUILD)/mismatch/$$corner.log 2>&1 || failed="$$failed $$corner"; \
	  cat $(BUILD)/mismatch/$$corner.log; \
	done; \
	echo "mismatch: $$(( $$(date +%s) - started )) s"; \
	$(SUMMARY) samples --row shared_node_mismatch=high --row trim_range_mismatch=high \
	  --row calibration_cycles_mismatch=high \
	  $(foreach run,$(MISMATCH_RUNS),$(BUILD)/mismatch/$(firstword $(subst :, ,$(run)))/spec/values.csv) \
	  > $(BUILD)/mismatch/table.md || failed="$$failed table"; \
	cat $(BUILD)/mismatch/table.md; \
	test -z "$$failed" || { echo "mismatch missed or failed in:$$failed"; exit 1; }

cmp-offset: all
	@mkdir -p $(BUILD)/cmp_offset
	@failed=""; started=$$(date +%s); \
	echo "signoff sim $(CROSSINGS_CONFIG) cmp --corner tt_1v20_27c --samples 10 -j $(SIGNOFF_JOBS) --out $(BUILD)/cmp_offset/run"; \
	signoff sim $(CROSSINGS_CONFIG) cmp --corner tt_1v20_27c --samples 10 -j $(SIGNOFF_JOBS) \
	  --out $(BUILD)/cmp_offset/run > $(BUILD)/cmp_offset/run.log 2>&1 || failed=" cmp"; \
	cat $(BUILD)/cmp_offset/run.log; \
	echo "cmp-offset: $$(( $$(date +%s) - started )) s"; \
	$(SUMMARY) samples --row cmp_offset_085=magnitude --row cmp_offset_120=magnitude \
	  $(BUILD)/cmp_offset/run/spec/values.csv > $(BUILD)/cmp_offset/table.md || failed="$$failed table"; \
	cat $(BUILD)/cmp_offset/table.md; \
	test -z "$$failed" || { echo "cmp-offset missed or failed in:$$failed"; exit 1; }
