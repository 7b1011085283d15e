# Tethra

Tethra characterises semi-static Null Convention Logic threshold gates drawn at
transistor level on sky130. It runs ngspice on each gate, writes NLDM Liberty
with a statetable for the hysteresis gates and a Verilog view with specify
delays, and hands the result to sign-off. Release 1 holds the reference
inverter (inv) and the threshold gates th12, th22, th23, th33 and th34w2 at
tt_025C_1v80, ss_125C_1v60 and ff_n40C_1v95, with every keeper sized by
bisection over those three corners and tt, ss and ff at -40 C and 1.60 V,
where the go-to-null stack is weakest against the keeper. The gates'
function is checked for tt, ss and ff transistors over every temperature
from -40 to 125 C and every supply from 1.60 to 1.95 V, by the sweep of
every input change and the keeper flip probes at the corners of that range
where the keeper fights are hardest (the configurations signoff-typical,
slow-sign-off, keeper-flip, cross-tt-cold-1v60, cross-ss-cold-1v60 and
cross-ff-cold-1v60, with the skewed sf and fs corners of cross-sf-hot,
cross-fs-hot, cross-sf-cold and cross-fs-cold), while timing tables exist
only at the three sign-off corners. The kit's own sky130_fd_sc_hd__inv_2 and
sky130_fd_sc_hd__nor2_1 pass through the same bench from the kit's plain
SPICE, so that signoff's reference check holds the method against the kit's
shipped tables. The facts of the kit stand in one record,
configs/kits/sky130.toml. The cells and method items not built yet stand in
signoff/pending.

## 1 Commands

The two commands of the project are listed below. They are also its whole set-up, because `make` creates the venv in .venv on first use (`python3.11 -m venv .venv`, then `.venv/bin/pip install -e .`) and creates it again whenever pyproject.toml is newer than the venv.

| Command | Effect |
|---|---|
| `make` | creates the venv when it is missing, characterises the library at the three sign-off configurations (signoff-typical, slow-sign-off, keeper-flip), runs the sweep at the four skewed cross-check corners and the sweep and keeper flip probes at the three cold 1.60 V corners, all in one build, and writes lib/, verilog/ and reports/ (one report a configuration, and reports/keeper.md) |
| `make check` | creates the venv when it is missing, runs the tests, builds every cell afresh into build/lib with no cache, compares the rebuilt pending rows and Verilog with the committed ones, and runs `signoff run signoff/tethra.toml` whole |
| `make check SCOPE=sample` | the same on the CI sample (every cell but th23, with the two kit cells, at every corner), judged by `signoff run signoff/tethra-sample.toml` |

The variables that change the set-up are listed below. Each can be given on the command line (`make check JOBS=2`).

| Variable | Default | Use |
|---|---|---|
| SYSTEM_PYTHON | python3.11 | interpreter that creates the venv |
| PYTHON | .venv/bin/python | interpreter that runs tethra and pytest (any other value skips the venv) |
| JOBS | empty | worker count passed as `--jobs` (when empty, no `--jobs` is passed and tethra sizes its pool by its CPU affinity set) |
| CELLS | inv th12 th22 th23 th33 th34w2 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nor2_1 | cells of the build |
| SCOPE | full | `sample` makes `make check` build and judge the CI sample |
| CONFIGS | signoff-typical slow-sign-off keeper-flip | sign-off configurations, which write Liberty |
| CROSS | cross-sf-hot cross-fs-hot cross-sf-cold cross-fs-cold cross-tt-cold-1v60 cross-ss-cold-1v60 cross-ff-cold-1v60 | cross-check configurations, which write no Liberty; the three cold 1.60 V ones also size the keepers, so a build without them exits 1 |

Only a configuration with `sign_off = true` writes Liberty and Verilog. Any other configuration writes its report under its own name and keys its pending rows `config:NAME:CELL/CORNER`, so it never touches the committed views of its corner. A configuration's `name` must equal its file's name, its maximum step must lie between 1 and 50 ps, and its grid must stay within 500 fF and 5 ns (the method, section 11). A build of some cells replaces only their rows in the reports and keeps every other cell's rows.

`.ci/run` installs what is missing (section 2) and runs `make check SCOPE=sample` on a clean clone, because CI's whole time must stay within 24 minutes alone on two cores. The three runs of the return-to-NULL repair took 24.2 to 25.5 minutes alone (the three runs of the kit cells' step 28.2 to 30.1 minutes), over the 24 minutes, and that miss stands in signoff/pending (the results, section 1). It prints signoff/pending and its own run time, and it exits non-zero when any step fails. The tests read signoff/pending by its keys and fail on a row that stands for an accuracy gate itself, a named cell, arc or corner listed without its measured error, or a kit cell left out where the kit ships tables (the method, section 8). A release needs `make check` on a full build.
`signoff run signoff/tethra.toml -D libdir=lib` judges the committed libraries in place of build/lib.
`make kit-report` writes reports/kit.md and one error histogram a reference corner (reports/kit_reference_CORNER.png) from the CSV files that the last signoff run's reference check left in build/signoff/NAME/models, and `KIT_RUN="..."` names that run in the report.

Further commands print figures that the documents quote. `.venv/bin/python -m tethra capacitance CELL PIN` measures one pin's capacitance by both methods and exits 1 when they differ by more than 5 %. `.venv/bin/python -m tethra keeper CELL` runs (or takes from the cache) the cell's sessions at the six keeper flip configurations and prints the keeper widths that the bisection chooses, and `--write` writes them into cells/CELL.sp. `.venv/bin/python bench/max_step.py CELL --config NAME` compares delays and slews at several maximum transient steps with a 1 ps step, and `.venv/bin/python bench/keeper_length.py CELL --report reports/keeper_length_CELL.md` bisects the keepers at several lengths and writes the length study of one cell. `.venv/bin/python bench/point_start.py th34w2 --config slow-sign-off` times the first table round of a session started the old way (walk from NULL, vectors kept) against the forced start with cleared plots and prints their ratio, peak memory and largest delay and slew difference. `.venv/bin/python bench/history.py --jobs 2 --report FILE` measures the history effect (delay from an operating point in the held state less the forced start) on every arc of every hysteresis gate at the three sign-off corners, with its charge-sharing hand check. `.venv/bin/python bench/liberty_change.py --old DIR --new DIR --markdown` prints the largest change of every arc's tables between two Liberty trees. `.venv/bin/python bench/screening.py th34w2 --config signoff-typical --pin A --edge rise` runs every side state of one arc over the whole grid and its cell centres and exits 1 where the screened tables differ from the full ones. `.venv/bin/python bench/session_cost.py th22 --resets 20` times rounds of `alterparam` and `reset` in an open session. `.venv/bin/python bench/kit_extracted.py --sample 3x3` characterises the kit cells on the netlist that `signoff extract` writes and prints its medians against the kit's tables beside those of the committed Liberty of the plain netlist, as a figure from which no Liberty is written. `tethra build` exits 0 when every cell ran, 1 after a run failure, a keeper width that differs from its netlist by more than 0.01 um, a keeper confirmation probe that contradicts its bracket, or a sign-off build of a keeper gate that lacks one of the six keeper flip configurations, and 2 after an input error (a netlist that does not parse or a device outside the kit's model bins) or a user error such as an unknown cell or configuration. An input or user error ends in one line before any session runs and before any view, report or pending row is touched. `--skip-keeper-check` builds keeper gates without every keeper flip configuration and prints the skipped check on its own line. `make fault-lib` passes it for the widened-keeper fault, which rebuilds th22 at one corner, and `make` and `make check` never do.

## 2 Tools

The tools the project needs are listed below with where each comes from. signoff is one of them, and only a last line of SIGNOFF PASS is signed off.

| Tool | Source | Use |
|---|---|---|
| ngspice 45 | the machine | every measurement, one session per cell and corner |
| signoff | the machine | the project's sign-off |
| OpenSTA (`sta`) and Yosys | the machine | read the Liberty inside signoff's liberty check |
| sky130A in `$PDK_ROOT` | the machine | device models (libs.tech/combined), the kit Liberty header and tables, and the kit cells' SPICE and LEF, as configs/kits/sky130.toml names them |
| GNU Make and Git | Debian (make, git) | the commands of section 1 and the comparison with the committed views |
| Icarus Verilog | Debian (iverilog) | runs the Verilog views in the tests |
| GNU patch | Debian (patch) | applies the planted faults in the tests and in signoff's fault runs |
| Python 3.11 with its venv module | Debian (python3.11, python3.11-venv) | creates the venv |
| numpy, scipy, lmfit, liberty-parser, jinja2, matplotlib and pytest | PyPI, pinned in pyproject.toml | installed into the venv by `make` |

`.ci/run` installs through apt-get every Debian package of the table that is missing, after one `apt-get update`. It stops with one line naming the tool when ngspice 45, sta, yosys, signoff or `$PDK_ROOT/sky130A` is absent, because those come with the machine and not from Debian. The run reads nothing from HOME, so an empty HOME is enough.

Debian 13 serves no python3.11 (its own Python is 3.13), and pyproject.toml requires 3.11. `.ci/run` therefore uses the Debian 12 build of python3.11 and python3.11-venv that the machine image carries in /usr/bin, and falls back to the first python3.11 on PATH that has the venv module. apt-get is asked for python3.11 only when neither is found, and on Debian 13 the run then stops with one line saying that Debian does not serve it.

Every Python package named for the project is served by PyPI here, so none was replaced.

## 3 Layout

The folders of the repository are listed below.

| Path | Holds |
|---|---|
| cells/ | one transistor netlist a cell, each device size with its reason |
| configs/ | the named configurations (three sign-off, seven cross-check) with their corner roles, and configs/kits/, the kit record |
| templates/spice, templates/liberty, templates/verilog | deck and view templates |
| tethra/ | the package |
| lib/CORNER/CELL.lib, verilog/, reports/ | generated views and reports, committed with their generator named |
| signoff/ | tethra.toml, the locked tethra.limits.toml, pending |
| tests/ | pytest files, cases/ (inputs the project writes), fixtures/ (files taken from elsewhere), faults/ (patches of planted bugs) |
| bench/ | timing benchmarks |
| doc/ | method.rst, results.rst, design_review.rst |
