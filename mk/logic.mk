# ============================================================================
# logic.mk   calibration search: co-simulation, benches and flow
# ============================================================================

ROOT ?= $(CURDIR)

COSIM_DIR     := $(ROOT)/build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/cal_search.so
COSIM_SOURCES := $(ROOT)/rtl/cal_search.sv $(ROOT)/rtl/cal_search_cosim.sv

.PHONY: cosim logic-bench logic-reset flow

cosim: $(COSIM_LIBRARY)

# vlnggen names its library after the first argument ending in .v, so the
# wrapper is linked in under that name. It exits 0 even when Verilator fails,
# so the recipe checks for the library itself.
$(COSIM_LIBRARY): $(COSIM_SOURCES) $(ROOT)/mk/logic.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(ROOT)/rtl/cal_search_cosim.sv $(COSIM_DIR)/cal_search.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cal_search_cosim \
		cal_search.v $(ROOT)/rtl/cal_search.sv < /dev/null > vlnggen.log 2>&1
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: $@ was not built"; exit 1; }

# ----------------------------------------------------------------------------
# Benches and flow
# ----------------------------------------------------------------------------
logic-bench:
	bash $(ROOT)/bench/logic/run_bench.sh

logic-reset:
	bash $(ROOT)/bench/logic/run_reset.sh

flow:
	bash $(ROOT)/flow/run_flow.sh
