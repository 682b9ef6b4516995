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

# The Python packages of the benches, the model, the logic bench and the tests, at fixed versions (.ci/run
# installs the same).
PY_PKGS    := numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 pytest==9.2.0 cocotb==2.1.0

.PHONY: all venv netlist test bench model lane signoff clean plots print-py-pkgs long-lane offset-corners strobe-corners layout plot-layout div4ph-codestep margin-map hmargin

all: netlist

netlist: $(NETLISTS)

# One xschem run a cell; the cell's .sym fixes the .subckt port order.
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# The Python environment of the benches, the model, the logic bench and the tests (PY_PKGS).
venv: $(VENV)/bin/python
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PY_PKGS)

test: venv netlist layout
	$(PY) -m pytest -q tests

# One bench at one corner, while designing: make bench BENCH=odt CORNER=tt
bench: venv netlist layout
	signoff sim signoff/igmara.toml $(BENCH) --corner $(CORNER)

# The model stage at one corner (fit, DFE code, training on the model): make model CORNER=tt. Its progress lines
# are shown as each stage starts (lane/follow.sh).
model: venv netlist layout
	@bash lane/follow.sh model $(CORNER)

# The model stage, then the transistor lane on its codes, at one corner: make lane CORNER=tt. Progress lines as each
# stage starts; ends with status 0 whenever the lane ran and compared its bits (lane/follow.sh).
lane: venv netlist layout
	@bash lane/follow.sh lane $(CORNER)

# Longer sweeps than CI's, each committing its result file under docs/sweeps/ (failures too):
# the tt lane with trained codes and at least 2,000 PRBS7 bits (one ngspice run: 7,268 CPU s for 2,054 bit times on the extracted sampler at fe0635c, docs/sweeps/long_lane_tt.txt)
long-lane: venv netlist layout
	bash sweeps/long_lane.sh

# the transistor margin map at tt: the model stage, the PRBS runs at its trained codes, then the lane's vertical margin
# search at every fourth delay code across the model's eye at the trained vref and one code beyond each end (centre
# outwards; MAP_CODES=d,d,... for fewer, MAP_TESTS=n most tests in all, KEEP_STAGE=1 to take an earlier `make model CORNER=tt`), 4 runs at once;
# docs/sweeps/margin_map_tt.txt and .json, docs/plots/margin_map_tt.png (each test 4 runs of 75 to 80 CPU s at tt)
margin-map: venv netlist layout
	bash sweeps/margin_map.sh

# the horizontal check at tt (no longer in the signed bench lane): the model stage, the PRBS runs at its trained
# codes, then the passing delay codes at the trained vref on transistors against the model's map's row, at most
# H_BOUND tests (default 12; KEEP_STAGE=1 as above); docs/sweeps/hmargin_tt.txt
hmargin: venv netlist layout
	HMARGIN=1 bash sweeps/margin_map.sh

# the offset residual with 20 fixed-seed mismatch samples at ss and at ff (signoff runs the samples at tt only);
# about 150 CPU s a sample at tt with the raw offsets (benches/sampler_offset.sp's header), JOBS at once
JOBS ?= 4
offset-corners: venv netlist layout
	bash sweeps/offset_corners.sh $(JOBS)

# the strobe path (bench strobe_delay) and the model's eye (bench model, its own fit) at tt 95 C, sf 25 C and fs
# 25 C, on sweeps/strobe_corners.toml (signoff/igmara.toml and two corners more; kept out of signoff/ so that no
# signoff run takes it): docs/sweeps/strobe_corners.txt. Up to four ngspice runs at once (a strobe_delay run beside
# a model fit's three): on a shared machine hold it to two cores with taskset -c. At 039e249: 2,360 CPU s for the
# three strobe_delay runs, 1,899 for the model at tt 95 C, 1,277 and 1,294 at sf and fs (their fits failed before the
# race deck, docs/notes/strobe.md); about 8,000 with three whole fits, an estimate
strobe-corners: venv netlist layout
	bash sweeps/strobe_corners.sh

# div4ph_codestep's code change swept over one divider period (2 ns: 16 or 8 instants) for six code pairs at ss and
# four at ff (docs/sweeps/div4ph_codestep.txt; 128 points, two points about 72 s of wall time at ss on two cores),
# CODESTEP_JOBS ngspice runs at once; RESUME=1 keeps the commands that finished (sweeps/div4ph_codestep.sh)
CODESTEP_JOBS ?= 2
div4ph-codestep: venv netlist
	bash sweeps/div4ph_codestep.sh $(CODESTEP_JOBS)

# The eye at the sampler input from the tt lane's waveform (after make lane CORNER=tt)
plots: venv
	$(PY) docs/plots/plot_eye.py

signoff: venv netlist layout
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

clean:
	rm -rf build

# ---- The drawn sampler (layout/sampler.tcl): build/layout/sampler.mag and build/layout/sampler.gds, judged by
# signoff/sampler.toml (signoff extract signoff/sampler.toml sampler, then signoff run signoff/sampler.toml).
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
layout: build/layout/sampler.gds
build/layout/sampler.gds: layout/sampler.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler.tcl >build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q 'SAMPLER written' build/layout/magic.log || { tail -20 build/layout/magic.log; echo "layout: magic wrote no sampler"; exit 1; }

# The plot of the drawn sampler (KLayout's Python module, in $(PYTHON_EXE))
plot-layout: build/layout/sampler.gds
	$(PYTHON_EXE) layout/plot_sampler.py

# The plot of the routed logic, docs/plots/logic_layout.png, after flow/run.sh (or from LOGIC_GDS, a flow run's
# 6_final.gds): KLayout renders it ($(PYTHON_EXE)), matplotlib adds the scale, the layers' legend and the pins
LOGIC_GDS ?= build/flow/results/sky130hd/igmara_logic/base/6_final.gds
.PHONY: plot-logic-layout
plot-logic-layout: venv
	$(PYTHON_EXE) docs/plots/plot_layout.py $(LOGIC_GDS)
	$(PY) docs/plots/plot_layout_annotate.py

# The extracted wiring capacitance of the drawn sampler, per net (a markdown table of the nets that set its
# speed, against the layout's goals), from signoff's extraction build/extracted/sampler.spice
.PHONY: wiring-caps
wiring-caps: build/layout/sampler.gds
	signoff extract signoff/sampler.toml sampler
	$(PYTHON_EXE) layout/wiring_caps.py build/extracted/sampler.spice

# The pinned Python packages, for .ci/run
print-py-pkgs:
	@echo $(PY_PKGS)

# ---- The model's typical parameters (model/params/tt.json, read by the logic bench) ----
# The model bench's fit at tt under signoff, then the parameter file that its stage wrote in its run folder (only when
# the stage finished: its model_stage.json is written last), copied with its generated_by field (command and commit).
MODEL_RUN := build/signoff/igmara.sim.model
.PHONY: model-params
model-params: venv netlist layout
	rm -rf $(MODEL_RUN)
	signoff sim signoff/igmara.toml model --corner tt
	@st=$$(find $(MODEL_RUN) -name model_stage.json | head -1); \
	  test -n "$$st" || { echo "model-params: the model stage did not finish (no model_stage.json)"; exit 1; }; \
	  src=$$(dirname $$st)/model_params_tt.json; \
	  test -f "$$src" || { echo "model-params: the model bench wrote no model_params_tt.json"; exit 1; }; \
	  $(PY) -m model.params "$$src" model/params/tt.json \
	    "make model-params: signoff sim signoff/igmara.toml model --corner tt at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' (with uncommitted changes)')"
