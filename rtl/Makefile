SHELL := /bin/bash
# pll_ctrl: d_cosim library, synthesis check, reset test and unit benches
ROOT := $(abspath $(CURDIR)/..)
BUILD := $(ROOT)/build
SOURCES := $(wildcard $(CURDIR)/*.sv)
WRAPPER := $(CURDIR)/cosim/pll_ctrl.v
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

.PHONY: cosim lint synth reset unit sequences

cosim: $(BUILD)/cosim/pll_ctrl.so

# vlnggen writes into the working folder and names the library after the wrapper.
# Verilator lists the two output vectors by width, so the check below pins the order
# that model/pll_ctrl.spice connects.
$(BUILD)/cosim/pll_ctrl.so: $(SOURCES) $(WRAPPER)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b $(VLNGGEN) $(WRAPPER) $(SOURCES) > build.log 2>&1 \
	  || { cat $(BUILD)/cosim/build.log >&2; exit 1; }
	test -f $@ || { cat $(BUILD)/cosim/build.log >&2; exit 1; }
	printf 'VL_DATA(8,rdata_low,0,0)\nVL_DATA(,outputs,31,0)\n' | cmp -s - <(grep VL_DATA $(BUILD)/cosim/pll_ctrl_obj_dir/outputs.h) \
	  || { echo "rtl: unexpected output order in outputs.h" >&2; rm -f $@; exit 1; }

# Every Verilator warning counts, the wrapper's file name aside (vlnggen names the library after it)
lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(SOURCES)
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module pll_ctrl_cosim $(WRAPPER) $(SOURCES)

synth:
	mkdir -p $(BUILD)/synth
	yosys -q -l $(BUILD)/synth/yosys.log -p 'read_slang $(SOURCES) --top pll_ctrl; synth -top pll_ctrl; select -assert-none t:$$_DLATCH*; stat'

reset:
	mkdir -p $(BUILD)/reset
	iverilog -g2012 -o $(BUILD)/reset/reset.vvp $(CURDIR)/tb/pll_ctrl_reset_tb.sv $(SOURCES)
	vvp -n $(BUILD)/reset/reset.vvp

# Each unit bench prints one line a check and a summary, which must show no failure
unit:
	mkdir -p $(BUILD)/unit
	iverilog -g2012 -o $(BUILD)/unit/lock_monitor.vvp $(CURDIR)/tb/lock_monitor_tb.sv $(CURDIR)/lock_monitor.sv
	vvp -n $(BUILD)/unit/lock_monitor.vvp | tee $(BUILD)/unit/lock_monitor.log
	grep -q '^lock_monitor_tb checks [1-9][0-9]* failures 0$$' $(BUILD)/unit/lock_monitor.log

# Register sequences of pll_ctrl alone, as the logic_rtl bench runs them
sequences:
	mkdir -p $(BUILD)/sequences
	iverilog -g2012 -o $(BUILD)/sequences/pll_ctrl_tb.vvp $(CURDIR)/tb/pll_ctrl_tb.sv $(SOURCES)
	cd $(BUILD)/sequences && vvp -n pll_ctrl_tb.vvp > pll_ctrl_tb.log
	grep FAIL $(BUILD)/sequences/pll_ctrl_tb.log || true
	grep -q '^pll_ctrl_tb checks [1-9][0-9]* failures 0$$' $(BUILD)/sequences/pll_ctrl_tb.log
