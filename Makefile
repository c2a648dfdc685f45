# bigstrobe build

PYTHON ?= python3
BUILD := build

.PHONY: setup all tables array stimulus ctrl driver generated-check test macro layout crossings clean

all: tables array stimulus ctrl driver layout

# Python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy gdstk pytest matplotlib

tables:
	$(PYTHON) -m bigstrobe.tables --out $(BUILD)/tables

array: cells/array16x16.sp

cells/array16x16.sp: scripts/array_netlist.py
	$(PYTHON) scripts/array_netlist.py > $@

stimulus: tests/cases/macro_stimulus.sp tests/cases/power_stimulus.sp tests/cases/read_state.sp

tests/cases/macro_stimulus.sp tests/cases/power_stimulus.sp tests/cases/read_state.sp: bigstrobe/pattern.py
	$(PYTHON) -m bigstrobe.pattern macro > tests/cases/macro_stimulus.sp
	$(PYTHON) -m bigstrobe.pattern power > tests/cases/power_stimulus.sp
	$(PYTHON) -m bigstrobe.pattern read > tests/cases/read_state.sp

# The committed generated files must equal what their generators give now.
generated-check:
	mkdir -p $(BUILD)/generated
	$(PYTHON) scripts/array_netlist.py > $(BUILD)/generated/array16x16.sp
	$(PYTHON) -m bigstrobe.pattern macro > $(BUILD)/generated/macro_stimulus.sp
	$(PYTHON) -m bigstrobe.pattern power > $(BUILD)/generated/power_stimulus.sp
	$(PYTHON) -m bigstrobe.pattern read > $(BUILD)/generated/read_state.sp
	diff -q $(BUILD)/generated/array16x16.sp cells/array16x16.sp
	diff -q $(BUILD)/generated/macro_stimulus.sp tests/cases/macro_stimulus.sp
	diff -q $(BUILD)/generated/power_stimulus.sp tests/cases/power_stimulus.sp
	diff -q $(BUILD)/generated/read_state.sp tests/cases/read_state.sp

ctrl:
	mkdir -p $(BUILD)/ctrl
	iverilog -g2012 -Wall -s bigstrobe_ctrl -o $(BUILD)/ctrl/bigstrobe_ctrl.vvp rtl/bigstrobe_ctrl.sv

driver:
	mkdir -p $(BUILD)/bench
	iverilog -g2012 -Wall -s macro_logic -o $(BUILD)/bench/macro_logic.vvp rtl/bigstrobe_ctrl.sv benches/pattern_driver.sv benches/macro_logic.sv

test: setup
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON) layout/array.py

# the main job: the typical macro run
macro: setup all
	signoff sim signoff/bigstrobe.toml macro --corner tt --at vdd=1.2 --at temp=27

# each block's shortest bench at the crossings, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf $(BUILD)
