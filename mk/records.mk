# ============================================================================
# records.mk   long runs outside CI and their records in doc/
# ============================================================================

SAMPLES            ?= 10
JOBS               ?= 2
MISMATCH_CORNERS   ?= ss_cold ff_hot
FUNCTION_CROSSINGS ?= x_ss_hot x_ff_cold x_tt_low_supply x_tt_high_supply
MISMATCH_RUNS      ?= build/mismatch
FUNCTION_RUNS      ?= build/function

.PHONY: mismatch-records crossings-function

# A failed run still leaves its folder, and the record lists it as failed.
# The record is written in every case, and the target then fails if any
# sample or crossing failed.
mismatch-records: cosim layout
	rm -rf $(MISMATCH_RUNS) && mkdir -p $(MISMATCH_RUNS)
	$(PYTHON) doc/records.py stamp --runs $(MISMATCH_RUNS)
	for corner in $(MISMATCH_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) trimmed --corner $$corner --samples $(SAMPLES) -j $(JOBS) \
	        --out $(MISMATCH_RUNS)/$$corner > $(MISMATCH_RUNS)/$$corner.log 2>&1; \
	    tail -n 3 $(MISMATCH_RUNS)/$$corner.log; \
	done
	$(PYTHON) doc/records.py stamp --runs $(MISMATCH_RUNS) --finish
	$(PYTHON) doc/records.py mismatch --runs $(MISMATCH_RUNS) --samples $(SAMPLES) \
	    --corners "$(MISMATCH_CORNERS)" --out doc/mismatch_record.rst

crossings-function: cosim layout
	rm -rf $(FUNCTION_RUNS) && mkdir -p $(FUNCTION_RUNS)
	$(PYTHON) doc/records.py stamp --runs $(FUNCTION_RUNS)
	$(SIGNOFF) sim bench/crossings.toml whole --samples 0 -j $(JOBS) \
	    --corner $(shell echo $(FUNCTION_CROSSINGS) | tr ' ' ',') \
	    --out $(FUNCTION_RUNS)/whole > $(FUNCTION_RUNS)/whole.log 2>&1; \
	tail -n 3 $(FUNCTION_RUNS)/whole.log
	$(PYTHON) doc/records.py stamp --runs $(FUNCTION_RUNS) --finish
	$(PYTHON) doc/records.py function --runs $(FUNCTION_RUNS)/whole \
	    --crossings "$(FUNCTION_CROSSINGS)" --out doc/function_record.rst
