# snipslope build and checks
PYTHON ?= python3
PYTHON_EXE ?= python3
BUILD := build
IVERILOG ?= iverilog
CONFIG := signoff/snipslope.toml
CONFIGS := signoff/snipslope.toml signoff/comparator.toml signoff/pump.toml

RTL := rtl/sequencer.sv
BENCH_TOP := benches/verilog/column_bench.sv
LAYOUTS := $(BUILD)/gds/comparator.gds $(BUILD)/gds/pump_switches.gds $(BUILD)/gds/pump_sources.gds $(BUILD)/gds/bias.gds

.PHONY: all cosim layout rules test unit rtl-test signoff demo review plots crossings clean

all: cosim layout

# d_cosim model of the sequencer and the bench counter
cosim: $(BUILD)/column_bench

$(BUILD)/column_bench: $(RTL) $(BENCH_TOP)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $(RTL) $(BENCH_TOP)

# drawn blocks
layout: $(LAYOUTS)

$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(BUILD)/gds
	$(PYTHON_EXE) $< $@

# own measurement of LU.b and the wide-metal spacing on the drawn blocks
rules: layout
	$(PYTHON_EXE) tools/layout_rules.py $(LAYOUTS)

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh $(BUILD)/rtl

# The three configurations run at once, because the drawn blocks' runs are short and
# would otherwise wait for the column's; each one's report is printed when all are done.
signoff: all
	mkdir -p $(BUILD)/logs
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/logs/$$(basename $$config .toml).log; echo; done; \
	exit $$status

test: all unit rules signoff

# calibrate and convert five levels at typical
demo: all
	signoff sim $(CONFIG) conversion5 --corner typical
	signoff sim $(CONFIG) calibration --corner typical --samples 0

# design-review cases too long for CI, results recorded in doc/design_review.rst
review: all
	signoff sim $(CONFIG) returning --corner typical
	signoff sim $(CONFIG) pause --corner fast_hot

# block benches at corners that cross the signed-off ones, results in doc/corner_crossings.md
crossings: all
	status=0; \
	signoff sim signoff/crossings.toml comparator_delay pump_steps -j 2 --out $(BUILD)/signoff/crossings.drawn || status=1; \
	signoff sim signoff/crossings.toml bias_startup fullscale calibration delay -j 2 --out $(BUILD)/signoff/crossings.column || status=1; \
	exit $$status

# layout pictures and plots of the last signoff run for the datasheet
plots: layout
	$(PYTHON_EXE) tools/layout_png.py $(BUILD)/gds/comparator.gds doc/comparator_layout.png
	$(PYTHON_EXE) tools/layout_png.py $(BUILD)/gds/pump_switches.gds doc/pump_switches_layout.png
	$(PYTHON_EXE) tools/layout_png.py $(BUILD)/gds/pump_sources.gds doc/pump_sources_layout.png
	$(PYTHON_EXE) tools/layout_png.py $(BUILD)/gds/bias.gds doc/bias_layout.png
	python3 tools/datasheet_plots.py $(BUILD)/signoff/snipslope/spec doc

clean:
	rm -rf $(BUILD)
