# ============================================================================
# model.mk   long model records outside CI
# ============================================================================
# The records read the parameters of a model bench run: by default the one
# that the last signoff run left, or `make model-run` for a fresh one at tt.

MODEL_RUN        ?= build/signoff/claritytune/spec/model/tt
RECORDS          ?= $(ROOT)/build/records
MATCHING_RUNS    ?= build/matching
MATCHING_SAMPLES ?= 5
JOBS             ?= 2

.PHONY: model-run model-records

# signoff empties its output folder, so the stamp is moved in afterwards
model-run:
	rm -rf build/model_run build/model_stamp
	$(PYTHON) doc/records.py stamp --runs build/model_stamp
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model_run
	mv build/model_stamp/source.txt build/model_run/source.txt && rm -rf build/model_stamp
	$(MAKE) model-records MODEL_RUN=build/model_run/spec/model/tt

# The spread takes its capacitor and tail terms from the matching bench's
# sample runs. Every record runs, and a failure of any fails the target.
model-records:
	rm -rf $(RECORDS) $(MATCHING_RUNS)
	$(PYTHON) doc/records.py stamp --runs $(RECORDS)
	status=0; \
	$(SIGNOFF) sim bench/records.toml matching --corner tt --samples $(MATCHING_SAMPLES) \
	    -j $(JOBS) --out $(MATCHING_RUNS) > $(RECORDS)/matching.log 2>&1 || status=1; \
	tail -n 3 $(RECORDS)/matching.log; \
	$(PYTHON) doc/records.py stamp --runs $(RECORDS) --finish; \
	for record in hd3 spread search; do \
	    $(PYTHON) -m model $$record --run $(MODEL_RUN) --out $(RECORDS) \
	        --matching $(MATCHING_RUNS)/spec/matching || status=1; \
	done; \
	$(PYTHON) doc/records.py yield --records $(RECORDS) --run $(MODEL_RUN) \
	    --out doc/yield_record.rst || status=1; \
	exit $$status
