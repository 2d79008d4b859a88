# Slice model: linearity record, outside CI

.PHONY: linearity linearity-model

LINEARITY_CORNERS := tt ss_hot ss_cold ff_cold
LINEARITY_DIR := build/linearity

# Parameter file of each corner, as the model bench writes it under signoff
linearity_params = $(LINEARITY_DIR)/$(1)/spec/model/$(1)/params.txt

# Fit the parameters at every corner side by side, then run the ramps and write the page.
# A corner whose fit fails has no parameter file, so the page records it as failed. signoff sim
# also judges the model bench's rows at the corner it is given, where rows kept to typical can
# miss, so a corner counts as failed only when it wrote no parameters.
linearity:
	@mkdir -p build/logs; runs=""; status=0; \
	for corner in $(LINEARITY_CORNERS); do \
		rm -rf $(LINEARITY_DIR)/$$corner; \
		echo "== model bench at $$corner, log in build/logs/linearity_$$corner.log"; \
		$(SIGNOFF) sim signoff/readout.toml model --corner $$corner --out $(LINEARITY_DIR)/$$corner \
			> build/logs/linearity_$$corner.log 2>&1 & runs="$$runs $$!:$$corner"; \
	done; \
	for run in $$runs; do \
		result=0; wait $${run%%:*} || result=$$?; corner=$${run#*:}; \
		echo "== model bench at $$corner exited $$result"; \
		grep '^row ' build/logs/linearity_$$corner.log || true; \
		[ -f $(LINEARITY_DIR)/$$corner/spec/model/$$corner/params.txt ] || \
			{ status=1; tail -n 20 build/logs/linearity_$$corner.log; }; \
	done; \
	$(PYTHON) model/linearity.py --doc doc/linearity.rst \
		$(foreach corner,$(LINEARITY_CORNERS),$(corner)=$(call linearity_params,$(corner))) || status=$$?; \
	exit $$status

# Ramps only, on the parameter files already there (LINEARITY_PARAMS=FILE takes one file for
# every corner); the page is written only when LINEARITY_DOC names it
LINEARITY_PARAMS ?=
LINEARITY_DOC ?=

linearity-model:
	$(PYTHON) model/linearity.py $(if $(LINEARITY_DOC),--doc $(LINEARITY_DOC)) \
		$(foreach corner,$(LINEARITY_CORNERS),$(corner)=$(or $(LINEARITY_PARAMS),$(call linearity_params,$(corner))))
