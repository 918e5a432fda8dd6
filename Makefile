# zedrail: build the library's views and sign them off.
#   make          set up the package and build every view (GDS, LEF)
#   make test     pytest, then `signoff run signoff/zedrail.toml`; prints signoff/pending
#   make views    copy the built LEF into lef/ (the committed views signoff's rebuilt compares)
SHELL := bash
PYTHON ?= python3
# this tree's sources, whichever clone the editable install last pointed at
export PYTHONPATH := $(CURDIR)/src
ZEDRAIL := $(PYTHON) -m zedrail.cli
SIGNOFF_CONFIG := signoff/zedrail.toml

.PHONY: all setup gds lef views test pytest signoff clean

all: setup gds lef

setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p build && touch $@

gds: setup
	$(ZEDRAIL) gds --out build/gds

lef: gds
	$(ZEDRAIL) lef --gds build/gds --out build/lef

views: lef
	cp build/lef/*.lef lef/

pytest: setup
	$(PYTHON) -m pytest -q

# OPEN (every failure is on signoff/pending) and PASS pass; FAIL and ERROR fail.
signoff: gds lef
	@set -o pipefail; signoff run $(SIGNOFF_CONFIG) | tee build/signoff.txt; rc=$$?; \
	echo; echo "== signoff/pending: what is not met or not built yet =="; cat signoff/pending; \
	exit $$rc

test: pytest signoff

clean:
	rm -rf build
