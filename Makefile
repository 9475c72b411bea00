# ----------------------------------------------------------------------------
# Makefile : build and check toughsampler
# ----------------------------------------------------------------------------

PYTHON ?= python3
BUILD  ?= build

.PHONY: all logic-test unit-test signoff test benches sfdr-typical clean

all: $(BUILD)/ts_phase.spice $(BUILD)/ts_phase_events.spice

# ----------------------------------------------------------------------------
# Phase generator
# ----------------------------------------------------------------------------

$(BUILD)/ts_phase.spice: rtl/ts_phase.sv scripts/phase_netlist.py
	$(PYTHON) scripts/phase_netlist.py --rtl rtl/ts_phase.sv --build $(BUILD)

$(BUILD)/ts_phase_events.spice: $(BUILD)/ts_phase.spice scripts/phase_events.py
	$(PYTHON) scripts/phase_events.py --netlist $< --out $@ \
		--kit $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

logic-test:
	$(PYTHON) tests/logic/run_logic.py --rtl rtl/ts_phase.sv --build $(BUILD)/logic

# ----------------------------------------------------------------------------
# Testbenches and checks
# ----------------------------------------------------------------------------

# The generated decks are committed; this target rewrites them after a change
# to the plan in benches/generate.py or to the netlist that stress.sp saves.
benches:
	$(PYTHON) benches/generate.py

unit-test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

test: unit-test signoff

# The main job: the sfdr testbench at typical and its spectrum.
sfdr-typical: all
	signoff sim signoff/toughsampler.toml sfdr --corner tt
	$(PYTHON) scripts/plot_spectrum.py $(BUILD)/signoff/toughsampler.sim.sfdr/spec/sfdr/tt/sfdr.txt \
		doc/sfdr_tt.png --title "tt, schematic"

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)
