# foydl: benches through signoff, the project's own tests, and the plots
SIGNOFF ?= signoff
CONFIG := signoff/foydl.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all test loop dline bench signoff plots clean

all: test

# project tests: measurement code and netlist handling
test:
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

# one bench at one corner while designing, for example: make bench BENCH=select CORNER=slow
loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

dline:
	$(SIGNOFF) sim $(CONFIG) dline --corner $(CORNER)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every check of every configuration, as CI runs it
signoff:
	@for config in $$(ls signoff/*.toml | grep -v limits); do $(SIGNOFF) run $$config || exit 1; done

plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
