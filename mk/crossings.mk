# ============================================================================
# crossings.mk   block benches and the trimmed filter at the crossings
# ============================================================================

CROSSINGS        := x_ss_cold x_ss_hot x_ff_hot_low_supply x_ff_cold \
                    x_ss_low_passives x_ff_high_passives
CROSSING_BENCHES := gm_cell dac master_slave cmfb_loop shifter_loop pg_hold \
                    integrator_loop integrator_cal startup trimmed

.PHONY: crossings

# Each crossing writes its figures to build/crossings/NAME.log. A bench that
# fails there is reported and the other crossings still run.
crossings: cosim
	mkdir -p $(ROOT)/build/crossings
	status=0; \
	for crossing in $(CROSSINGS); do \
	    $(SIGNOFF) sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$crossing \
	        --samples 0 --out build/crossings/$$crossing \
	        > build/crossings/$$crossing.log 2>&1 || status=1; \
	    echo "== $$crossing"; grep -E '^[a-z_]+ x_' build/crossings/$$crossing.log; \
	done; \
	exit $$status
