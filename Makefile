# odeline-cells build and sign-off
PYTHON ?= python3
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit)
endif
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := schematics/xschemrc
SCHEMATICS := $(wildcard schematics/*.sch)
NETLISTS := $(patsubst schematics/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all setup netlists layouts extract models analysis test acceptance check-ring signoff clean
all: setup netlists layouts extract signoff

# install the Python deps once; the stamp keeps later runs from reinstalling
setup: build/setup.stamp
build/setup.stamp: pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p $(HOME)/.xschem build
	touch $@

netlists: $(NETLISTS)

# keep the .subckt line with top_is_subckt (xschem comments it out otherwise); undo_type memory for parallel runs
build/netlist/%.spice: schematics/%.sch
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x -o build/netlist --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	test -s $@

layouts: setup
	$(PYTHON) -m odeline.library build/gds

# write the spirals' own extracted netlists: Magic can't extract an inductor
extract: layouts
	$(PYTHON) -m odeline.extract.spiral_netlist build/extracted build/gds/ind_*.gds

# write the inductor model again from the kit's stack file (committed, held by a test)
models: setup
	$(PYTHON) -m odeline.models.inductor models/inductor2.lib

# analysis report and its plots; CI writes its copy under build/
ANALYSIS_OUT ?= docs/analysis.md
analysis: setup
	$(PYTHON) -m odeline.analysis.report $(ANALYSIS_OUT)

test: setup check-ring
	$(PYTHON) -m pytest -q

# compare the block's S-parameters from two .ac runs' port waves with its .sp bench, typical corner
acceptance: setup netlists
	$(PYTHON) -m odeline.rf.acceptance

signoff:
	signoff run signoff/primitives.toml
	signoff run signoff/asdfda.toml

clean:
	rm -rf build

# check the standalone guard ring's connectivity: signoff's LVS refuses a cell with no device
check-ring: setup layouts
	$(PYTHON) -m odeline.checks.ring build/gds/$$($(PYTHON) -c 'from odeline.library import RING_CELL; print(RING_CELL)').gds VSS
