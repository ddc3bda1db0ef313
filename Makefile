# emblin: set-up, characterisation at typical, and the sign-off run

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc --tcl 'set undo_type memory'
CELLS := bias ef_in gm gain_fixed core dac vga cascode output_stack ef_out
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BLOCKS := bias ef_in core vga cascode ef_out
BLOCK_NETLISTS := $(BLOCKS:%=build/blocks/%.spice)
BENCHES := ac codes hd noise power vce stability function startup
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists characterise test pytest signoff pending crossings vce-seeds hd2-spread area-replay datasheet layout layout-png clean

all: characterise

setup: $(VENV)/ready netlists layout

$(VENV)/ready:
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy pytest matplotlib
	touch $@

netlists: $(NETLISTS) $(BLOCK_NETLISTS)

# Hierarchical cells are netlisted again whenever any schematic or symbol changes. xschem's exit code
# is not an error count (it gives 10 for some clean netlists), so the netlist itself is checked.
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym) xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	cd build/xschem && { $(XSCHEM) -o $(CURDIR)/build/xschem $(CURDIR)/$< || true; }
	@grep -q "^\*\*\.subckt $* " $@ && ! grep -q "IS MISSING" $@ || { echo "netlist of $< is missing or incomplete"; exit 1; }

# The configurations of the core and of the output stack each list their own cell alone, so their
# testbenches include the other blocks as plain subcircuits. xschem comments out a netlist's own .subckt
# and .ends lines, which are restored here, and its closing .end goes.
build/blocks/%.spice: build/xschem/%.spice
	@mkdir -p build/blocks
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q "^\.subckt $* " $@ || { echo "$@ has no subcircuit $*"; exit 1; }

characterise: setup
	signoff sim signoff/emblin.toml $(BENCHES) --corner tt \
	  --out build/signoff/characterise > build/characterise.log 2>&1; status=$$?; cat build/characterise.log; exit $$status

test: pytest signoff pending

pytest: setup
	$(PYTHON) -m pytest -q tests

# The CPU time of the sign-off runs (their simulations, extractions and fault builds) is the user and
# system time of the recipe shell's children. `times` must run in that shell itself, because a
# subshell starts from zero, so it writes to a file.
CPU_TIMES := build/signoff/cpu-times

signoff: setup
	@status=0; before=0; mkdir -p build/signoff; for config in $(CONFIGS); do signoff run $$config || status=1; \
	  times > $(CPU_TIMES); after=$$(awk 'NR == 2 { split($$1, user, "m"); split($$2, sys, "m"); \
	    printf "%.1f", user[1] * 60 + user[2] + sys[1] * 60 + sys[2] }' $(CPU_TIMES)); \
	  [ -n "$$after" ] || { echo "the shell's CPU times are unreadable: $$(cat $(CPU_TIMES))"; status=1; after=$$before; }; \
	  awk -v after=$$after -v before=$$before -v config=$$config \
	    'BEGIN { printf "CPU time of %s: %.1f minutes\n", config, (after - before) / 60 }'; before=$$after; done; \
	  awk -v total=$$before 'BEGIN { printf "CPU time of the sign-off runs: %.1f minutes (budget 120)\n", total / 60 }'; exit $$status

# The drawn cells. Magic's exit code says nothing about errors in the script, so the GDS is
# removed first and must exist afterwards.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := core output_stack

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1; \
	  test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

layout-png: $(LAYOUTS:%=build/layout/%.gds)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/layout_png.py $(LAYOUTS)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# Longer records, run by hand before the corners are closed and never in CI. Each leaves the figures
# of every run in its log, failures too.
CROSSING_BENCHES := ac codes hd noise vce stability startup
CROSSING_CORNERS := fast_low,slow_high,slow_passives_fast,fast_passives_slow

crossings: setup
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 $(if $(JOBS),-j $(JOBS)) \
	  --out build/signoff/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# the 20 mismatch seeds of the hd testbench: slow and cold_high for Vce, fast and fast_low for the
# forward-biased vga pair and cascode (one corner alone with, for example, SEED_CORNERS=fast)
SEED_CORNERS := slow,cold_high,fast,fast_low

vce-seeds: setup
	signoff sim benches/crossings.toml hd --corner $(SEED_CORNERS) $(if $(JOBS),-j $(JOBS)) \
	  --out build/signoff/vce-seeds > build/vce-seeds.log 2>&1; status=$$?; cat build/vce-seeds.log; exit $$status

# HD2 over 100 mismatch seeds at fast, judged by the rms of its amplitude, the median and the worst seeds.
# The figures are printed even when a seed failed, but the target then fails.
hd2-spread: setup
	signoff sim benches/crossings.toml hd --corner fast --samples 100 $(if $(JOBS),-j $(JOBS)) \
	  --out build/signoff/hd2-spread > build/hd2-spread.log 2>&1; status=$$?; cat build/hd2-spread.log; \
	  $(PYTHON) -m measure.spread build/signoff/hd2-spread --corner fast || status=1; exit $$status

# Per-block area replay of seeds of such a run (RUN, the three worst if SEEDS is empty), each block's
# npn areas alone on the nominal chain, into build/area-replay unless REPLAY_OUT is given (VGA_PARTS=1
# replays the vga's diodes, pair and dump quad apart as well)
CORNER ?= fast
REPLAY_OUT ?= build/area-replay

area-replay: setup
	@test -n "$(RUN)" || { echo "area-replay needs RUN=FOLDER of a signoff run with samples"; exit 1; }
	$(PYTHON) -m measure.replay $(RUN) --corner $(CORNER) --seeds "$(SEEDS)" --out $(REPLAY_OUT) $(if $(JOBS),-j $(JOBS)) $(if $(VGA_PARTS),--vga-parts)

# The datasheet: runs its testbenches (benches/datasheet.toml) at the locked corners, hd_levels at tt
# alone, and generates the PNGs of doc/ from them with doc/plots.py. By hand, never in CI.
DATASHEET_BENCHES := model codes noise power
DATASHEET_CORNERS := tt,slow,fast,cold_high

datasheet: setup
	signoff sim benches/datasheet.toml $(DATASHEET_BENCHES) --corner $(DATASHEET_CORNERS) --samples 0 -j 4 \
	  --out build/signoff/datasheet > build/datasheet.log 2>&1; status=$$?; cat build/datasheet.log; exit $$status
	signoff sim benches/datasheet.toml hd_levels --corner tt --samples 0 -j 4 \
	  --out build/signoff/datasheet-levels > build/datasheet-levels.log 2>&1; status=$$?; cat build/datasheet-levels.log; exit $$status
	$(PYTHON) doc/plots.py build/signoff/datasheet build/signoff/datasheet-levels

clean:
	rm -rf build
