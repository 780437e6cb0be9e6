# Ditra build
PYTHON ?= .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SOURCES := $(wildcard xschem/src/*.cir)
CELLS := $(notdir $(basename $(SOURCES)))
SCHEMATICS := $(addprefix xschem/,$(addsuffix .sch,$(CELLS)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all venv schematics netlists test loop osc-plot bank-step behavioural clean

all: netlists

venv: .venv/bin/python
.venv/bin/python:
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt

# schematics are generated from xschem/src and committed
schematics: $(SCHEMATICS)
xschem/%.sch xschem/%.sym: xschem/src/%.cir tools/schgen.py
	python3 tools/schgen.py $< --out xschem

netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o ../build/xschem $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

test: venv netlists
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

behavioural: venv
	$(PYTHON) benches/behavioural_loop.py

loop: venv netlists
	DITRA_CORNER=tt $(PYTHON) benches/loop.py
	$(PYTHON) benches/loop_plot.py loop/tt doc/plots/lock_tt.png

bank-step: venv netlists
	DITRA_CORNER=tt $(PYTHON) benches/loop.py --bank-step | tee doc/bank_step_tt.txt
	$(PYTHON) benches/loop_plot.py bank_step/tt doc/plots/bank_step_tt.png --title "One-unit bank step in lock, tt"

osc-plot: venv netlists
	$(PYTHON) benches/osc_plot.py --rerun
