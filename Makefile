# Plaxel: build the library (make) and pass the tests (make test).
# Tools used in place: KLayout, Magic, ngspice, Icarus Verilog, OpenSTA, OpenROAD-flow-scripts ($FLOW_HOME),
# and the kit ihp-sg13g2 under $PDK_ROOT.
PYTHON ?= python3
export PDK = ihp-sg13g2
BUILD  := build
GDS    := $(BUILD)/gds
DEPS   := $(BUILD)/.deps

.PHONY: all deps gds rules views lef liberty verilog report block test clean

all: report

$(DEPS): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(BUILD) && touch $@

deps: $(DEPS)

# The rule table is generated from the kit's DRC deck (and committed); `make rules` regenerates it.
rules: $(DEPS)
	$(PYTHON) -m plaxel.rules.extract

gds: $(DEPS)
	$(PYTHON) -m plaxel.library $(GDS)

lef: gds
	$(PYTHON) -m plaxel.views.lef --gds $(GDS)/plaxel.gds --out views/plaxel.lef

liberty: gds
	$(PYTHON) -m plaxel.views.liberty --out views --gds $(GDS)

verilog: liberty
	$(PYTHON) -m plaxel.views.verilog

views: lef liberty verilog

block: views
	$(PYTHON) -m plaxel.signoff.block
	$(PYTHON) -m plaxel.signoff.block_sim

# Sign-off of every cell, composition and the block; writes reports/signoff.md.
report: views
	$(PYTHON) -m plaxel.report --out reports/signoff.md

test: $(DEPS)
	$(PYTHON) -m pytest -q -n auto --dist loadfile tests

clean:
	rm -rf $(BUILD)
