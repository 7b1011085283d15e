# ----------------------------------------------------------------------------
# Makefile: characterise, test and sign off the Tethra library
# ----------------------------------------------------------------------------
VENV          ?= .venv
SYSTEM_PYTHON ?= python3.11
PYTHON        ?= $(VENV)/bin/python
KIT_CELLS     := sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_1
CELLS         ?= inv th12 th22 th23 th33 th34w2 $(KIT_CELLS)
CONFIGS       ?= signoff-typical slow-sign-off keeper-flip
CROSS         ?= cross-sf-hot cross-fs-hot cross-sf-cold cross-fs-cold \
                 cross-tt-cold-1v60 cross-ss-cold-1v60 cross-ff-cold-1v60
JOBS          ?=
SIGNOFF       ?= signoff

# every configuration goes into one build, so that the keeper widths of the
# six flip corners are combined and checked against the netlists
CONFIG_OPTIONS := $(foreach name,$(CONFIGS) $(CROSS),--config $(name))

# SCOPE=sample checks the CI sample (every cell but th23, with the kit
# cells) with its own sign-off configuration; the default checks the whole
# library
SCOPE         ?= full
SAMPLE_CELLS  := inv th12 th22 th33 th34w2 $(KIT_CELLS)
CHECK_CELLS   := $(if $(filter sample,$(SCOPE)),$(SAMPLE_CELLS),$(CELLS))
SIGNOFF_FILE  := $(if $(filter sample,$(SCOPE)),signoff/tethra-sample.toml,signoff/tethra.toml)

# An empty JOBS passes no --jobs, so tethra's own default worker count applies.
JOBS_OPTION := $(if $(strip $(JOBS)),--jobs $(JOBS))

# The venv is made only for its own interpreter. A caller that names another
# PYTHON brings its own packages.
VENV_STAMP := $(VENV)/tethra.stamp
SETUP      := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV_STAMP))

.PHONY: all lib check test build-check pending-check signoff kit-report fault-lib clean

# characterise at the three sign-off corners into lib/, verilog/ and reports/
all: lib

lib: $(SETUP)
	$(PYTHON) -m tethra build $(CELLS) $(CONFIG_OPTIONS) $(JOBS_OPTION) \
	    --lib lib --verilog verilog --pending signoff/pending \
	    --summary build/summary --reports reports

# tests, a fresh uncached build into build/lib, and sign-off as a whole
check: test build-check pending-check signoff

test: $(SETUP)
	$(PYTHON) -m pytest -q

build-check: $(SETUP)
	rm -rf build/lib build/cache build/runs
	$(PYTHON) -m tethra build $(CHECK_CELLS) $(CONFIG_OPTIONS) $(JOBS_OPTION) --no-cache \
	    --lib build/lib --verilog verilog --pending signoff/pending \
	    --summary build/summary --reports build/reports

# the rebuilt pending rows and Verilog views must equal the committed ones
pending-check:
	git diff --exit-code -- signoff/pending verilog

signoff:
	$(SIGNOFF) run $(SIGNOFF_FILE)

# kit cells against the kit's shipped tables, from the last signoff run's
# reference check: reports/kit.md and one histogram a reference corner
KIT_RUN ?= signoff run $(SIGNOFF_FILE)
kit-report: $(SETUP)
	$(PYTHON) -m tethra kit-report build/signoff/$(basename $(notdir $(SIGNOFF_FILE)))/models/reference.*.csv \
	    --report reports/kit.md --figures reports --run "$(KIT_RUN)"

# rebuild of a planted fault in signoff's copy: views of the named cells and
# configurations only, into build/lib, leaving the other corners' files alone.
# The widened-keeper fault rebuilds th22 at its binding corner alone, so the
# keeper check of the flip corners is skipped there, and says so.
fault-lib: $(SETUP)
	$(PYTHON) -m tethra build $(CELLS) $(CONFIG_OPTIONS) $(JOBS_OPTION) \
	    --lib build/lib --build build/fault --skip-keeper-check

# venv with the pinned packages, remade when pyproject.toml changes
$(VENV_STAMP): pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check -e .
	touch $@

clean:
	rm -rf build
