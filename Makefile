SHELL := /bin/bash
# howrip: supply-ripple detector macro on IHP SG13G2.
#   make bench   the main function bench at the typical corner (schematic)
#   make test    the measurement tests, then `signoff run` whole on every configuration
#   make sim B=NAME C=CORNER   one bench at one corner while working
#   make layout  the drawn core (build/layout/core.gds) and its schematic in one file
# signoff, ngspice and the IHP SG13G2 kit ($PDK_ROOT) are tools of the machine.

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
B ?= sweep
C ?= tt

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_BLOCKS := spice/rect.spice spice/bias.spice spice/ota.spice spice/fb.spice spice/core.spice

.PHONY: bench test pytest signoff sim deps clean layout plot

bench:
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

sim:
	signoff sim signoff/howrip.toml $(B) --corner $(C)

layout: build/core.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/core.py

build/core.spice: $(CORE_BLOCKS)
	@mkdir -p build
	cat $(CORE_BLOCKS) > $@

plot: layout
	klayout -zz -r layout/plot.py

clean:
	rm -rf build
