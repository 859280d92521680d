# ============================================================================
# lf4.mk  lf4 sized, its views renewed and signed off on the schematic
# ============================================================================

PYTHON ?= python3

LF4_REQUEST := --order 4 --proto butterworth --fc 50MHz --bw 22MHz --irr 35dB --minimise area
LF4_BUILD   := build/lf4
LF4_VIEWS   := views/lf4
LF4_BENCHES := benches/lf4
LF4_CASES   := build/cases

.PHONY: lf4 lf4-size lf4-cases lf4-views lf4-compare lf4-layout lf4-fault-views lf4-fault-layout

lf4-size:
	$(PYTHON) -m bidpoly size $(LF4_REQUEST) --out $(LF4_BUILD)

# the tuning cases re-tuned on copies, and their testbenches
lf4-cases: lf4-size
	mkdir -p $(LF4_CASES)
	cp cases/wide_if.toml cases/low_if.toml $(LF4_CASES)/
	$(PYTHON) -m bidpoly tune $(LF4_CASES)/wide_if.toml --fc 57.3MHz --bw 22.4MHz
	$(PYTHON) -m bidpoly tune $(LF4_CASES)/low_if.toml --fc 35.4MHz --bw 26.1MHz
	$(PYTHON) -m bidpoly.benches $(LF4_CASES)/wide_if.toml $(LF4_CASES)/low_if.toml --out $(LF4_BUILD)/benches

# committed views renewed from the size command, after a change to the sizing
lf4-views: lf4-cases
	rm -f $(LF4_VIEWS)/* $(LF4_BENCHES)/*.sp
	mkdir -p $(LF4_VIEWS) $(LF4_BENCHES)
	cp $(LF4_BUILD)/*.sch $(LF4_BUILD)/*.sym $(LF4_BUILD)/lf4.spice $(LF4_BUILD)/sizes.toml \
	  $(LF4_BUILD)/synthesis.toml $(LF4_BUILD)/report.md $(LF4_VIEWS)/
	cp $(LF4_BUILD)/benches/*.sp $(LF4_BENCHES)/
	cp $(LF4_CASES)/wide_if.toml $(LF4_CASES)/low_if.toml cases/

# the committed views on the drawn block; signoff holds them equal to what
# lf4-size wrote
lf4: lf4-layout
	$(SIGNOFF) run signoff/lf4.toml

# the sizing report's predictions beside fc50 and range on the schematic, which
# the model describes, and its loop margins with the drawn wiring beside the
# last sign-off run of the extracted block; make datasheet writes the same
# table into doc/sizing_results.rst
LF4_COMPARE   ?= build/sizing_results.rst
LF4_SCHEMATIC := build/signoff/lf4.schematic

lf4-compare:
	rm -rf $(LF4_SCHEMATIC)
	$(SIGNOFF) sim signoff/lf4.toml fc50 --schematic --samples 0 --out $(LF4_SCHEMATIC)/fc50 > /dev/null
	$(SIGNOFF) sim signoff/lf4.toml range --schematic --samples 0 --out $(LF4_SCHEMATIC)/range > /dev/null
	mkdir -p $(LF4_SCHEMATIC)/spec
	head -1 $(LF4_SCHEMATIC)/fc50/spec/values.csv > $(LF4_SCHEMATIC)/spec/values.csv
	tail -q -n +2 $(LF4_SCHEMATIC)/fc50/spec/values.csv $(LF4_SCHEMATIC)/range/spec/values.csv \
	  >> $(LF4_SCHEMATIC)/spec/values.csv
	$(PYTHON) -m bidpoly.compare $(LF4_VIEWS)/sizes.toml $(LF4_SCHEMATIC) $(LF4_COMPARE) \
	  --loops build/signoff/lf4 $(if $(COMMIT),--commit "$(COMMIT)")

# ----------------------------------------------------------------------------
# Layout of the sized block
# ----------------------------------------------------------------------------
# bidpoly layout draws build/lf4/lf4.gds from the size command's record and
# runs the symmetry check. A fault copy rebuilds what its patch touches from
# the committed record, without sizing: the netlist and benches that the
# sign-off reads, then the layout.

lf4-layout:
	$(PYTHON) -m bidpoly layout $(LF4_BUILD)

lf4-fault-views:
	mkdir -p $(LF4_BUILD)
	cp $(LF4_VIEWS)/sizes.toml $(LF4_BUILD)/sizes.toml
	$(PYTHON) -m bidpoly.views $(LF4_BUILD) --block $(LF4_VIEWS)/sizes.toml
	cp $(LF4_BUILD)/lf4.spice $(LF4_VIEWS)/lf4.spice
	cp $(LF4_BUILD)/benches/*.sp $(LF4_BENCHES)/

# the symmetry check's verdict is left to the fault that asks for it
lf4-fault-layout:
	mkdir -p $(LF4_BUILD)
	cp $(LF4_VIEWS)/sizes.toml $(LF4_BUILD)/sizes.toml
	rm -f $(LF4_BUILD)/lf4.gds
	$(PYTHON) -m bidpoly layout $(LF4_BUILD) || test -f $(LF4_BUILD)/lf4.gds
