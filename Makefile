# zedrail: build the library's views and sign them off; the README names the targets.
SHELL := bash
PYTHON ?= python3
# this tree's sources, whichever clone the editable install last pointed at
export PYTHONPATH := $(CURDIR)/src
ZEDRAIL := $(PYTHON) -m zedrail.cli
# 'make STEP at COMMIT' for a generated document; refused when the tree differs from its commit
RUN_NAME := $(PYTHON) -m zedrail.provenance
SIGNOFF_CONFIG := signoff/zedrail.toml
# ngspice processes at once for the characteriser (one thread each)
JOBS ?= $(shell nproc)
# Two recipes at once, so that the characterisation and the block's flow, which share no file, run
# side by side; the flow alone left most cores idle in its detailed router's later passes.
# pytest and the sign-off run stay one after the other, because signoff's faults copy the tree
# that pytest writes into.
MAKEFLAGS += --jobs=2
.NOTPARALLEL: test

CELLS := $(shell $(ZEDRAIL) cells)
CELL_GDS := $(CELLS:%=build/gds/%.gds)
CELL_CDL := $(foreach c,$(CELLS),cells/$(c)/$(c).cdl)
# what the drawing reads: the generators, our PCells, the rules and the template
LAYOUT_SOURCES := $(wildcard src/zedrail/cells/*.py src/zedrail/pcells/*.py) src/zedrail/tech.py \
	src/zedrail/template.py src/zedrail/library.py
CHAR_SOURCES := $(wildcard src/zedrail/char/*.py) src/zedrail/template.py src/zedrail/library.py \
	src/zedrail/corners.py src/zedrail/netlist.py src/zedrail/waves.py
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
# read without the Liberty parser, which a fresh machine has only after setup
LIBS := $(shell $(PYTHON) -c "from zedrail.corners import corners, lib_name; \
	print(' '.join(f'build/lib/{lib_name(c)}.lib' for c in corners()))")

.PHONY: all setup gds lef extract lib verilog platform blocksrc block block-doc views compare test pytest \
	signoff study layout-doc clean

# every view that signoff compares with a rebuild, and the routed block
all: setup gds lef lib verilog platform blocksrc block

setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p build && touch $@

# every cell's GDS, redrawn when its drawing changes (the block's GDS follows them)
gds: $(CELL_GDS)

$(CELL_GDS) &: $(LAYOUT_SOURCES) build/.setup
	$(ZEDRAIL) gds --out build/gds

# build/cells/CELL/CELL.lef and build/lef/zr12t.lef, as the committed tree holds them
lef: gds
	$(ZEDRAIL) lef --gds build/gds --out build

# the netlists signoff re-simulates, which the characteriser therefore simulates
extract: $(EXTRACTED)

$(EXTRACTED) &: $(CELL_GDS) $(CELL_CDL) $(SIGNOFF_CONFIG) signoff/zedrail.limits.toml
	signoff extract $(SIGNOFF_CONFIG) $(CELLS)

lib: $(LIBS)

$(LIBS) &: $(EXTRACTED) $(CHAR_SOURCES) signoff/zedrail.limits.toml
	$(ZEDRAIL) liberty -j $(JOBS) --out build/lib

verilog: $(LIBS)
	$(ZEDRAIL) verilog --lib-dir build/lib --out build/verilog

# doc/kit_comparison.md: each logic cell beside the kit's cell of the same function and drive, both
# extracted with capacitances only (as signoff extracts a kit cell) and characterised here. The
# kit cells are listed once more in the recipe so that a logic cell with no kit cell stops the run
# before the characterisation, since a failing $(shell) only leaves KIT_CELLS short.
LOGIC_CELLS := $(shell $(ZEDRAIL) cells --logic)
KIT_CELLS := $(shell $(ZEDRAIL) cells --kit)
compare: $(CELL_GDS)
	$(ZEDRAIL) cells --kit > /dev/null
	$(RUN_NAME) "make compare" > /dev/null
	signoff extract -j $(JOBS) signoff/compare.toml $(LOGIC_CELLS) $(KIT_CELLS) \
	  --to build/compare/extracted --out build/compare/extract_log
	$(ZEDRAIL) liberty -j $(JOBS) --netlists build/compare/extracted --work build/compare/char \
	  --name compare --out build/compare $(LOGIC_CELLS) $(KIT_CELLS)
	run=$$($(RUN_NAME) "make compare") && \
	  $(ZEDRAIL) compare $(LOGIC_CELLS) --netlists build/compare/extracted --libs build/compare \
	  --name compare --run "$$run" > build/compare/tables.md
	$(PYTHON) -m zedrail.doctables --into doc/kit_comparison.md build/compare/tables.md

platform: lef
	$(ZEDRAIL) platform --views build --out build/platform/zedrail12t

blocksrc: setup
	$(ZEDRAIL) block --out build/blocksrc

# ---- the routed test block ----
# The flow reads the committed platform and block sources (held equal to a rebuild by signoff's
# rebuilt), so `make gds` after a cell change re-streams the block without routing it again.
# ORFS runs its steps one at a time (its Makefile is not -j safe) on $(JOBS) cores.
ORFS = env -u MAKEFLAGS -u MFLAGS $(MAKE) -C $(FLOW_HOME) --no-print-directory \
	DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block/orfs NUM_CORES=$(JOBS)
BLOCK_RESULTS := build/block/orfs/results/zedrail12t/zedrail_block/base
BLOCK_INPUTS := $(wildcard platform/zedrail12t/*.* platform/zedrail12t/lef/*.lef block/*.* \
	lib/*.lib)

build/block/6_final.odb: $(BLOCK_INPUTS) | $(CELL_GDS)
	rm -rf build/block && mkdir -p build/block
	echo $(JOBS) > build/block/flow_cores.txt
	env time -f %e -o build/block/flow_seconds.txt $(ORFS) finish
	BLOCK_ODB=$(BLOCK_RESULTS)/6_final.odb ANTENNA_REPORT=build/block/antennas.rpt \
	  openroad -exit -no_init -no_splash block/antennas.tcl > build/block/antennas.log 2>&1
	$(ZEDRAIL) antennas build/block/antennas.log
	cp -r build/block/orfs/logs/zedrail12t/zedrail_block/base build/block/logs
	cp $(BLOCK_RESULTS)/6_final.def $(BLOCK_RESULTS)/6_final.v build/block/
	cp $(BLOCK_RESULTS)/6_final.odb $@

build/block/6_final.gds: build/block/6_final.odb $(CELL_GDS)
	$(ORFS) do-gds
	cp $(BLOCK_RESULTS)/6_final.gds $@

# the access points that the detailed router kept for each master pin, read from the routed
# database (the Python binding of OpenROAD; the route log gives only their sums)
build/block/pin_access.txt: build/block/6_final.odb src/zedrail/odb_access_points.py
	openroad -python -exit -no_init -no_splash src/zedrail/odb_access_points.py $< $@ \
	  > build/block/pin_access.log 2>&1 || { cat build/block/pin_access.log; exit 1; }

block: build/block/6_final.gds build/block/pin_access.txt
	@set -o pipefail; $(ZEDRAIL) block-report build/block --cores $$(cat build/block/flow_cores.txt) \
	  --run "$$($(RUN_NAME) --loose 'make block')" | tee build/block/report.md

# doc/test_block.md: the block's report, named by the commit whose inputs it was routed from
block-doc: block
	set -o pipefail; run=$$($(RUN_NAME) "make block-doc") && \
	{ echo "# The routed test block"; echo; \
	  echo "Generated by \`make block-doc\` (zedrail block-report) from \`make block\`."; echo; \
	  $(ZEDRAIL) block-report build/block --cores $$(cat build/block/flow_cores.txt) --run "$$run"; } > build/block/doc.md
	cp build/block/doc.md doc/test_block.md

# every drawn cell's LEF, but Verilog only for cells with timing views; set with = so that the
# query runs only when views does
TIMED_CELLS = $(shell $(ZEDRAIL) cells --timed)
views: lef lib verilog platform blocksrc
	for c in $(CELLS); do cp build/cells/$$c/$$c.lef cells/$$c/; done
	for c in $(TIMED_CELLS); do cp build/verilog/$$c.v cells/$$c/; done
	cp build/lef/zr12t.lef lef/
	cp build/lib/*.lib lib/
	mkdir -p platform/zedrail12t/lef
	cp build/platform/zedrail12t/*.* platform/zedrail12t/
	cp build/platform/zedrail12t/lef/*.lef platform/zedrail12t/lef/
	cp build/blocksrc/*.* block/

pytest: setup extract block
	$(PYTHON) -m pytest -q --durations=10

# OPEN (every failure is on signoff/pending) and PASS pass; FAIL and ERROR fail.
signoff: gds lef lib verilog platform blocksrc block
	@set -o pipefail; signoff run $(SIGNOFF_CONFIG) | tee build/signoff.txt; rc=$$?; \
	echo; echo "== signoff/pending: what is not met or not built yet =="; cat signoff/pending; \
	[ $$rc = 0 ]

# doc/CELL_study.md of every domino cell: the tables between its BEGIN and END lines, from every
# topology candidate of its description at every locked corner; the first, the CDL, is the chosen one
study: setup
	run=$$($(RUN_NAME) "make study") || exit 1; \
	cells=$$($(ZEDRAIL) cells --domino) || exit 1; \
	for c in $$cells; do \
	  $(ZEDRAIL) study $$c -j $(JOBS) --run "$$run" > build/$${c}_study.md && \
	  $(PYTHON) -m zedrail.doctables --into doc/$${c}_study.md build/$${c}_study.md || exit 1; \
	done

# doc/CELL_layout.md of every domino cell: its picture, and between its BEGIN and END lines the
# drawn cell's wiring from the netlist signoff extracts, and the benches on that netlist beside the
# schematic
layout-doc: extract
	run=$$($(RUN_NAME) "make layout-doc") || exit 1; \
	cells=$$($(ZEDRAIL) cells --domino) || exit 1; \
	for c in $$cells; do \
	  $(ZEDRAIL) picture $$c --gds build/gds --out doc/$${c}_layout.png && \
	  { echo "Generated by \`zedrail parasitics\` ($$run)."; echo; \
	    $(ZEDRAIL) parasitics $$c --netlist build/extracted/$$c.spice && echo && \
	    $(ZEDRAIL) study $$c extracted=build/extracted/$$c.spice schematic=cells/$$c/$$c.cdl \
	      -j $(JOBS) --run "$$run"; \
	  } > build/$${c}_layout.md && \
	  $(PYTHON) -m zedrail.doctables --into doc/$${c}_layout.md build/$${c}_layout.md || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
