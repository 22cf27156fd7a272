# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the kansrd macro
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test pytest signoff pending clean

all: build signoff

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
build:
	$(PYTHON) -m compileall -q kansrd

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
