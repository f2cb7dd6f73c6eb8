# wold-phase build and sign-off

SHELL := /bin/bash
CONFIG := signoff/wold_phase.toml
PAIR_CONFIG := signoff/comparator_pair.toml
PYTHON ?= python3
VENV := build/venv

LONG := benches/long.toml

.PHONY: sim test signoff rtl layout extracted layout-picture unit window-50k crossings clean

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
# Build it as a Verilator library with ngspice's vlnggen script, because
# Icarus's engine starts once a process and the decks run two transients.
# vlnggen takes only .v names, and d_cosim maps its vectors by position, so
# check that the generated port lists keep the RTL's order.
rtl: build/rtl/sequencer.so

build/rtl/sequencer.so: rtl/sequencer.sv
	@mkdir -p build/rtl
	@echo "rtl: building $< for d_cosim with Verilator"
	rm -rf build/rtl/sequencer_obj_dir build/rtl/sequencer.so
	cp $< build/rtl/sequencer.v
	cd build/rtl && ngspice vlnggen sequencer.v > vlnggen.log 2>&1 || { tail -n 20 vlnggen.log; exit 1; }
	@grep -o 'VL_DATA([0-9]*,[a-z_]*' build/rtl/sequencer_obj_dir/inputs.h | cut -d, -f2 | paste -sd' ' | grep -qx 'clean rst' || { echo "rtl: the library's inputs are not clean, rst"; exit 1; }
	@grep -o 'VL_DATA([0-9]*,[a-z_]*' build/rtl/sequencer_obj_dir/outputs.h | cut -d, -f2 | paste -sd' ' | grep -qx 'window done' || { echo "rtl: the library's outputs are not window, done"; exit 1; }
	@test -f $@ || { echo "rtl: vlnggen wrote no library"; exit 1; }

# Comparator pair layout in batch Magic, with the resistor layers that Magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/comparator_pair.gds

build/layout/comparator_pair.gds: layout/comparator_pair.tcl layout/resistor_layers.py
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
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/comparator_pair.spice $@ $(LVS_SCHEMATIC)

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

# Each block's shortest bench at the corner crossings, once
CROSSINGS := ss_cold_high,ff_hot_low,ss_fast_passives,ff_slow_passives
CROSSING_BENCHES := gain loop input_phase offset headroom comparator_delay hysteresis integrator_hold follower rectifier_settling back_end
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
