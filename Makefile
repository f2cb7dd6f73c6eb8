# wold-phase build and sign-off

SHELL := /bin/bash
CONFIG := signoff/wold_phase.toml
PYTHON ?= python3
VENV := build/venv

.PHONY: sim test signoff unit window-50k clean

# Main job: the whole circuit on the reference load at tt
sim:
	@echo "sim: function bench at tt, the whole circuit on the reference load through electrodes at 1 MHz"
	signoff sim $(CONFIG) function --corner tt

# Sign-off, then the project's own tests
test: signoff unit

signoff:
	@mkdir -p build
	@echo "signoff: running $(CONFIG)"
	signoff run $(CONFIG) | tee build/signoff_run.txt; test $${PIPESTATUS[0]} -eq 0
	@tail -n 1 build/signoff_run.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff: verdict is not PASS or OPEN"; exit 1; }

unit: $(VENV)/bin/pytest
	@echo "unit: the project's own tests"
	$(VENV)/bin/pytest -v tests

$(VENV)/bin/pytest:
	@mkdir -p build
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest

# Window length at 50 kHz with seeded noise (recorded in doc)
window-50k:
	$(PYTHON) scripts/window_50k.py

clean:
	rm -rf build
