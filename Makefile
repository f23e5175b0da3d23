# timbre-rx build and checks

PYTHON ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF := signoff
CONFIG := signoff/timbre.toml

.PHONY: all venv rtl tables plots test loop blocks logic signoff clean

all: venv rtl

# Create the Python environment
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Compile and lint the logic
rtl: venv
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/timbre_ctrl.vvp rtl/*.sv
	verilator --lint-only -Wall rtl/*.sv --top-module timbre_ctrl

# Regenerate the device and delay tables (committed)
tables: venv
	$(PY) bench/tables.py

# Regenerate the committed plots
plots: venv
	$(PY) model/plots.py --record tests/cases/logic_tt_record.json
	$(PY) bench/blocks.py --plot
	$(PY) bench/dco.py --plot --corner tt

# Run the unit tests
test: all
	$(PY) -m pytest -q tests

# Run the loop bench at the typical corner
loop: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# Run the blocks bench at the typical corner
blocks: all
	$(SIGNOFF) sim $(CONFIG) blocks --corner tt

# Run the logic bench
logic: all
	$(SIGNOFF) sim $(CONFIG) logic

# Run every sign-off check at every corner
signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
