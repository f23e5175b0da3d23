# timbre-rx build and checks

PYTHON ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF := signoff
CONFIG := signoff/timbre.toml

# Wire factor of the layout stand-in, as the locked limits set it
WIRES := $(shell sed -n 's/^wires *= *"\([0-9.]*\)"$$/\1/p' signoff/timbre.limits.toml)
ifeq ($(WIRES),)
$(error signoff/timbre.limits.toml sets no wires in [vars])
endif
MARGINS := build/margins

.PHONY: all venv rtl tables plots test loop blocks finder logic flow signoff margins margins-schematic margins-layout clean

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
# You size from the schematic, so the tables keep its wire loads.
tables: venv
	$(PY) bench/tables.py --wires 1

# Regenerate the committed plots
plots: venv
	$(PY) model/plots.py --record tests/cases/logic_tt_record.json
	$(PY) bench/blocks.py --plot --wires $(WIRES)
	$(PY) bench/dco.py --plot --corner tt --wires $(WIRES)

# Run the unit tests
test: all
	$(PY) -m pytest -q tests

# Run the loop bench at the typical corner
loop: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# Run the blocks bench at the typical corner
blocks: all
	$(SIGNOFF) sim $(CONFIG) blocks --corner tt

# Run the short finder bench at the typical corner
finder: all
	$(SIGNOFF) sim $(CONFIG) finder --corner tt

# Run the logic bench
logic: all
	$(SIGNOFF) sim $(CONFIG) logic

# Take the logic through the OpenROAD flow and read its figures
flow: all
	$(SIGNOFF) sim $(CONFIG) flow

# Run every sign-off check at every corner
signoff: all
	$(SIGNOFF) run -j 17 $(CONFIG)

# Run the specification check once and save its report, values and commands
# signoff exits 1 when a row fails, which still leaves a whole report.
define save_run
	rm -rf $(MARGINS)/$(1)
	mkdir -p $(MARGINS)
	$(SIGNOFF) run -j 17 $(CONFIG) --only spec $(2) --out $(MARGINS)/$(1); test $$? -le 1
	cp $(MARGINS)/$(1)/report.json $(MARGINS)/report_$(1).json
	cp $(MARGINS)/$(1)/spec/values.csv $(MARGINS)/values_$(1).csv
	cat $(MARGINS)/$(1)/spec/*/*/command.log.cmd > $(MARGINS)/commands_$(1).txt
endef

# Save the schematic estimate at wires 1 (about 30 minutes)
margins-schematic: all
	$(call save_run,wires1,-D wires=1)

# Save the run at the locked wires (about 30 minutes)
margins-layout: all
	$(call save_run,wires$(WIRES),)

# Write the datasheet's margin table from both saved runs
margins: venv
	$(PY) bench/margins.py --schematic $(MARGINS)/report_wires1.json --layout $(MARGINS)/report_wires$(WIRES).json

clean:
	rm -rf build
