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

# Both configurations run, and a failure of either fails the check.
signoff: cosim layout
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(CORE) || status=1; \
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
