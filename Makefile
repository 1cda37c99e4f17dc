# HAMSUB

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/hamsub.sim
PLOTS := build/plots

.PHONY: all setup tt cal test pytest signoff pending clean

all: tt

# Python packages of the benches, the measurements and the tests
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

include rtl/cosim.mk

# Whole path at typical, spectrum plot
tt: setup cosim
	$(SIGNOFF) sim signoff/hamsub.toml path --corner tt
	$(PYTHON) tools/plot_spectrum.py $(SIM).path/spec/path/tt/codes.txt $(PLOTS)/tt_spectrum.png

# Start-up calibration at typical, trim and offset plot
cal: setup cosim
	$(SIGNOFF) sim signoff/hamsub.toml cal --corner tt --samples 0
	$(PYTHON) tools/plot_cal.py $(SIM).cal/spec/cal/tt/cal_wave.txt $(PLOTS)/cal.png

# What CI runs
test: setup cosim pytest signoff pending

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
