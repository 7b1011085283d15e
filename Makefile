# ----------------------------------------------------------------------------
# Makefile: characterise, test and sign off the Tethra library
# ----------------------------------------------------------------------------
PYTHON  ?= .venv/bin/python
CELLS   ?= inv th22
CONFIG  ?= signoff-typical
JOBS    ?= $(shell nproc)
SIGNOFF ?= signoff

.PHONY: all lib check test build-check pending-check signoff clean

# characterise at signoff-typical into lib/, verilog/ and reports/
all: lib

lib:
	$(PYTHON) -m tethra build $(CELLS) --config $(CONFIG) --jobs $(JOBS) \
	    --lib lib --verilog verilog --pending signoff/pending \
	    --summary build/summary/$(CONFIG).json --report reports/$(CONFIG).md

# tests, a fresh uncached build into build/lib, and sign-off as a whole
check: test build-check pending-check signoff

test:
	$(PYTHON) -m pytest -q

build-check:
	rm -rf build/lib build/cache build/runs
	$(PYTHON) -m tethra build $(CELLS) --config $(CONFIG) --jobs $(JOBS) --no-cache \
	    --lib build/lib --verilog verilog --pending signoff/pending \
	    --summary build/summary/$(CONFIG).json --report build/reports/$(CONFIG).md

# the rebuilt pending rows and Verilog views must equal the committed ones
pending-check:
	git diff --exit-code -- signoff/pending verilog

signoff:
	$(SIGNOFF) run signoff/tethra.toml

clean:
	rm -rf build
