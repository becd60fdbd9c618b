PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all ratios unit test signoff crossings clean

# Whole circuit at typical: gain and self-test figures
all: ratios
	$(SIGNOFF) sim signoff/ermot.toml gain --corner typical --samples 0
	$(SIGNOFF) sim signoff/ermot.toml selftest --corner typical --samples 0

ratios: benches/ratios.inc

benches/ratios.inc: design/ratios.py
	mkdir -p build
	$(PYTHON) design/ratios.py --spice $@ > build/ratios.txt

unit:
	$(PYTHON) -m pytest -q tests

signoff: ratios
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

test: ratios unit signoff
	@echo "== pending"
	@cat signoff/pending

# Block benches at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := startup stability clkgen gain

crossings: ratios
	mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim design/crossings.toml $$bench --out build/crossings/$$bench \
	    > build/crossings/$$bench.log 2>&1 & \
	done; wait
	@for bench in $(CROSSING_BENCHES); do echo "== $$bench"; cat build/crossings/$$bench/spec/table.md; done \
	  | tee build/crossings/summary.md

clean:
	rm -rf build
