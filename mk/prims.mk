# ============================================================================
# prims.mk  Primitive test cells, build and sign-off
# ============================================================================

KLAYOUT ?= klayout

PRIMS_KIT    := ihp-sg13g2
PRIMS_BUILD  := build/prims
PRIMS_VIEWS  := views/prims

.PHONY: prims prims-check prims-views

# ----------------------------------------------------------------------------
# Test cells
# ----------------------------------------------------------------------------
# KLayout itself runs the script, because the npn13G2 comes from the kit's
# SG13_dev PCell library, which only KLayout's own Python loads.

prims:
	$(call klayout_run,bidpoly/layout/prims.py -rd out=$(PRIMS_BUILD))

prims-views: prims
	rm -f $(PRIMS_VIEWS)/*.spice
	mkdir -p $(PRIMS_VIEWS)
	cp $(PRIMS_BUILD)/*.spice $(PRIMS_VIEWS)/

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

prims-check: prims
	PDK=$(PRIMS_KIT) signoff run signoff/prims.toml --only drc,lvs
