# ============================================================================
# Makefile   Claritytune build, simulation and checks
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/claritytune.toml
export ROOT := $(CURDIR)

.PHONY: all check test signoff sim gm-cell offset-run clean

all: cosim

-include mk/*.mk

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
check: cosim test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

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
	$(MAKE) -C build/offset cosim ROOT=$(CURDIR)/build/offset
	cd build/offset && $(SIGNOFF) sim $(CONFIG) trimmed --corner tt --samples 0

clean:
	rm -rf build
