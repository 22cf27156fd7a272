# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the kansrd macro
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

BLOCKS  := benches/blocks/blocks.toml
RECORD_CORNER ?= tt

.PHONY: all build test pytest signoff pending clean blocks cpu-probe long-burst

all: build signoff

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
build:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m compileall -q kansrd

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout

layout:
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -n sg13g2 -zz -r layout/detector_core.py

# ----------------------------------------------------------------------------
# Records outside CI, kept whether they pass or fail
# ----------------------------------------------------------------------------
define record
	mkdir -p build; status=0; \
	$(SIGNOFF) sim $(BLOCKS) $(2) --corner $(RECORD_CORNER) --out build/record_$(2) > build/record_$(2).out 2>&1 || status=$$?; \
	cat build/record_$(2).out; \
	$(PYTHON) -m kansrd.record $(1) build/record_$(2)/spec/$(2)/$(RECORD_CORNER)/command.log $$status $(3) \
	  --summary build/record_$(2).out
endef

blocks:
	$(call record,blocks,loopgain,doc/records/blocks_$(RECORD_CORNER).txt)

cpu-probe:
	$(call record,cpu-probe,cost,doc/records/cpu_probe_$(RECORD_CORNER).txt)

long-burst:
	$(call record,long-burst,longburst,doc/records/long_burst_$(RECORD_CORNER).txt)

clean:
	rm -rf build
