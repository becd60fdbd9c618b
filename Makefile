PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

KLAYOUT ?= klayout

.PHONY: all ratios rtl sweep layout core-netlist snapshot flow unit test signoff crossings selftest-cases selftest-seeds model model-corners plots clean

# Whole circuit at typical: the gain and self-test records side by side, with the CPU time of each
# printed every minute while they run
all: ratios rtl core-netlist
	@mkdir -p build
	@$(SIGNOFF) sim signoff/ermot.toml gain --corner typical --samples 0 --at temp=27 --out build/main/gain \
	  > build/main.gain.log 2>&1 & gain=$$!; \
	$(SIGNOFF) sim signoff/ermot.toml selftest --corner typical --samples 0 --out build/main/selftest \
	  > build/main.selftest.log 2>&1 & selftest=$$!; \
	sleep 5; tools/watch.sh $$selftest build/main 60 & \
	wait $$gain; gain_status=$$?; wait $$selftest; selftest_status=$$?; \
	cat build/main.gain.log build/main.selftest.log; \
	[ $$gain_status = 0 ] && [ $$selftest_status = 0 ]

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

# Drawn core, from the kit's PCells
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/core.py

# The drawn core as the whole circuit simulates it: extracted by signoff (Magic, capacitance
# only), then its parallel fingers merged and its shorted dummy units dropped (layout/reduce.py)
core-netlist: build/extracted/core_reduced.spice

build/extracted/core_reduced.spice: build/layout/core.gds layout/reduce.py design/extract.toml
	$(SIGNOFF) extract design/extract.toml core
	$(PYTHON) layout/reduce.py build/extracted/core.spice $@

snapshot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/snapshot.py

# Self-test controller through the kit's stock OpenROAD flow on two cores, timed at slow and fast
flow:
	sh flow/run.sh

unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so the core's short list fills the cores the whole
# circuit leaves idle; each log is printed once both have ended.
signoff: ratios rtl core-netlist
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/$$name.signoff.rc; \
	  ( $(SIGNOFF) run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== $$config"; cat build/$$name.signoff.log; \
	  [ "$$(cat build/$$name.signoff.rc 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# Total CPU time of the unit tests and both sign-off runs, children included
test: ratios rtl core-netlist
	@mkdir -p build
	@/usr/bin/time -f "%U %S" -o build/test.cpu $(MAKE) --no-print-directory unit signoff; \
	status=$$?; echo "== pending"; cat signoff/pending; \
	awk '/^[0-9.]+ [0-9.]+$$/ {printf "CPU time of make test: %.1f CPU-min\n", ($$1 + $$2) / 60; read = 1} \
	  END {if (!read) print "CPU time of make test: not read from build/test.cpu"}' build/test.cpu; exit $$status

# Self-test cases of the design review, outside CI: TEST set in power-down, TEST entry at three more
# clock phases and a DC error at the sense point, five whole self-test records at typical, about
# 30 CPU-min each
selftest-cases: ratios rtl core-netlist
	$(SIGNOFF) sim design/selftest_cases.toml selftest_entry selftest_dc --out build/selftest_cases

# Self-test at typical for ten mismatch samples drawn apart from the sign-off's, outside CI
selftest-seeds: ratios rtl core-netlist
	$(SIGNOFF) sim signoff/ermot.toml selftest --corner typical --samples 10 --seed 2 --out build/selftest_seeds

# Block benches at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := startup stability clkgen comparator gain

crossings: ratios rtl core-netlist
	mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim design/crossings.toml $$bench --out build/crossings/$$bench \
	    > build/crossings/$$bench.log 2>&1 & \
	done; wait
	@for bench in $(CROSSING_BENCHES); do echo "== $$bench"; cat build/crossings/$$bench/spec/table.md; done \
	  | tee build/crossings/summary.md

# Real-number model alone at typical, no ngspice
model:
	$(PYTHON) model/bench.py --model-only model/corners/typical.svh

# Datasheet plots from three transistor records at typical and the model, outside CI, about
# 30 minutes on three cores
plots: ratios rtl core-netlist
	$(SIGNOFF) sim design/plots.toml selftest_waves wakeup gain --corner typical --out build/plots
	$(PYTHON) design/plots.py --run build/plots

# The model's OTA parameters at each corner, from the block benches on signoff's header and netlist
MODEL_CORNERS := typical slow fast

model-corners:
	@mkdir -p build
	@for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim signoff/ermot.toml stability --corner $$corner --out build/corners/$$corner/signoff \
	    > build/corners.$$corner.log 2>&1 && \
	  $(PYTHON) model/corner_params.py --from-run build/corners/$$corner/signoff/spec/stability/$$corner \
	    --work build/corners/$$corner --out model/corners/$$corner.svh \
	    --command "make model-corners (model/corner_params.py at $$corner)" || exit 1; \
	done

clean:
	rm -rf build
