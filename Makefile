# ============================================================================
# Makefile  Build and sign-off of bidpoly blocks
# ============================================================================

PYTHON  ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

BUILD := build

# KLayout runs a layout script with the kit's SG13_dev PCells loaded. The
# PCell library writes its preprocessed modules to one fixed name in TMPDIR
# and deletes them, so every run gets a TMPDIR of its own, which lets fault
# copies draw at the same time.
define klayout_run
scratch=$$(mktemp -d) && TMPDIR=$$scratch PYTHONPATH=$(CURDIR) $(KLAYOUT) -zz -r $(1); \
  status=$$?; rm -rf $$scratch; exit $$status
endef

.PHONY: all views cs1-views views-update layout symmetry cs1 tables datasheet crossings-datasheet test clean

all: views layout

# ----------------------------------------------------------------------------
# Views: schematic, netlist and testbenches
# ----------------------------------------------------------------------------

views: cs1-views lf4-cases

cs1-views:
	$(PYTHON) -m bidpoly.views $(BUILD)/views/cs1

# committed cs1 views renewed from the generators, after a change to the
# circuit; make lf4-views renews lf4's
views-update: cs1-views
	cp $(BUILD)/views/cs1/cs1.sch $(BUILD)/views/cs1/cs1.spice views/cs1/
	cp $(BUILD)/views/cs1/benches/*.sp benches/cs1/

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(BUILD)/gds/cs1.gds

$(BUILD)/gds/cs1.gds: $(wildcard bidpoly/layout/*.py) bidpoly/cs1.py bidpoly/section.py
	mkdir -p $(BUILD)/gds
	$(call klayout_run,bidpoly/layout/cs1_top.py -rd out=$@)

# the axes and exempt cells and regions come from the generator's plan of cs1
symmetry: $(BUILD)/gds/cs1.gds
	options=$$($(PYTHON) -c 'from bidpoly import section; from bidpoly.layout import section as drawn; \
	  print(" ".join(drawn.symmetry_args(section.CS1)))') && \
	  $(PYTHON) -m bidpoly.layout.symmetry $< $$options

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

cs1: views layout
	$(SIGNOFF) run signoff/cs1.toml

# device tables of every corner, cached under build/tables
tables:
	$(PYTHON) -m bidpoly.tables

# result tables of the datasheets from the last sign-off runs of cs1, of the
# section variants (make sections-check) and of lf4, COMMIT naming their commit
datasheet:
	$(PYTHON) -m bidpoly.datasheet signoff/cs1.toml $(BUILD)/signoff/cs1 doc/cs1_results.rst \
	  $(if $(COMMIT),--commit "$(COMMIT)")
	$(PYTHON) -m bidpoly.datasheet signoff/sections.toml $(BUILD)/signoff/sections doc/sections_results.rst \
	  $(if $(COMMIT),--commit "$(COMMIT)")
	$(PYTHON) -m bidpoly.datasheet signoff/lf4.toml $(BUILD)/signoff/lf4 doc/lf4_results.rst \
	  --rows 'fc_*,fc50_*,irr*,bw50,idd50,wide_if_*,low_if_*,hbt_*,core_area*,z_*,tail_margin,cm_*,kb_feed_balance,start_*,dm_*' \
	  $(if $(COMMIT),--commit "$(COMMIT)")
	$(PYTHON) -m bidpoly.layout.block area $(BUILD)/lf4 doc/lf4_area.rst \
	  --run "bidpoly layout build/lf4$(if $(COMMIT), at commit $(COMMIT))"
	$(MAKE) lf4-compare LF4_COMPARE=doc/sizing_results.rst

# result tables of the crossing-corner runs of cs1 and of the section variants,
# which are made outside CI after make sections-check
crossings-datasheet:
	$(PYTHON) -m bidpoly.datasheet signoff/cs1_crossings.toml $(BUILD)/signoff/cs1_crossings \
	  doc/crossings_results.rst $(if $(COMMIT),--commit "$(COMMIT)")
	$(PYTHON) -m bidpoly.datasheet signoff/sections_crossings.toml $(BUILD)/signoff/sections_crossings \
	  doc/sections_crossings_results.rst $(if $(COMMIT),--commit "$(COMMIT)")

clean:
	rm -rf $(BUILD)

-include mk/*.mk
