# ============================================================================
# sections.mk  Section variant cells, build and checks
# ============================================================================

KLAYOUT ?= klayout
PYTHON  ?= python3

SECTIONS_KIT   := ihp-sg13g2
SECTIONS_BUILD := build/sections
SECTIONS_VIEWS := views/sections
SECTIONS_BENCHES := benches/sections
SECTIONS_CELLS := sec_cs1 sec_lf4_first sec_lf4_inner sec_lf4_last
SECTIONS_SIZES := build/lf4/sizes.toml

.PHONY: sections sections-views sections-check sections-balance

# ----------------------------------------------------------------------------
# Variant cells and their schematics
# ----------------------------------------------------------------------------
# KLayout itself runs the script, because the npn13G2 comes from the kit's
# SG13_dev PCell library. The lf4 cells are the distinct sections that the
# size command wrote.

$(SECTIONS_SIZES):
	$(MAKE) lf4-size

sections: $(SECTIONS_SIZES)
	$(call klayout_run,bidpoly/layout/sections_top.py -rd out=$(SECTIONS_BUILD))
	rm -rf $(SECTIONS_BUILD)/benches
	$(PYTHON) -m bidpoly.cm_loop render $(SECTIONS_BUILD)/benches

sections-views: sections
	rm -f $(SECTIONS_VIEWS)/*.spice $(SECTIONS_BENCHES)/*.sp
	mkdir -p $(SECTIONS_VIEWS) $(SECTIONS_BENCHES)
	cp $(SECTIONS_BUILD)/*.spice $(SECTIONS_VIEWS)/
	cp $(SECTIONS_BUILD)/benches/*.sp $(SECTIONS_BENCHES)/

# ----------------------------------------------------------------------------
# Checks: DRC and LVS, common-mode loops after extraction, symmetry, area
# model, parasitic balance
# ----------------------------------------------------------------------------

sections-check: sections
	PDK=$(SECTIONS_KIT) signoff run signoff/sections.toml --only drc,lvs,pex,spec,rebuilt
	$(PYTHON) -m bidpoly.layout.section $(SECTIONS_BUILD)/sections.gds
	$(PYTHON) -m bidpoly.layout.area $(SECTIONS_BUILD)/sections.gds
	$(MAKE) sections-balance

# A single section is a block with the Z pins IIP to IQN; the sections of lf4
# keep their own names ZIP to ZQN.
sections-balance:
	PDK=$(SECTIONS_KIT) signoff extract signoff/sections.toml $(SECTIONS_CELLS)
	for cell in $(SECTIONS_CELLS); do \
	  case $$cell in sec_lf4_*) nets="--z-nets ZIP,ZIN,ZQP,ZQN";; *) nets="";; esac; \
	  $(PYTHON) -m bidpoly.balance build/extracted/$$cell.spice --cell $$cell $$nets --hold || exit 1; \
	done
