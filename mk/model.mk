# Verilog-A channel model and the records taken with it outside CI
#   make model             compiles model/moolark_channel.va with OpenVAF
#   make model-run         the model bench at the three sign-off corners, unless all three are fitted already
#   make model-linearity   0.1 to 10 fC in 0.1 fC steps
#   make model-spectrum    output noise from 1 Hz to 1 GHz
#   make model-pileup      mean 2 fC peak against Poisson hit rate

MODEL_OSDI := $(BUILD)/model/moolark_channel.osdi

.PHONY: model
all: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/moolark_channel.va mk/model.mk
	@mkdir -p $(@D)
	openvaf $< -o $@

# The records take the parameters that the model bench fitted in MODEL_RUN, which is kept between runs: remove
# it to fit again after a change to the cells.
MODEL_RUN ?= $(BUILD)/sim_model
MODEL_RECORDS := $(BUILD)/model/records
MODEL_CORNERS := tt_1v20_27c ss_1v08_0c ff_1v32_70c
MODEL_CORNER_LIST := tt_1v20_27c,ss_1v08_0c,ff_1v32_70c

.PHONY: model-run model-linearity model-spectrum model-pileup
model-run: netlists layout $(MODEL_OSDI)
	@for corner in $(MODEL_CORNERS); do \
	  test -s $(MODEL_RUN)/spec/model/$$corner/model_params.json || missing=1; \
	done; \
	if [ -n "$$missing" ]; then \
	  echo "signoff sim signoff/moolark.toml model --corner $(MODEL_CORNER_LIST) --samples 0 -j 2 --out $(MODEL_RUN)"; \
	  signoff sim signoff/moolark.toml model --corner $(MODEL_CORNER_LIST) --samples 0 -j 2 \
	    --out $(MODEL_RUN); \
	fi

model-linearity model-spectrum model-pileup: model-%: model-run
	$(PYTHON) -m moolark.model_records $* $(MODEL_RUN) $(MODEL_RECORDS)
