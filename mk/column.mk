# The 64-channel column outside CI
#   make column-full                 all 64 channels on transistors at tt_1v20_27c, as four quarters of 16 run side
#                                    by side, without mismatch
#   make column-full COLUMN_CORNER=ss_1v08_0c COLUMN_JOBS=1
#   make column-benches              rewrites the column benches and checks nothing else
#   make column-retake               takes the quarters' figures again from the waveforms of make column-full

COLUMN_FULL_CONFIG := crossings/moolark_column_full.toml
COLUMN_CORNER ?= tt_1v20_27c
COLUMN_JOBS ?= 4
COLUMN_FULL := $(BUILD)/column_full/$(COLUMN_CORNER)
COLUMN_QUARTERS := column_quarter0 column_quarter1 column_quarter2 column_quarter3

.PHONY: column-full column-benches column-retake

column-full: all
	@mkdir -p $(dir $(COLUMN_FULL))
	@started=$$(date +%s); \
	echo "signoff sim $(COLUMN_FULL_CONFIG) $(COLUMN_QUARTERS) --corner $(COLUMN_CORNER) --samples 0 -j $(COLUMN_JOBS) --out $(COLUMN_FULL)"; \
	signoff sim $(COLUMN_FULL_CONFIG) $(COLUMN_QUARTERS) --corner $(COLUMN_CORNER) --samples 0 -j $(COLUMN_JOBS) \
	  --out $(COLUMN_FULL) > $(COLUMN_FULL).log 2>&1; status=$$?; \
	cat $(COLUMN_FULL).log; \
	echo "column-full $(COLUMN_CORNER): $$(( $$(date +%s) - started )) s, exit $$status"; \
	exit $$status

column-benches:
	$(PYTHON) scripts/gen_column_bench.py

COLUMN_VDD_tt_1v20_27c := 1.2
COLUMN_VDD_ss_1v08_0c := 1.08
COLUMN_VDD_ff_1v32_70c := 1.32

# A quarter whose run stopped early still gives its calibration figures; its later figures fail and its channels
# count as failed.
column-retake:
	@for q in 0 1 2 3; do \
	  echo "== column_quarter$$q, $(COLUMN_CORNER)"; \
	  $(PYTHON) scripts/column_retake.py benches/column_quarter$$q.sp \
	    $(COLUMN_FULL)/spec/column_quarter$$q/$(COLUMN_CORNER)/column_quarter$$q.raw \
	    --vdd $(COLUMN_VDD_$(COLUMN_CORNER)) > $(COLUMN_FULL)/column_quarter$$q.retake.log 2>&1 || exit 1; \
	  grep -E '^(cal_cycles|channels_failed|vs_err_mv|threshold_(spread|mean|sigma|drift)_mv|threshold_early_ch[0-9]+_mv|power_per_channel_uw|supply_loss_mv) = ' \
	    $(COLUMN_FULL)/column_quarter$$q.retake.log; \
	done
