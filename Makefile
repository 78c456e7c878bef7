# foydl: benches through signoff, the project's own tests, and the plots
SIGNOFF ?= signoff
CONFIG := signoff/foydl.toml
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
VPYTHON := $(VENV)/bin/python

.PHONY: all test layout loop loop-full dline logic bench signoff plots clean

all: test

# what the project imports, into a virtual environment of its own
$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# project tests: measurement code and netlist handling
test: $(VENV)/installed
	$(VPYTHON) -m pytest -p no:cacheprovider -q tests

# the delay line's stage into build/gds, drawn by KLayout's Python
layout:
	$(PYTHON_EXE) layout/dline.py

# one bench at one corner while designing, for example: make bench BENCH=select CORNER=slow
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# the whole closed transistor run from a phase error, recorded in doc/runs
loop-full:
	$(SIGNOFF) sim $(CONFIG) loop_full --corner $(CORNER)

dline:
	$(SIGNOFF) sim $(CONFIG) dline --corner $(CORNER)

# the logic around the block model, and the reset test
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every check of every configuration, as CI runs it
signoff: layout
	@for config in $$(ls signoff/*.toml | grep -v limits); do $(SIGNOFF) run $$config || exit 1; done

plots: $(VENV)/installed
	$(VPYTHON) tools/plots.py

clean:
	rm -rf build
