# vetref build, benches and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/vetref.toml
CORE_CONFIG := signoff/vr_core.toml
BENCHES := func startup tc tc_card psrr idd pm pm_test core_loop noise trim model gradient

.PHONY: all venv logic logic-sim flow layout layout-png tables sim check test signoff tc-card sens mc crossings review-runs trim-sweep model-records plots area datasheet clean

# Logic netlist, typical-corner benches, table of results
all: venv logic sim
	@cat build/typical_table.md

# Python environment from PyPI
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# Control logic netlist
logic: build/vr_ctrl.spice
build/vr_ctrl.spice: rtl/vr_ctrl.sv synth/vr_ctrl.tcl
	mkdir -p build
	yosys -q -l build/vr_ctrl.yosys.log -c synth/vr_ctrl.tcl

# The logic's Icarus bench and reset test, on the RTL and on the netlist (signoff bench logic)
logic-sim: build/vr_ctrl.spice
	python3 benches/logic.py

# The logic through the stock OpenROAD flow into build/flow, timed at slow and fast (signoff bench flow)
flow:
	python3 flow/run.py

# Drawn core from its script (gdstk), and its picture
layout: build/layout/vr_core.gds
build/layout/vr_core.gds: layout/vr_core.py $(VENV)/.done
	$(PY) layout/vr_core.py $@

layout-png: build/layout/vr_core.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/vr_core_layout.png \
	  -rd props=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# Truth table of the netlist on transistors (tt, 1.8 V, 27 C)
logic-dc: build/vr_ctrl.spice
	mkdir -p build/logic_dc
	printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/logic_dc/.spiceinit
	cd build/logic_dc && ngspice -b ../../benches/logic_dc.sp > logic_dc.log 2>&1 \
	  || { tail -20 logic_dc.log; exit 1; }
	grep '^logic_dc\.' build/logic_dc/logic_dc.log

# gm/ID tables (committed; rerun after a kit change)
tables: venv
	$(PY) sizing/gmid.py

# Every bench once at the typical corner, and their rows in one table
sim: venv logic layout
	@for bench in $(BENCHES); do \
	  echo "== $$bench"; signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@head -n 2 build/signoff/vetref.sim.func/spec/table.md > build/typical_table.md
	@for bench in $(BENCHES); do \
	  tail -n +3 build/signoff/vetref.sim.$$bench/spec/table.md | grep -v "| not measured |" >> build/typical_table.md || exit 1; \
	done

# What CI runs
check: venv logic layout test signoff

test: venv
	$(PY) -m pytest -q tests

signoff: venv logic layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# Sensitivity of VOUT to one-device mismatch (DR-1)
sens: venv logic
	$(PY) scripts/sens.py

# Temperature characterisation at each corner with both kit readings of the resistor body's TC
tc-card: venv logic
	$(PY) benches/tc_card.py

# Every block's shortest bench at the crossings of the specification's ranges (doc/crossings.md)
crossings: venv logic layout
	$(PY) scripts/crossings.py

# The trim bench over 100 mismatch samples at tt, recorded in doc/mc.md (outside CI)
mc: venv logic layout
	$(PY) scripts/mc.py --samples 100 --jobs 2

# The tester procedure at every corner and crossing and over 100 mismatch samples (doc/trim-sweep.md)
trim-sweep: venv logic layout
	$(PY) scripts/trim_sweep.py --samples 100 --jobs 2 $(ARGS)

# The design review's own runs: DR-4 sweep and start-up samples, DR-5 leakage, test-pin leakage, DR-7 wait
review-runs: venv logic layout
	$(PY) scripts/review_runs.py

# The datasheet's curves (doc/*.png and doc/plots.md), from bench runs at the corners (outside CI)
plots: venv logic layout
	$(PY) scripts/plots.py --jobs 2
	$(MAKE) layout-png

# Device area of each schematic block and the logic's cell area (the datasheet's area table)
area: venv logic
	$(PY) scripts/area.py

# The datasheet's table of rows from the last whole sign-off run of both configurations
# (make signoff first); RUN names that run in the datasheet.
RUN ?= signoff run of both configurations in build/signoff
datasheet: venv logic
	$(PY) scripts/area.py > build/area.md
	$(PY) scripts/datasheet.py --run "Figures from: $(RUN)."

# Model records: fits and comparison at each corner, card mode, spreads, noise, trim linearity (doc/model.md)
model-records: venv logic layout
	$(PY) scripts/model_records.py

clean:
	rm -rf build spec
