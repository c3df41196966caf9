# Verilog-A channel model: the compiled model and the long records taken with it

MODEL_OSDI := $(BUILD)/model/moolark_channel.osdi

.PHONY: model
all: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/moolark_channel.va mk/model.mk
	@mkdir -p $(@D)
	openvaf $< -o $@

# Records too long for CI. They take the parameters that the model bench fitted in MODEL_RUN at the three
# corners, and run the bench there first when a corner's parameters are missing.
MODEL_RUN ?= $(BUILD)/sim_model
MODEL_RECORDS := $(BUILD)/model/records
MODEL_CORNERS := tt_1v20_27c ss_1v08_0c ff_1v32_70c
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: model-run model-linearity model-spectrum model-pileup
model-run: netlists layout $(MODEL_OSDI)
	@for corner in $(MODEL_CORNERS); do \
	  test -s $(MODEL_RUN)/spec/model/$$corner/model_params.json || missing=1; \
	done; \
	if [ -n "$$missing" ]; then \
	  echo "signoff sim signoff/moolark.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) --samples 0 -j 2 --out $(MODEL_RUN)"; \
	  signoff sim signoff/moolark.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) --samples 0 -j 2 \
	    --out $(MODEL_RUN); \
	fi

model-linearity model-spectrum model-pileup: model-%: model-run
	$(PYTHON) -m moolark.model_records $* $(MODEL_RUN) $(MODEL_RECORDS)
