SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sweep test pytest signoff cases layout

all: sweep

# model bench at each corner, then the model over 1 C steps and over the supply range
sweep: layout
	$(PYTHON) -m azotick.sweep

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	$(KLAYOUT_PYTHON) layout/core.py

signoff: layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

cases:
	$(PYTHON) tests/cases/make_cases.py
