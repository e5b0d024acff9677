# ==============================================================================
# Makefile : build, test and sign off tahlib from source
# ==============================================================================
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build gds netlists test signoff cases clean

all: build signoff

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# The kit's klayout and numpy are reused from the system Python when present.
$(VENV)/ready: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Layouts and schematics
# ------------------------------------------------------------------------------
build: netlists gds

gds: $(VENV)/ready
	$(PYTHON) -m tahlib build all

netlists: $(VENV)/ready
	$(PYTHON) netlists/generate.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Own probe cases, run outside CI
cases: build/cases/models_ff.spice build/cases/models_ss.spice
	@for deck in tests/cases/*/*.sp; do \
	  out=$$(ngspice -b $$deck 2>&1); \
	  echo "$$out" | grep -E '^(ff|ss),' || { echo "$$deck: no result"; exit 1; }; \
	  if echo "$$out" | grep -q -i error; then echo "$$deck: ngspice error"; exit 1; fi; \
	done

build/cases/models_%.spice:
	mkdir -p $(dir $@)
	printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n' "$(PDK_ROOT)" $* > $@

clean:
	rm -rf build
