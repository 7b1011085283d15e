# Tethra

Tethra characterises semi-static Null Convention Logic threshold gates drawn at
transistor level on sky130. It runs ngspice on each gate, writes NLDM Liberty
with a statetable for the hysteresis gates and a Verilog view with specify
delays, and hands the result to sign-off. Release 1 holds the reference
inverter (inv) and th22 at tt_025C_1v80; the cells, corners and method items not
built yet stand in signoff/pending.

## 1 Commands

The two commands of the project are listed below.

| Command | Effect |
|---|---|
| `make` | characterises the library at signoff-typical and writes lib/, verilog/ and reports/ |
| `make check` | runs the tests, builds both cells afresh into build/lib with no cache, compares the rebuilt pending rows and Verilog with the committed ones, and runs `signoff run signoff/tethra.toml` whole |

`make` and `make check` expect a venv in .venv (`python3.11 -m venv .venv && .venv/bin/pip install -e .`).
`.ci/run` makes that venv, checks the tools and runs `make check` on a clean clone.
`signoff run signoff/tethra.toml -D libdir=lib` judges the committed libraries in place of build/lib.

## 2 Tools

The tools the project needs are listed below. None is installed by the project except the Python packages.

| Tool | Use |
|---|---|
| ngspice 45 | every measurement, one session per cell and corner |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| OpenSTA (`sta`) and Yosys | read the Liberty inside signoff's liberty check |
| Icarus Verilog | runs the Verilog views in the tests |
| sky130A in `$PDK_ROOT` | device models (libs.tech/combined) and the kit Liberty header |
| Python 3.11 | numpy, scipy, lmfit, liberty-parser, jinja2, matplotlib and pytest, pinned in pyproject.toml |

Every Python package named for the project is served by PyPI here, so none was replaced.

## 3 Layout

The folders of the repository are listed below.

| Path | Holds |
|---|---|
| cells/ | one transistor netlist a cell, each device size with its reason |
| configs/ | the named configurations (signoff-typical) |
| templates/spice, templates/liberty, templates/verilog | deck and view templates |
| tethra/ | the package |
| lib/CORNER/CELL.lib, verilog/, reports/ | generated views and reports, committed with their generator named |
| signoff/ | tethra.toml, the locked tethra.limits.toml, pending |
| tests/ | pytest files, cases/ (inputs the project writes), fixtures/ (files taken from elsewhere) |
| bench/ | timing benchmarks |
| doc/ | method.rst, results.rst, design_review.rst |
