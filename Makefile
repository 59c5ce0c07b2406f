# ============================================================================
# Makefile   Claritytune build, simulation and checks
# ============================================================================

PYTHON ?= python3
export ROOT := $(CURDIR)

.PHONY: all check test sim clean

all: cosim

-include mk/*.mk

clean:
	rm -rf build
