# ============================================================================
# lf4.mk  lf4 sized, its views renewed and signed off on the schematic
# ============================================================================

PYTHON ?= python3

LF4_REQUEST := --order 4 --proto butterworth --fc 50MHz --bw 22MHz --irr 35dB --minimise area
LF4_BUILD   := build/lf4
LF4_VIEWS   := views/lf4
LF4_BENCHES := benches/lf4
LF4_CASES   := build/cases

.PHONY: lf4 lf4-size lf4-cases lf4-views lf4-compare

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

# the committed views; signoff holds them equal to what lf4-size wrote
lf4:
	$(SIGNOFF) run signoff/lf4.toml

# the sizing report's predictions beside the figures of the last lf4 run;
# make datasheet writes the same table into doc/sizing_results.rst
LF4_COMPARE ?= build/sizing_results.rst

lf4-compare:
	$(PYTHON) -m bidpoly.compare $(LF4_VIEWS)/sizes.toml build/signoff/lf4 $(LF4_COMPARE) \
	  $(if $(COMMIT),--commit "$(COMMIT)")
