# ============================================================================
# datasheet.mk   datasheet figures from the sign-off run folders
# ============================================================================

ROOT        ?= $(CURDIR)
FILTER_RUNS ?= $(ROOT)/build/signoff/claritytune/spec
CORE_RUNS   ?= $(ROOT)/build/signoff/claritytune_core/spec
RECORDS     ?= $(ROOT)/build/records

.PHONY: datasheet-plots

# The figures come from the last signoff run of both configurations and from
# the model's records, so these must be current before the target is made.
datasheet-plots:
	cd $(ROOT) && $(PYTHON) doc/plots.py --filter-runs $(FILTER_RUNS) \
		--core-runs $(CORE_RUNS) --records $(RECORDS) --out $(ROOT)/doc
