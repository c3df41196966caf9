# The kit's LU.b and wide-metal space rules, measured by the project's own script on the drawn CSA

RULES_GDS := $(BUILD)/gds/moolark_csa.gds

.PHONY: rules
rules:
	$(PYTHON) -m moolark.rules $(RULES_GDS) moolark_csa
