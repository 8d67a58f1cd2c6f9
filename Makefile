# ----------------------------------------------------------------------------
# Makefile  build, test and run the ADC channel
# ----------------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
LAT     ?= 6

.PHONY: all rtl test clean

all: rtl

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
# LAT must equal the default of adc_ctrl.sv; another value builds a trial copy.

.PHONY: logic flow

rtl:
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -P adc_ctrl_cosim.LAT=$(LAT) -o $(BUILD)/rtl/adc_ctrl.vvp \
	    rtl/adc_ctrl_cosim.sv rtl/adc_ctrl.sv

logic:
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -P logic_tb.LAT=$(LAT) -o $(BUILD)/logic/logic_tb.vvp \
	    benches/logic_tb.sv rtl/adc_ctrl.sv
	vvp -n $(BUILD)/logic/logic_tb.vvp

flow:
	$(PYTHON) flow/run.py

# ----------------------------------------------------------------------------
# Tests and plots
# ----------------------------------------------------------------------------

.PHONY: plots model-plots channel

channel: rtl
	signoff sim signoff/adc_channel.toml adc --corner tt

test:
	mkdir -p $(BUILD)
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic | tee $(BUILD)/logic.log
	grep -qx 'failures = 0' $(BUILD)/logic.log
	grep -qx 'unknown_outputs = 0' $(BUILD)/logic.log

plots:
	$(PYTHON) doc/plots.py

# from the records that make model-records leaves
model-plots:
	$(PYTHON) doc/model_plots.py

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------
# Each writes its record under doc/, failures too, and takes a long time:
# crossings about ten CPU-minutes, gain-spread 20 clock-free channel runs of about a
# CPU-minute each, two at a time.

.PHONY: crossings gain-spread model-records linearity model-edges

# the short benches at the crossings of signoff/crossings.limits.toml
crossings: rtl layout
	$(PYTHON) sweeps/record.py crossings

gain-spread: layout
	$(PYTHON) sweeps/record.py gain-spread

# the model at every corner, about 5 CPU-minutes a corner
model-records: layout
	$(PYTHON) sweeps/record.py model

# the model's code edges against the clock-free channel's at the three corners
# and the crossings: the model at each (three at once), then 42 inputs a
# corner in six chained channel runs, about 5 CPU-minutes a corner
model-edges: layout
	$(PYTHON) sweeps/record.py edges

# 33 inputs on the clock-free transistor channel at tt, about 10 CPU-minutes
linearity: layout
	$(PYTHON) sweeps/record.py linearity

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout

layout:
	$(PYTHON_EXE) layout/ramp_core.py $(BUILD)/gds/ramp_core.gds
	$(PYTHON_EXE) layout/comparator.py $(BUILD)/gds/comparator.gds
