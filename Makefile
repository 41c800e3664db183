SHELL := /bin/bash

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
B ?= sweep
C ?= tt

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_BLOCKS := spice/rect.spice spice/bias.spice spice/ota.spice spice/fb.spice spice/core.spice

.PHONY: bench test pytest signoff sim deps clean layout plot mismatch crossings results records logic flow datasheet

bench: layout
	signoff sim signoff/howrip.toml sweep --corner tt

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  rc=$${PIPESTATUS[0]}; [ $$rc -eq 0 ] || exit $$rc; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq 'SIGNOFF (PASS|OPEN)' || exit 1; \
	done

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

layout: build/core.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/cmp.py

build/core.spice: $(CORE_BLOCKS)
	@mkdir -p build
	cat $(CORE_BLOCKS) > $@

plot: layout
	klayout -zz -r layout/plot.py

clean:
	rm -rf build
