SHELL := /bin/bash

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
B ?= sweep
C ?= tt

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN_BLOCKS := cpl cpl_io ladder cmp
CORE_BLOCKS := spice/rect.spice spice/bias.spice spice/ota.spice spice/fb.spice spice/core.spice

.PHONY: bench test pytest signoff sim deps clean layout plot mismatch crossings results records logic flow datasheet

bench: layout
	signoff sim signoff/howrip.toml sweep --corner tt

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

pytest: deps
	$(PYTHON) -m pytest -q tests

# The macro's configuration is the long one: it starts first, and the drawn blocks' own
# configurations run beside it at a lower priority, on the cores its benches leave idle.
MAIN_CONFIG := signoff/howrip.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
signoff: layout
	@mkdir -p build; \
	signoff run $(MAIN_CONFIG) > build/signoff-howrip.log 2>&1 & main=$$!; \
	status=0; \
	for c in $(BLOCK_CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  nice -n 10 signoff run $$c > build/signoff-$$n.log 2>&1 || status=1; \
	  echo "== signoff run $$c"; cat build/signoff-$$n.log; \
	done; \
	wait $$main || status=1; \
	echo "== signoff run $(MAIN_CONFIG)"; cat build/signoff-howrip.log; \
	for c in $(CONFIGS); do \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq 'SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

test: pytest
	@mkdir -p build
	@$(MAKE) --no-print-directory signoff

sim: layout
	signoff sim signoff/howrip.toml $(B) --corner $(C)

logic:
	@mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

flow:
	flow/run.sh build/flow

# records outside CI
MISMATCH := build/mismatch
mismatch: layout
	signoff sim records/mismatch.toml trim --samples 30 --out $(MISMATCH)/trim; \
	signoff sim records/mismatch.toml sweep --samples 30 --out $(MISMATCH)/sweep; \
	samples=$$($(PYTHON) scripts/mismatch.py extremes $(MISMATCH)) || exit 1; \
	for k in $$samples; do \
	  HOWRIP_SAMPLE=$$k signoff sim records/mismatch.toml production --corner tt \
	    --out $(MISMATCH)/production_$$k; \
	done; \
	$(PYTHON) scripts/mismatch.py write $(MISMATCH) doc/mismatch.md

crossings:
	signoff run crossings/crossings.toml | tee build/crossings.log
	$(PYTHON) scripts/crossings.py build/signoff/crossings/spec/values.csv doc/crossings.md

records: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	for c in tt slow fast; do \
	  signoff sim records/records.toml records --corner $$c --out build/records/$$c || exit 1; \
	done
	$(PYTHON) scripts/records.py build/records build/signoff/howrip/spec/values.csv "$(RUN)" "$(HF_RUN)"

datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/howrip/spec "$(RUN)"

RUN ?= the sign-off run of commit $(shell git rev-parse --short HEAD)
HF_RUN ?= $(RUN)
results:
	$(PYTHON) scripts/results.py build/signoff/howrip/spec/values.csv README.md "$(RUN)"

layout: build/core.spice build/howrip.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/cpl.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/cpl_io.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/ladder.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/cmp.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/howrip.py

build/core.spice: $(CORE_BLOCKS)
	@mkdir -p build
	cat $(CORE_BLOCKS) > $@

# the delivered cell with every block it holds
MACRO_BLOCKS := $(CORE_BLOCKS) spice/cpl.spice spice/cpl_io.spice spice/ladder.spice spice/cmp.spice \
  spice/corechan.spice spice/iochan.spice
build/howrip.spice: $(MACRO_BLOCKS) spice/howrip.spice
	@mkdir -p build
	cat $(MACRO_BLOCKS) spice/howrip.spice > $@

plot: layout
	klayout -zz -r layout/plot.py
	for b in $(DRAWN_BLOCKS); do \
	  GDS=build/layout/$$b.gds PNG=doc/$$b-layout.png WIDTH=700 klayout -zz -r layout/plot.py || exit 1; \
	done
	GDS=build/layout/howrip.gds PNG=doc/macro-layout.png LABELS=build/layout/howrip_blocks.txt \
	  WIDTH=1800 LABEL_SIZE=10 klayout -zz -r layout/plot.py

clean:
	rm -rf build
