# ============================================================================
# model.mk   long model records outside CI
# ============================================================================
# The records read the parameters of a model bench run: by default the one
# that the last signoff run left, or `make model-run` for a fresh one at tt.

MODEL_RUN ?= build/signoff/claritytune/spec/model/tt
RECORDS   ?= $(ROOT)/build/records

.PHONY: model-run model-records

model-run:
	rm -rf build/model_run
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model_run
	$(MAKE) model-records MODEL_RUN=build/model_run/spec/model/tt

# Every record runs, and a failure of any fails the target.
model-records:
	rm -rf $(RECORDS)
	status=0; \
	for record in hd3 spread search; do \
	    $(PYTHON) -m model $$record --run $(MODEL_RUN) --out $(RECORDS) || status=1; \
	done; \
	exit $$status
