PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

KLAYOUT ?= klayout

.PHONY: all ratios layout snapshot unit test signoff clean

# Whole circuit at typical: gain and self-test figures
all: ratios
	$(SIGNOFF) sim signoff/ermot.toml gain --corner typical --samples 0
	$(SIGNOFF) sim signoff/ermot.toml selftest --corner typical --samples 0

ratios: benches/ratios.inc

benches/ratios.inc: design/ratios.py
	mkdir -p build
	$(PYTHON) design/ratios.py --spice $@ > build/ratios.txt

# Drawn core, from the kit's PCells
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/core.py

snapshot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/snapshot.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: ratios layout
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

test: ratios unit signoff
	@echo "== pending"
	@cat signoff/pending

clean:
	rm -rf build
