# Igmara read DQ slice: build, test and sign-off entry points.
# Netlists are generated into build/ and never committed.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV       ?= .venv
PY         := $(VENV)/bin/python
CORNER     ?= tt
BENCH      ?= odt
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all venv netlist test bench lane signoff clean plots

all: netlist

netlist: $(NETLISTS)

# One xschem run a cell; the cell's .sym fixes the .subckt port order.
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# The Python environment of the benches, the model and the tests (numpy, scipy, matplotlib, pytest).
venv: $(VENV)/bin/python
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy scipy matplotlib pytest

test: venv netlist
	$(PY) -m pytest -q tests

# One bench at one corner, while designing: make bench BENCH=odt CORNER=tt
bench: venv netlist
	signoff sim signoff/igmara.toml $(BENCH) --corner $(CORNER)

# The transistor lane at one corner: make lane CORNER=tt
lane: venv netlist
	signoff sim signoff/igmara.toml lane --corner $(CORNER)

signoff: venv netlist
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

clean:
	rm -rf build
