# ============================================================================
# sizing.mk   nfet_01v8 fit and transconductor sizing
# ============================================================================

.PHONY: sizing

sizing:
	cd $(ROOT) && $(PYTHON) -m sizing.fit
	cd $(ROOT) && $(PYTHON) -m sizing.solve
