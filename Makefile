# wold-phase build and sign-off

SHELL := /bin/bash
CONFIG := signoff/wold_phase.toml
PAIR_CONFIG := signoff/comparator_pair.toml
PYTHON ?= python3
VENV := build/venv

LONG := benches/long.toml

.PHONY: sim test signoff rtl layout extracted layout-picture unit window-50k phase back-end crossings clean

# Main job: the whole circuit on the reference load at tt
sim: rtl
	@echo "sim: function bench at tt, the whole circuit on the reference load through electrodes at 1 MHz"
	signoff sim $(CONFIG) function --corner tt

# Sign-off, then the project's own tests
test: signoff unit

signoff: rtl layout extracted
	@mkdir -p build
	@echo "signoff: running $(PAIR_CONFIG)"
	signoff run $(PAIR_CONFIG) | tee build/signoff_pair.txt; test $${PIPESTATUS[0]} -eq 0
	@tail -n 1 build/signoff_pair.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff: the pair's verdict is not PASS or OPEN"; exit 1; }
	@echo "signoff: running $(CONFIG)"
	signoff run $(CONFIG) | tee build/signoff_run.txt; test $${PIPESTATUS[0]} -eq 0
	@tail -n 1 build/signoff_run.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff: verdict is not PASS or OPEN"; exit 1; }

# Sequencer RTL, compiled for the co-simulation in ngspice
# The decks name the compiled file in their d_cosim model, and signoff links
# it into each run folder, so keep it at this path.
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv benches/sequencer_cosim.sv
	@mkdir -p build/rtl
	@echo "rtl: compiling $^ for d_cosim"
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $^

# Comparator pair layout in batch Magic, with the resistor layers that Magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/comparator_pair.gds

build/layout/comparator_pair.gds: layout/comparator_pair.tcl layout/resistor_layers.py circuits/comparator.spice
	@mkdir -p build/layout
	@echo "layout: drawing comparator_pair in Magic"
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator_pair.tcl </dev/null > build/layout/magic.log 2>&1 || { tail -n 20 build/layout/magic.log; exit 1; }
	@grep '^comparator_pair:' build/layout/magic.log
	$(PYTHON_EXE) layout/resistor_layers.py build/layout/comparator_pair_magic.gds $@

# Pair's schematic for LVS
# Leave out the wire-load estimates that the whole-circuit benches simulate,
# because the drawn pair brings its own wiring and LVS refuses ideal capacitors.
LVS_SCHEMATIC := build/lvs/comparator_pair.spice build/lvs/comparator.spice

build/lvs/%.spice: circuits/%.spice
	@mkdir -p build/lvs
	@echo "lvs: $< without its wire-load estimates"
	sed '/^cw_/d' $< > $@

# Extracted pair with its parallel fingers merged, the netlist that the pair's bench simulates
extracted: build/extracted/comparator_pair_merged.spice

build/extracted/comparator_pair_merged.spice: build/layout/comparator_pair.gds layout/merge_fingers.py $(LVS_SCHEMATIC)
	@echo "extracted: comparator_pair from Magic, fingers merged"
	signoff extract -D extracted= $(PAIR_CONFIG) comparator_pair --out build/signoff/extract --to build/extracted/magic
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/comparator_pair.spice $@

# Picture of the layout for the documents
layout-picture: build/layout/comparator_pair.gds
	$(PYTHON_EXE) layout/picture.py build/layout/comparator_pair.gds doc/comparator_pair.png

unit: $(VENV)/bin/pytest
	@echo "unit: the project's own tests"
	$(VENV)/bin/pytest -v tests

$(VENV)/bin/pytest:
	@mkdir -p build
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest

# Long runs outside CI, recorded in the document Long runs
window-50k: rtl
	@mkdir -p build
	@echo "window-50k: sense channel and sequencer at 50 kHz, seeded noise from .noise"
	signoff sim $(LONG) window_50k --corner tt | tee build/window_50k.txt

phase: rtl
	@mkdir -p build
	@echo "phase: phase_small and phase_equal at tt"
	signoff sim $(LONG) phase_small --corner tt | tee build/phase_small.txt
	signoff sim $(LONG) phase_equal --corner tt --samples 0 | tee build/phase_equal.txt

back-end: rtl
	@mkdir -p build
	@echo "back-end: xor_pair, sequencer and integrator from ideal-edged drives"
	for corner in tt ss_cold ff_hot; do signoff sim $(LONG) back_end --corner $$corner | tee -a build/back_end.txt; done

# Each block's shortest bench at the corner crossings, once
CROSSINGS := ss_cold_high,ff_hot_low,ss_fast_passives,ff_slow_passives
CROSSING_BENCHES := gain loop input_phase offset comparator_delay hysteresis integrator_hold follower back_end
JOBS ?= 4

crossings: rtl
	@mkdir -p build
	@echo "crossings: $(CROSSING_BENCHES) at $(CROSSINGS)"
	@rm -f build/crossings.txt
	for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench"; \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/$$bench | tee -a build/crossings.txt; \
	done

clean:
	rm -rf build
