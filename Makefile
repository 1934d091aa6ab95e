# Plaxel: build the library (make) and pass the tests (make test).
# Tools used in place: KLayout, Magic, ngspice, Icarus Verilog, OpenSTA, OpenROAD-flow-scripts ($FLOW_HOME),
# and the kit ihp-sg13g2 under $PDK_ROOT.
PYTHON ?= python3
export PDK = ihp-sg13g2
BUILD  := build
GDS    := $(BUILD)/gds
DEPS   := $(BUILD)/.deps
# Progress: each step prints its name and the time it starts (the report prints its runs and a summary).
STEP   = printf '\n[make %s] %s: %s\n' "$$(date +%H:%M:%S)"

.PHONY: all deps gds rules views lef liberty verilog report seu block test clean

all: report seu

$(DEPS): requirements.txt
	@$(STEP) deps "the Python packages of requirements.txt"
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(BUILD) && touch $@

deps: $(DEPS)

# The rule table is generated from the kit's DRC deck (and committed); `make rules` regenerates it.
rules: $(DEPS)
	$(PYTHON) -m plaxel.rules.extract

gds: $(DEPS)
	@$(STEP) gds "every cell's GDS and the compositions, from source"
	$(PYTHON) -m plaxel.library $(GDS)

lef: gds
	@$(STEP) lef "views/plaxel.lef from the GDS"
	$(PYTHON) -m plaxel.views.lef --gds $(GDS)/plaxel.gds --out views/plaxel.lef

liberty: gds
	@$(STEP) liberty "extraction and ngspice characterization at both corners"
	$(PYTHON) -m plaxel.characterizer --out views --gds $(GDS)

verilog: liberty
	@$(STEP) verilog "views/plaxel.v from the Liberty file"
	$(PYTHON) -m plaxel.views.verilog

views: lef liberty verilog

block: views
	@$(STEP) block "the routed block, its ngspice comparison and its gate-level check"
	$(PYTHON) -m plaxel.signoff.block
	$(PYTHON) -m plaxel.signoff.block_sim
	$(PYTHON) -m plaxel.signoff.gate_level

# Sign-off of every cell, composition and the block; writes reports/signoff.md.
report: views
	@$(STEP) report "DRC and LVS of every cell and composition, the routed block, reports/signoff.md"
	$(PYTHON) -m plaxel.report --out reports/signoff.md

# The charge-injection bench on the extracted plx_cfgbit; writes reports/seu_plx_cfgbit.md.
seu: gds
	@$(STEP) seu "critical charge of every storage node of plx_cfgbit at both corners, reports/seu_plx_cfgbit.md"
	$(PYTHON) -m plaxel.seu.qcrit --gds-dir $(GDS)

test: $(DEPS)
	$(PYTHON) -m pytest -q -n auto --dist loadfile tests

# Grade solution folders of a lab: make grade LAB=lab1 SOLUTION="dir1 dir2" OUT=build/grade (exit 0 when graded).
LAB      ?= lab1
SOLUTION ?= plaxel/labs/$(LAB)/reference
OUT      ?= $(BUILD)/grade
.PHONY: grade
grade: $(DEPS)
	$(PYTHON) -m plaxel grade $(LAB) $(SOLUTION) --out $(OUT)

clean:
	rm -rf $(BUILD)
