# atslice: build the library views and the routed block, then test and sign off what was built.

SHELL := /bin/bash
export TIMEFORMAT := == took %R s

# What the project imports goes into a virtual environment under build/, which
# also sees the system's packages. Its python3 comes first on PATH here, and the
# commands in signoff/atslice.toml name it by its path, so signoff judges the
# same whether make or a person starts it.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIG := signoff/atslice.toml

# commit whose characteriser `make benchmark` times beside ours
REFERENCE ?= b78af23

# inputs of the block (`make block BLOCK_VIEWS=...` points the flow elsewhere)
BLOCK_VIEWS ?= build
BLOCK_NETLIST ?= flow/block/atslice_block.v

.PHONY: all venv gds lef extract characterise liberty verilog block views benchmark accuracy test pytest signoff clean

all: gds lef extract characterise liberty verilog block

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	@echo "== install Python packages into $(VENV)"
	python3 -m venv --system-site-packages $(VENV)
	python3 -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
		print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))' > $(VENV)/requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

gds: venv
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

block: liberty
	@echo "== block (OpenROAD flow in build/block)"
	time $(PYTHON) -m atslice.block --views $(BLOCK_VIEWS) --netlist $(BLOCK_NETLIST) --out build/block

# copy rebuilt views over the committed ones, after a deliberate change
views: gds lef extract characterise liberty verilog
	mkdir -p lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# CPU and wall time of characterisation per cell and corner, against REFERENCE,
# and the whole stage on 2 and 8 workers (a measurement, not a test)
benchmark: extract
	@echo "== benchmark against $(REFERENCE)"
	time $(PYTHON) -m atslice.characterise.benchmark --reference $(REFERENCE) --out build/benchmark

# every table point again at a 1 ps step limit, and our figures against it (a measurement, not a test)
accuracy: characterise
	@echo "== characterisation against a 1 ps step limit"
	time $(PYTHON) -m atslice.characterise --step-ps 1 --out build/reference
	$(PYTHON) -m atslice.characterise.benchmark --agreement build/reference build/char

pytest: venv
	@echo "== pytest"
	time $(PYTHON) -m pytest -q tests

signoff: all
	@echo "== signoff run"
	time signoff run $(CONFIG)

test: all pytest signoff

clean:
	rm -rf build
