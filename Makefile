# atslice: build the library views, then test and sign off what was built.

PYTHON ?= python3
CONFIG := signoff/atslice.toml
SHELL := /bin/bash
export TIMEFORMAT := == took %R s

.PHONY: all gds lef extract characterise liberty verilog views test pytest signoff clean

all: gds lef extract characterise liberty verilog

gds:
	@echo "== build GDS"
	time $(PYTHON) -m atslice.build --out build/gds

lef: gds
	@echo "== write LEF"
	time $(PYTHON) -m atslice.views --gds build/gds --out build/lef

extract: gds
	@echo "== extract"
	time signoff extract $(CONFIG)

characterise: extract
	@echo "== characterise"
	time $(PYTHON) -m atslice.characterise --out build/char

liberty: characterise lef
	@echo "== write Liberty"
	time $(PYTHON) -m atslice.liberty --results build/char --lef build/lef --out build/lib

verilog: liberty
	@echo "== write Verilog"
	time $(PYTHON) -m atslice.verilog --lib build/lib --out build/verilog

# copy rebuilt views over the committed ones, after a deliberate change
views: all
	mkdir -p lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

pytest:
	@echo "== pytest"
	time $(PYTHON) -m pytest -q tests

signoff: all
	@echo "== signoff run"
	time signoff run $(CONFIG)

test: all pytest signoff

clean:
	rm -rf build
