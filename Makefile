# ============================================================================
# Makefile  Build and sign-off of bidpoly blocks
# ============================================================================

PYTHON  ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

BUILD := build

.PHONY: all views layout cs1 test clean

all: views layout

# ----------------------------------------------------------------------------
# Views: schematic, netlist and testbenches
# ----------------------------------------------------------------------------

views:
	$(PYTHON) -m bidpoly.views $(BUILD)/views/cs1

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(BUILD)/gds/cs1.gds

$(BUILD)/gds/cs1.gds: $(wildcard bidpoly/layout/*.py) bidpoly/cs1.py
	mkdir -p $(BUILD)/gds
	PYTHONPATH=$(CURDIR) $(KLAYOUT) -zz -r bidpoly/layout/cs1_top.py -rd out=$@

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

cs1: views layout
	$(SIGNOFF) run signoff/cs1.toml

clean:
	rm -rf $(BUILD)

-include mk/*.mk
