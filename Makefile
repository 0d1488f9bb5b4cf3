# snipslope build and checks
PYTHON ?= python3
BUILD := build
IVERILOG ?= iverilog
CONFIG := signoff/snipslope.toml

RTL := rtl/sequencer.sv
BENCH_TOP := benches/verilog/column_bench.sv

.PHONY: all cosim test unit rtl-test signoff demo review clean

all: cosim

# d_cosim model of the sequencer and the bench counter
cosim: $(BUILD)/column_bench

$(BUILD)/column_bench: $(RTL) $(BENCH_TOP)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ $(RTL) $(BENCH_TOP)

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh $(BUILD)/rtl

signoff: all
	signoff run $(CONFIG)

test: all unit signoff

# calibrate and convert five levels at typical
demo: all
	signoff sim $(CONFIG) conversion5 --corner typical
	signoff sim $(CONFIG) calibration --corner typical --samples 0

# design-review cases too long for CI, results recorded in doc/design_review.rst
review: all
	signoff sim $(CONFIG) returning --corner typical

clean:
	rm -rf $(BUILD)
