# odeline-cells build and sign-off
KIT := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds the $(KIT) kit)
endif
# take the kit from here, never from the shell: another kit's PDK breaks xschem's netlist of the block
ifneq ($(origin PDK),undefined)
ifneq ($(PDK),$(KIT))
$(info PDK=$(PDK) from the environment replaced by PDK=$(KIT))
endif
endif
override PDK := $(KIT)
ifeq ($(MAKECMDGOALS),clean)
else ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech),)
$(error kit folder $(PDK_ROOT)/$(PDK) is missing or holds no libs.tech: set PDK_ROOT to the folder that holds the $(KIT) kit)
endif
# find the machine's python3 before the build's environment comes first on PATH
BASE_PYTHON := $(shell command -v python3)
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
# put the environment's bin first: signoff starts each post script as python3 from this PATH
export PATH := $(VENV)/bin:$(PATH)
export PDK_ROOT PDK
XSCHEMRC := schematics/xschemrc
SCHEMATICS := $(wildcard schematics/*.sch)
NETLISTS := $(patsubst schematics/%.sch,build/netlist/%.spice,$(SCHEMATICS))
TESTBENCHES := $(wildcard benches/tb_*.sch)
BENCH_DECKS := $(patsubst benches/tb_%.sch,build/benches/%.sp,$(TESTBENCHES))

# remove a half-written deck or netlist when its recipe fails
.DELETE_ON_ERROR:
.PHONY: all setup netlists benches floorplan layouts extract models substrate analysis test acceptance bounds check-ring check-layout signoff pictures docs-pictures clean
all: setup netlists benches layouts extract signoff

# install the package into the build's own environment; the stamp keeps later runs from reinstalling
setup: build/setup.stamp
$(PYTHON):
	@test -n "$(BASE_PYTHON)" || { echo "no python3 on PATH to make the build's environment from"; exit 1; }
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
build/setup.stamp: pyproject.toml | $(PYTHON)
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p $(HOME)/.xschem build
	touch $@

netlists: $(NETLISTS)

# keep the .subckt line with top_is_subckt (xschem comments it out otherwise); undo_type memory for parallel runs
# netlist again on any schematic or symbol: the block's netlist holds copies of its cells
build/netlist/%.spice: schematics/%.sch $(SCHEMATICS) $(wildcard schematics/*.sym)
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x -o build/netlist --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	test -s $@

benches: $(BENCH_DECKS)

# netlist each testbench as a top-level deck for signoff; name the testbench when xschem refuses it
# or writes no control section, as it does for a file that is no schematic
build/benches/%.sp: benches/tb_%.sch $(SCHEMATICS) $(wildcard schematics/*.sym)
	mkdir -p build/benches $(HOME)/.xschem
	xschem -n -s -q -x -o build/benches -N $*.sp --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' $< </dev/null \
	  || { echo "xschem can't netlist the testbench $< (exit $$?)"; exit 1; }
	grep -q '^\.control' $@ || { echo "the testbench $< netlists to a deck with no .control section"; exit 1; }

layouts: setup floorplan
	$(PYTHON) -m odeline.library build/gds
	$(PYTHON) -m odeline.blocks.asdfda_layout build/gds/asdfda.gds --png build/floorplan/asdfda_layout.png

# check the block's floorplan against its schematic and print its area
floorplan: setup netlists
	mkdir -p build/floorplan
	$(PYTHON) -m odeline.blocks.asdfda_floorplan --png build/floorplan/asdfda.png

# write the own extracted netlist of every cell that signoff takes it for (an extracted entry in its
# configuration): the spirals, which Magic can't extract, the cells held to the project's own RC, and the block
OWN_EXTRACTED = $(shell $(BASE_PYTHON) -c 'import tomllib; cells = tomllib.load(open("signoff/primitives.toml", "rb")).get("cell", []); print(" ".join(cell["name"] for cell in cells if "extracted" in cell))')
extract: layouts netlists
	mkdir -p build/extracted
	for cell in $(OWN_EXTRACTED); do \
	  $(PYTHON) -m odeline.extract build/gds/$$cell.gds build/netlist/$$cell.spice build/extracted/$$cell.spice || exit 1; \
	done
	$(PYTHON) -m odeline.extract build/gds/asdfda.gds build/netlist/asdfda.spice build/extracted/asdfda.spice
	$(PYTHON) -m odeline.extract --sub-short build/gds/asdfda.gds build/netlist/asdfda.spice \
	  build/extracted/shorted/asdfda.spice

# write the inductor model again from the kit's stack file (committed, held by a test)
models: setup
	$(PYTHON) -m odeline.models.inductor models/inductor2.lib

# solve the inductor model's substrate network per length again (committed, held by a test)
substrate: setup
	$(PYTHON) -m odeline.models.substrate models/substrate_network.csv

# analysis report and its plots; CI writes its copy under build/
ANALYSIS_OUT ?= docs/analysis.md
analysis: setup
	$(PYTHON) -m odeline.analysis.report $(ANALYSIS_OUT)

test: setup check-ring check-layout
	$(PYTHON) -m pytest -q

# compare the block's S-parameters from two .ac runs' port waves with its .sp bench, typical corner, on the
# schematic and on the own extraction with its lines' L
acceptance: setup netlists
	$(PYTHON) -m odeline.rf.acceptance
	$(PYTHON) -m odeline.rf.acceptance --netlist build/extracted/asdfda.spice

# print the block's sp and split figures at both substrate bounds on its two own extractions, which
# make extract writes (build/bounds/table.md); fail on a shorted-bound miss that signoff/pending does not list
bounds: setup netlists benches
	$(PYTHON) -m odeline.blocks.bounds

# build all that signoff judges, then run both configurations
signoff: netlists benches layouts extract
	signoff run signoff/primitives.toml
	signoff run signoff/asdfda.toml

# draw the block and every testbench as SVG, black on white
define draw_svg
	mkdir -p build/pictures $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --no_x -q --tcl 'set dark_colorscheme 0' --svg --plotfile $@ $< </dev/null
	test -s $@
endef
pictures: build/pictures/asdfda.svg $(patsubst benches/%.sch,build/pictures/%.svg,$(TESTBENCHES))
build/pictures/asdfda.svg: schematics/asdfda.sch $(wildcard schematics/*.sym)
	$(draw_svg)
build/pictures/tb_%.svg: benches/tb_%.sch $(wildcard schematics/*.sym)
	$(draw_svg)

# copy the block's and the sp testbench's pictures, the floorplan and the layout into docs
DOC_PICTURES := docs/pictures/asdfda.svg docs/pictures/tb_sp.svg docs/pictures/asdfda_floorplan.png docs/pictures/asdfda_layout.png
docs-pictures: build/pictures/asdfda.svg build/pictures/tb_sp.svg floorplan
	mkdir -p docs/pictures
	cp build/floorplan/asdfda.png docs/pictures/asdfda_floorplan.png
	cp build/floorplan/asdfda_layout.png docs/pictures/asdfda_layout.png
	for name in asdfda tb_sp; do \
	  { echo "<!-- generated by make pictures and make docs-pictures (xschem SVG plot) at commit $$(git rev-parse --short HEAD) -->"; \
	    cat build/pictures/$$name.svg; } > docs/pictures/$$name.svg; \
	done

clean:
	rm -rf build

# check the block's mirror symmetry about its axis and its guard rings, from the GDS alone
check-layout: setup layouts
	$(PYTHON) -m odeline.checks.layout build/gds/asdfda.gds

# check the standalone guard ring's connectivity: signoff's LVS refuses a cell with no device
check-ring: setup layouts
	$(PYTHON) -m odeline.checks.ring build/gds/$$($(PYTHON) -c 'from odeline.library import RING_CELL; print(RING_CELL)').gds VSS
