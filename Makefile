# ----------------------------------------------------------------------------
# Makefile : build and check toughsampler
# ----------------------------------------------------------------------------

BUILD  ?= build
VENV   := $(abspath $(BUILD))/venv
PYTHON := $(VENV)/bin/python3

# Every Python step, signoff's post commands too, runs in the project's own
# environment, so a fresh clone with an empty HOME needs nothing else.
export PATH := $(VENV)/bin:$(PATH)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all logic-test unit-test signoff test benches sfdr-typical layout-png datasheet crossed sfdr-mismatch sfdr-range compensation clean

all: $(VENV)/ready $(BUILD)/ts_phase.spice $(BUILD)/ts_phase_events.spice build/layout/ts_core.gds \
	build/layout/ts_boot.gds

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Phase generator
# ----------------------------------------------------------------------------

$(BUILD)/ts_phase.spice: rtl/ts_phase.sv scripts/phase_netlist.py | $(VENV)/ready
	$(PYTHON) scripts/phase_netlist.py --rtl rtl/ts_phase.sv --build $(BUILD)

$(BUILD)/ts_phase_events.spice: $(BUILD)/ts_phase.spice scripts/phase_events.py
	$(PYTHON) scripts/phase_events.py --netlist $< --out $@ \
		--kit $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

# The script always writes to build/layout, where the sign-off configurations
# look for the GDS.
build/layout/ts_core.gds: layout/ts_core.tcl
	$(MAGIC) layout/ts_core.tcl

build/layout/ts_boot.gds: layout/ts_boot.tcl
	$(MAGIC) layout/ts_boot.tcl

# The datasheet's characteristics table and curves, from the runs of
# make signoff, make sfdr-mismatch, make crossed and make compensation.
# DATASHEET_RUNS names the run behind each source, for example
# DATASHEET_RUNS='--name main="sign-off run of commit 1234abc" --name core=...'
datasheet: $(VENV)/ready
	$(PYTHON) scripts/datasheet_table.py --run $(BUILD)/signoff/toughsampler/spec/values.csv \
		--core $(BUILD)/signoff/ts_core/spec/values.csv --boot $(BUILD)/signoff/ts_boot/spec/values.csv \
		--mismatch $(BUILD)/signoff/sfdr_mismatch.sim.sfdr/spec/values.csv \
		--crossed $(BUILD)/signoff/crossed/spec/values.csv $(DATASHEET_RUNS) \
		--out doc/datasheet_characteristics.rst
	$(PYTHON) scripts/datasheet_curves.py --run $(BUILD)/signoff/toughsampler --core $(BUILD)/signoff/ts_core \
		--with-ccomp $(BUILD)/signoff/compensation.with --without-ccomp $(BUILD)/signoff/compensation.without \
		--out doc

layout-png: build/layout/ts_core.gds build/layout/ts_boot.gds
	$(PYTHON_EXE) layout/cell_png.py build/layout/ts_core.gds doc/ts_core_layout.png
	$(PYTHON_EXE) layout/cell_png.py build/layout/ts_boot.gds doc/ts_boot_layout.png

logic-test: $(VENV)/ready
	$(PYTHON) tests/logic/run_logic.py --rtl rtl/ts_phase.sv --build $(BUILD)/logic

# ----------------------------------------------------------------------------
# Testbenches and checks
# ----------------------------------------------------------------------------

# The generated decks are committed; this target rewrites them after a change
# to the plan in benches/generate.py or to the netlist that stress.sp saves.
benches: all
	$(PYTHON) benches/generate.py

unit-test: $(VENV)/ready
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
		doc/sfdr_tt.png --title "tt, schematic with the extracted core"

# ----------------------------------------------------------------------------
# Sweeps outside CI, recorded in doc/sweeps.rst
# ----------------------------------------------------------------------------

# Each block's shortest bench at the crossings of process, supply,
# temperature and passives that the specification's ranges allow.
crossed: all
	signoff sim sweeps/crossed.toml switch stability startup offset -j 4 --out $(BUILD)/signoff/crossed
	signoff sim sweeps/crossed.toml sfdr --corner ff_hot_low --out $(BUILD)/signoff/crossed-sfdr
	$(PYTHON) scripts/crossed_table.py --values $(BUILD)/signoff/crossed/spec/values.csv \
		$(BUILD)/signoff/crossed-sfdr/spec/values.csv --out doc/crossed_corners.rst

# The sfdr bench over five fixed mismatch seeds at tt.
sfdr-mismatch: all
	signoff sim sweeps/sfdr_mismatch.toml sfdr -j 5

# The sfdr bench at both ends of the input common-mode range.
sfdr-range: all
	signoff sim signoff/toughsampler.toml sfdr --corner ss_cold,ss_hot,ff_cold --at incm=-0.1,0.1 -j 2 \
		--out $(BUILD)/signoff/sfdr-range

# The drawn driver on the schematic core with and without Ccomp: static and
# scrambled-order spread, the sine's spread at the sampling instants, SFDR,
# HD2 and HD3, at tt and ss_cold, on the transistors and on the model.
compensation: all
	mkdir -p $(BUILD)/sweeps
	sed '/^xcc[pn] /d' cells/ts_core.spice > $(BUILD)/sweeps/ts_core_no_ccomp.spice
	signoff sim sweeps/compensation.toml switch order sine sfdr model -j 4 --out $(BUILD)/signoff/compensation.with
	signoff sim sweeps/compensation.toml switch order sine sfdr model -j 4 --out $(BUILD)/signoff/compensation.without \
		-D core=$(BUILD)/sweeps/ts_core_no_ccomp.spice

# ----------------------------------------------------------------------------
# Housekeeping
# ----------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)
