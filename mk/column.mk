# The 64-channel column outside CI
#   make column-full                 all 64 channels on transistors at tt_1v20_27c, as four quarters of 16 run side
#                                    by side, without mismatch
#   make column-full COLUMN_CORNER=ss_1v08_0c COLUMN_JOBS=1
#   make column-benches              rewrites the column benches and checks nothing else

COLUMN_FULL_CONFIG := crossings/moolark_column_full.toml
COLUMN_CORNER ?= tt_1v20_27c
COLUMN_JOBS ?= 4
COLUMN_FULL := $(BUILD)/column_full/$(COLUMN_CORNER)
COLUMN_QUARTERS := column_quarter0 column_quarter1 column_quarter2 column_quarter3

.PHONY: column-full column-benches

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
