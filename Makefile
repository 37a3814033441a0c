# atslice: build the library views, then test and sign off what was built.

PYTHON ?= python3
CONFIG := signoff/atslice.toml
SHELL := /bin/bash
export TIMEFORMAT := == took %R s

.PHONY: all gds lef views test pytest signoff clean

all: gds lef

gds:
	@echo "== build GDS"
	time $(PYTHON) -m atslice.build --out build/gds

lef: gds
	@echo "== write LEF"
	time $(PYTHON) -m atslice.views --gds build/gds --out build/lef

# copy rebuilt views over the committed ones, after a deliberate change
views: lef
	cp build/lef/*.lef lef/

pytest:
	@echo "== pytest"
	time $(PYTHON) -m pytest -q tests

signoff: all
	@echo "== signoff run"
	time signoff run $(CONFIG)

test: all pytest signoff

clean:
	rm -rf build
