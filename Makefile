PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all ratios rtl sweep unit test signoff clean

# Whole circuit at typical: gain and self-test figures
all: ratios
	$(SIGNOFF) sim signoff/ermot.toml gain --corner typical --samples 0
	$(SIGNOFF) sim signoff/ermot.toml selftest --corner typical --samples 0

ratios: benches/ratios.inc

# Offset-seed sweep of the self-test sequence, a few minutes
sweep:
	mkdir -p build
	$(PYTHON) design/ratios.py --sweep > build/sweep.txt; status=$$?; cat build/sweep.txt; exit $$status

# Self-test controller for d_cosim
rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

benches/ratios.inc: design/ratios.py
	mkdir -p build
	$(PYTHON) design/ratios.py --spice $@ > build/ratios.txt

unit:
	$(PYTHON) -m pytest -q tests

signoff: ratios rtl
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

test: ratios rtl unit signoff
	@echo "== pending"
	@cat signoff/pending

clean:
	rm -rf build
