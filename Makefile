# zedrail: build the library's views and sign them off.
#   make          set up the package and build every view (GDS, LEF, Liberty, Verilog delays)
#   make lib      Liberty of every corner from ngspice on the extracted netlists (build/lib)
#   make verilog  each cell's Verilog with specify delays from the tt Liberty (build/verilog)
#   make test     pytest, then `signoff run signoff/zedrail.toml`; prints signoff/pending
#   make views    copy the built LEF, Liberty and Verilog into lef/, lib/ and cells/ (the
#                 committed views signoff's rebuilt compares)
SHELL := bash
PYTHON ?= python3
# this tree's sources, whichever clone the editable install last pointed at
export PYTHONPATH := $(CURDIR)/src
ZEDRAIL := $(PYTHON) -m zedrail.cli
SIGNOFF_CONFIG := signoff/zedrail.toml
# ngspice processes at once for the characteriser (one thread each)
JOBS ?= $(shell nproc)

.PHONY: all setup gds lef extract lib verilog views test pytest signoff clean

all: setup gds lef lib verilog

setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p build && touch $@

gds: setup
	$(ZEDRAIL) gds --out build/gds

lef: gds
	$(ZEDRAIL) lef --gds build/gds --out build/lef

# the netlists signoff re-simulates, which the characteriser therefore simulates
extract: gds
	signoff extract $(SIGNOFF_CONFIG) $$($(ZEDRAIL) cells)

lib: extract
	$(ZEDRAIL) liberty -j $(JOBS) --out build/lib

verilog: lib
	$(ZEDRAIL) verilog --lib-dir build/lib --out build/verilog

views: lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	for c in $$($(ZEDRAIL) cells); do cp build/verilog/$$c.v cells/$$c/$$c.v; done

pytest: setup extract
	$(PYTHON) -m pytest -q

# OPEN (every failure is on signoff/pending) and PASS pass; FAIL and ERROR fail.
signoff: gds lef lib verilog
	@set -o pipefail; signoff run $(SIGNOFF_CONFIG) | tee build/signoff.txt; rc=$$?; \
	echo; echo "== signoff/pending: what is not met or not built yet =="; cat signoff/pending; \
	exit $$rc

test: pytest signoff

clean:
	rm -rf build
