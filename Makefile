# ----------------------------------------------------------------------------
# Makefile : build and check toughsampler
# ----------------------------------------------------------------------------

PYTHON ?= python3
BUILD  ?= build

.PHONY: all logic-test clean

all: $(BUILD)/ts_phase.spice

# ----------------------------------------------------------------------------
# Phase generator
# ----------------------------------------------------------------------------

$(BUILD)/ts_phase.spice: rtl/ts_phase.sv scripts/phase_netlist.py
	$(PYTHON) scripts/phase_netlist.py --rtl rtl/ts_phase.sv --build $(BUILD)

logic-test:
	$(PYTHON) tests/logic/run_logic.py --rtl rtl/ts_phase.sv --build $(BUILD)/logic

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)
