# bigstrobe build

PYTHON ?= python3
BUILD := build

.PHONY: setup all tables array stimulus ctrl driver logic flow generated-check test rules macro fast standby-split margin-cold layout crossings standin-clamp corners-standin datasheet clean

all: tables array stimulus ctrl driver layout

# Python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy gdstk pytest matplotlib

tables:
	$(PYTHON) -m bigstrobe.tables --out $(BUILD)/tables

array: cells/array16x16.sp

cells/array16x16.sp: scripts/array_netlist.py
	$(PYTHON) scripts/array_netlist.py > $@

stimulus: tests/cases/macro_stimulus.sp tests/cases/fast_stimulus.sp tests/cases/power_stimulus.sp tests/cases/read_state.sp tests/cases/standby_state.sp

tests/cases/macro_stimulus.sp tests/cases/fast_stimulus.sp tests/cases/power_stimulus.sp tests/cases/read_state.sp tests/cases/standby_state.sp: bigstrobe/pattern.py
	$(PYTHON) -m bigstrobe.pattern macro > tests/cases/macro_stimulus.sp
	$(PYTHON) -m bigstrobe.pattern fast > tests/cases/fast_stimulus.sp
	$(PYTHON) -m bigstrobe.pattern power > tests/cases/power_stimulus.sp
	$(PYTHON) -m bigstrobe.pattern read > tests/cases/read_state.sp
	$(PYTHON) -m bigstrobe.pattern standby > tests/cases/standby_state.sp

# The committed generated files must equal what their generators give now.
generated-check:
	mkdir -p $(BUILD)/generated
	$(PYTHON) scripts/array_netlist.py > $(BUILD)/generated/array16x16.sp
	$(PYTHON) -m bigstrobe.pattern macro > $(BUILD)/generated/macro_stimulus.sp
	$(PYTHON) -m bigstrobe.pattern fast > $(BUILD)/generated/fast_stimulus.sp
	$(PYTHON) -m bigstrobe.pattern power > $(BUILD)/generated/power_stimulus.sp
	$(PYTHON) -m bigstrobe.pattern read > $(BUILD)/generated/read_state.sp
	$(PYTHON) -m bigstrobe.pattern standby > $(BUILD)/generated/standby_state.sp
	diff -q $(BUILD)/generated/array16x16.sp cells/array16x16.sp
	diff -q $(BUILD)/generated/macro_stimulus.sp tests/cases/macro_stimulus.sp
	diff -q $(BUILD)/generated/fast_stimulus.sp tests/cases/fast_stimulus.sp
	diff -q $(BUILD)/generated/power_stimulus.sp tests/cases/power_stimulus.sp
	diff -q $(BUILD)/generated/read_state.sp tests/cases/read_state.sp
	diff -q $(BUILD)/generated/standby_state.sp tests/cases/standby_state.sp

ctrl:
	mkdir -p $(BUILD)/ctrl
	iverilog -g2012 -Wall -s bigstrobe_ctrl -o $(BUILD)/ctrl/bigstrobe_ctrl.vvp rtl/bigstrobe_ctrl.sv

driver:
	mkdir -p $(BUILD)/bench
	iverilog -g2012 -Wall -s macro_logic -o $(BUILD)/bench/macro_logic.vvp rtl/bigstrobe_ctrl.sv benches/pattern_driver.sv benches/macro_logic.sv

# the logic bench and the reset test of ctrl
logic:
	$(PYTHON) -m bigstrobe.logic_bench

# ctrl through the stock OpenROAD flow, routed and timed at the slow and fast corners
flow:
	bash flow/run.sh

test: setup
	$(PYTHON) -m pytest -q tests

# the project's own LU.b and wide-metal spacing check on the drawn array
rules: layout
	$(PYTHON) layout/rule_check.py $(BUILD)/layout/array16x16.gds

layout:
	$(PYTHON) layout/array.py

# the main job: the typical macro run
macro: setup all
	signoff sim signoff/bigstrobe.toml macro --corner tt --at vdd=1.2 --at temp=27

# the same pattern at 100 MHz on the macro deck, outside CI
fast: setup all
	signoff sim signoff/bigstrobe.toml macro -D macro_deck=fast --corner tt --at vdd=1.2 --at temp=27 --out $(BUILD)/fast

# the macro core's standby current by block, at the leakage row's point, outside CI
standby-split: all
	signoff sim signoff/bigstrobe.toml standby_split --corner ff --at vdd=1.32 --at temp=85 --out $(BUILD)/standby_split

# the model's margin in sigma at 0.9 V, -40 C of the corners whose own point is elsewhere, outside CI
# signoff sim exits 1 while the margin there misses its 7 sigma, so this target does too.
margin-cold: all
	signoff sim signoff/bigstrobe.toml model --corner tt,ff,fs --at vdd=0.9 --at temp=-40 --samples 2 --out $(BUILD)/margin_cold

# each block's shortest bench at the crossings, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

# macro runs that stop on a NaN iterate, rerun with clamped PSP terminal voltages, outside CI
standin-clamp: $(BUILD)/standin/psp_clamp.so

$(BUILD)/standin/psp_clamp.so: scripts/psp_clamp.c
	mkdir -p $(BUILD)/standin
	gcc -O2 -Wall -Wextra -shared -fPIC -o $@ $< -ldl -lm

corners-standin: all standin-clamp
	$(PYTHON) scripts/corners_standin.py

# runs behind the datasheet's plots, outside CI, and the plots
datasheet: all
	$(PYTHON) scripts/datasheet_runs.py --out $(BUILD)/datasheet
	$(PYTHON) doc/plot_datasheet.py --model $(BUILD)/datasheet/model_* \
		--read $(BUILD)/datasheet/read_* --leakage $(BUILD)/datasheet/leakage_*

clean:
	rm -rf $(BUILD)
