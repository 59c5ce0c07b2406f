# ============================================================================
# Makefile   Claritytune build, simulation and checks
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/claritytune.toml
CORE    := signoff/claritytune_core.toml
export ROOT := $(CURDIR)

.PHONY: all check test signoff sim gm-cell offset-run clean

all: cosim layout

-include mk/*.mk

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
check: cosim layout test signoff

test:
	$(PYTHON) -m pytest -q tests

# Both configurations run at once, because the core's three corners leave
# most cores idle, and a failure of either fails the check.
signoff: cosim layout
	mkdir -p build
	status=0; \
	$(SIGNOFF) run $(CONFIG) > build/signoff_filter.log 2>&1 & filter=$$!; \
	$(SIGNOFF) run $(CORE) > build/signoff_core.log 2>&1 & core=$$!; \
	wait $$filter || status=1; \
	wait $$core || status=1; \
	cat build/signoff_filter.log build/signoff_core.log; \
	exit $$status

# ----------------------------------------------------------------------------
# Simulation at typical
# ----------------------------------------------------------------------------
sim: cosim
	$(SIGNOFF) sim $(CONFIG) whole --corner tt
	$(SIGNOFF) sim $(CONFIG) trimmed --corner tt --samples 0

gm-cell:
	$(SIGNOFF) sim $(CONFIG) gm_cell --corner tt

# A 3-sigma comparator offset, planted in a copy, must not move the code.
offset-run:
	rm -rf build/offset && mkdir -p build/offset
	git ls-files -z | xargs -0 -I{} cp --parents {} build/offset
	cd build/offset && patch -s -p1 < ../../tests/cases/comparator_offset.patch
	$(MAKE) -C build/offset cosim layout ROOT=$(CURDIR)/build/offset
	cd build/offset && $(SIGNOFF) sim $(CONFIG) trimmed --corner tt --samples 0

clean:
	rm -rf build
