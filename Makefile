# ----------------------------------------------------------------------------
# Makefile: characterise, test and sign off the Tethra library
# ----------------------------------------------------------------------------
VENV          ?= .venv
SYSTEM_PYTHON ?= python3.11
PYTHON        ?= $(VENV)/bin/python
CELLS         ?= inv th22
CONFIG        ?= signoff-typical
JOBS          ?=
SIGNOFF       ?= signoff

# An empty JOBS passes no --jobs, so tethra's own default worker count applies.
JOBS_OPTION := $(if $(strip $(JOBS)),--jobs $(JOBS))

# The venv is made only for its own interpreter. A caller that names another
# PYTHON brings its own packages.
VENV_STAMP := $(VENV)/tethra.stamp
SETUP      := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV_STAMP))

.PHONY: all lib check test build-check pending-check signoff clean

# characterise at signoff-typical into lib/, verilog/ and reports/
all: lib

lib: $(SETUP)
	$(PYTHON) -m tethra build $(CELLS) --config $(CONFIG) $(JOBS_OPTION) \
	    --lib lib --verilog verilog --pending signoff/pending \
	    --summary build/summary/$(CONFIG).json --report reports/$(CONFIG).md

# tests, a fresh uncached build into build/lib, and sign-off as a whole
check: test build-check pending-check signoff

test: $(SETUP)
	$(PYTHON) -m pytest -q

build-check: $(SETUP)
	rm -rf build/lib build/cache build/runs
	$(PYTHON) -m tethra build $(CELLS) --config $(CONFIG) $(JOBS_OPTION) --no-cache \
	    --lib build/lib --verilog verilog --pending signoff/pending \
	    --summary build/summary/$(CONFIG).json --report build/reports/$(CONFIG).md

# the rebuilt pending rows and Verilog views must equal the committed ones
pending-check:
	git diff --exit-code -- signoff/pending verilog

signoff:
	$(SIGNOFF) run signoff/tethra.toml

# venv with the pinned packages, remade when pyproject.toml changes
$(VENV_STAMP): pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check -e .
	touch $@

clean:
	rm -rf build
