# emblin: set-up, characterisation at typical, and the sign-off run

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc --tcl 'set undo_type memory'
CELLS := bias ef_in gm gain_fixed core dac vga ef_out
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES := ac codes hd noise power vce stability function
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists characterise test pytest signoff pending clean

all: characterise

setup: $(VENV)/ready netlists

$(VENV)/ready:
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy pytest matplotlib
	touch $@

netlists: $(NETLISTS)

# Hierarchical cells are netlisted again whenever any schematic or symbol changes. xschem's exit code
# is not an error count (it gives 10 for some clean netlists), so the netlist itself is checked.
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym) xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	cd build/xschem && { $(XSCHEM) -o $(CURDIR)/build/xschem $(CURDIR)/$< || true; }
	@grep -q "^\*\*\.subckt $* " $@ && ! grep -q "IS MISSING" $@ || { echo "netlist of $< is missing or incomplete"; exit 1; }

characterise: setup
	@for bench in $(BENCHES); do \
	  signoff sim signoff/emblin.toml $$bench --corner tt > build/characterise.$$bench.log 2>&1 \
	    || { echo "bench $$bench failed, see build/characterise.$$bench.log"; exit 1; }; \
	  grep -E "^[a-z_0-9]+ = " build/characterise.$$bench.log | sed "s/^/$$bench./"; \
	done

test: pytest signoff pending

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
