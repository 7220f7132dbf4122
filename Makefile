SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sweep test pytest signoff cases layout reference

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
	$(PYTHON) tests/cases/make_trim_cases.py

# outside CI: CPU time of the osc run at tt of commit 7f8134f, rerun alone, which CI's CPU time is budgeted against
reference:
	$(PYTHON) tools/reference.py --signoff $(SIGNOFF) --klayout-python $(KLAYOUT_PYTHON)

# records of runs too long for CI; each runs signoff sim and writes its summary under records/

RECORD_JOBS ?= 3
RECORD_CORNERS ?= tt,slow_cold,fast_hot
SPREAD_SAMPLES ?= 200
TRIM_SAMPLES ?= 150
TRIM_RUN ?= build/signoff/record_trim
TRIM_RECORD ?= records/trim
TRIM_NOTE ?=

# the commit, changed files and date are taken before the run starts, and the summary is
# written even where signoff sim fails, so the record says what failed; make still fails then
define record
	@mkdir -p build/signoff; commit=$$(git rev-parse --short HEAD); changed=$$(git diff --name-only HEAD | xargs); \
	date=$$(date -u '+%Y-%m-%d %H:%M UTC'); status=0; \
	$(2) > $(3).log 2>&1 || status=$$?; cat $(3).log; \
	$(PYTHON) -m azotick.records $(1) $(3) $(4) --log $(3).log --target $@ --command "$(2)" --commit "$$commit" \
		--changed "$$changed" --date "$$date" --status $$status || exit 1; exit $$status
endef

.PHONY: record-spread record-trim record-supply

record-spread: layout
	$(call record,spread,$(SIGNOFF) sim signoff/azotick.toml osc --corner tt --samples $(SPREAD_SAMPLES) --at temp=27 -j $(RECORD_JOBS) --out build/signoff/record_spread,build/signoff/record_spread,--samples $(SPREAD_SAMPLES) --out records/spread)

record-trim: layout
	$(call record,trim,$(SIGNOFF) sim signoff/azotick.toml trim --corner tt --samples $(TRIM_SAMPLES) -j $(RECORD_JOBS) --out $(TRIM_RUN),$(TRIM_RUN),--samples $(TRIM_SAMPLES) --out $(TRIM_RECORD) --note "$(TRIM_NOTE)")

record-supply: layout
	$(call record,supply,AZOTICK_EVERY_SUPPLY=1 $(SIGNOFF) sim signoff/azotick.toml supply --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) --out build/signoff/record_supply,build/signoff/record_supply,--corners $(RECORD_CORNERS) --out records/supply)
