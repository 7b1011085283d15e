Tethra design review table
==========================

This table follows every finding made on review of the Tethra plan, under the
identifiers of the plan's own review (DR), of the review of the release-1
changes to the simulation flow (PR), of the second review of the plan (SR), of
the review of what release step 1 landed (RR), of the review of the plan's
changes after release step 1 (CR), of the faults found while the RR
repairs were built (RF), of the review of the keeper plan (KR), of the
session-cost findings of the review after release step 2 (PS), of the
review of the forced start (FS), of the review of release steps 2a and 2b
(RV) and of the faults found while the kit cells were built (KC). In this table "the method" is the Tethra
characterisation method and "the results page" is Tethra results.
Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. A row whose part comes in a later release
says so, and its item stands in signoff/pending.

1 Findings on the plan
----------------------

The findings of the plan's review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR-1
     - A hold test by transient cannot fail. A th22 with no keeper held clean
       levels after 50 ns while its DC point in A=1, B=0 puts Z at 1.58 V.
     - serious
     - Hold is judged by one ``op`` in every held state with ``.nodeset`` of n
       at the rail it holds, set through a parameter with ``alterparam`` and
       ``reset`` (the method, section 10).
     - tests/test_keeper_runs.py::test_no_keeper_fails_dc_hold_where_a_microsecond_holds
       (the th22 with no keeper fails in both Z = 0 states at ss_125C_1v60
       while a 1 us transient in A=1, B=0 keeps Z within its band) and
       ::test_drawn_keeper_holds_every_state;
       tests/test_build.py::test_no_keeper_cell_is_left_out_at_the_hold_corner;
       reports/keeper.md.
   * - DR-2
     - The drift command exits 0 on a changed netlist or ngspice version.
     - serious
     - Only model, option and corner explain drift (see SR-1 for the stricter
       rule). The drift command comes in release step 6 and is not built.
     - Not built. Row plan:drift:report.
   * - DR-3
     - One measured miss stops the build and no other cell is written.
     - serious
     - Run failures and measured misses are kept apart. A miss leaves the cell
       or arc out, writes its pending row and lets the build go on.
     - tests/test_build.py::test_cell_with_no_crossing_is_left_out_and_the_other_written
       (th22 with no output pull-up, inv written).
   * - DR-4
     - One Liberty file a corner makes a CI sample differ from the committed file.
     - serious
     - One file a cell and corner (lib/tt_025C_1v80/inv.lib, th22.lib), lib
       globs with a ``libdir`` variable in signoff/tethra.toml. The sample
       variant is not built because the whole build fits CI.
     - tests/test_liberty.py (one cell a file); signoff [[rebuilt]] in make check.
   * - DR-5
     - Hand checks on a mean of edges cannot catch a factor of 2 or a swapped edge.
     - serious
     - Per-edge checks. The effort model comes in release step 4 and is not built.
     - Not built. Row plan:effort:hand-checks.
   * - DR-6
     - ``abc -liberty`` crashes on libraries with no buffer.
     - serious
     - Map with ``abc -g`` and a techmap. Paths come in release step 5 and are
       not built.
     - Not built. Rows plan:paths:completion-tree and plan:paths:yosys-every-liberty.
   * - DR-7
     - The effort model misses 5 % or 2 ps over the whole grid.
     - serious
     - The domain ends at the inverter's FO4 slew. Not built (release step 4).
     - Not built. Row plan:effort:model.
   * - DR-8
     - The table budget came from an inverter, and th34w2 alone ran 20 min a corner.
     - serious
     - Each step records the session times in the results page. The maximum
       step had to be 3 ps, not 20 ps (see PR-4 and the method, section 3),
       so a point costs more than the plan assumed. It was measured again on
       inv and th22 at the keeper corners and is 3 ps at every sign-off
       corner, set per configuration. Side states are screened at five grid
       points (the method, section 7).
     - Results page, section 1 (session seconds of every cell and corner,
       points saved by screening, .ci/run on two cores);
       tests/test_screening.py.
   * - DR-9
     - Two capacitance methods that measure different things differ by 15 to 22 %.
     - serious
     - The second method measures the same charge from a real driver's supply.
     - tests/test_capacitance.py::test_second_method_agrees_within_five_percent
       (th22 pin A, 1.4 % rising, 2.8 % falling in this release's run).
   * - DR-10
     - A table still missing after refinement stayed in the Liberty.
     - minor
     - An arc that still misses is left out and listed with its error.
     - tests/test_refine.py::test_table_that_four_values_cannot_meet_still_misfits
       (refinement level); tests/test_build.py::test_arc_left_out_keeps_the_cell_and_its_other_arcs
       (a whole th22 build on real session records, with one arc's table made
       to miss by the test). No real table of inv or th22 misses after
       refinement, so the leaving out has not run on a miss that the cell
       itself produced.
   * - DR-11
     - One session per job kind loads the models four times a cell and corner.
     - minor
     - One session a cell and corner, kept open in pipe mode for refinement.
     - tests/test_decks.py::test_one_model_load_per_cell_and_corner,
       tests/test_ngspice_session.py (later rounds may not load models),
       tests/test_build.py (one run folder a cell).
   * - DR-12
     - The sweep's step bound is shorter than the covering walk.
     - minor
     - The walk and its length come from the gate model.
     - tests/test_gates.py (54 steps for th33, 133 for th34w2, with coverage);
       tests/test_sweeps.py (the sweeps of th12, th23, th33 and th34w2 run 8,
       46, 54 and 133 steps at tt_025C_1v80, each with its own verdict, and a
       th33 whose set block misses input C fails); the sweeps of the CI build
       at the three sign-off and four cross-check corners.

2 Findings on this release's changes
------------------------------------

The changes of this release (refinement rounds, pending rows written by the
build, a 3 ps step, a cache key over the loaded section only, slowest side
state per point, capacitance per side state) were reviewed before they were
built. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - PR-1
     - Refinement in a second ngspice process loads the models again. inv
       misses 11 cell centres on the thesis grid, so even inv needed two loads,
       and the DR-11 count of ``.lib`` lines in one deck cannot see it.
     - serious
     - The session deck stays open in pipe mode and refinement rounds are sent
       to the same process. A later round that holds ``.lib``, ``.include``,
       ``source``, ``reset`` or ``quit`` is refused.
     - tests/test_ngspice_session.py; tests/test_build.py (one run folder a cell).
   * - PR-2
     - An output not settled at the end of the bench's own window became a
       measured miss, so a time-out could stand as a pending row.
     - serious
     - It is a run failure (tables.PointFailure), and the build exits non-zero.
     - tests/test_tables.py::test_missing_crossing_is_a_miss_and_unsettled_output_a_run_failure
       (table level). A whole build with a short window is not run by a test.
   * - PR-3
     - Adding both the slew and the load value of a missing centre spent the
       load quota on inv, whose misses are all along slew.
     - minor
     - The axis is chosen by a one-dimensional check at the cell's edge
       midpoints. Candidates are ranked by their miss over half the bound.
     - tests/test_refine.py::test_curved_data_is_met_by_added_slews_only; the build
       of this release added three slews and no load to inv.
   * - PR-4
     - The 3 ps step was chosen at tt. At ff_n40C_1v95 on a 1.4 fF load the
       3 ps step moved a fall transition by 0.298 ps, at the 0.3 ps criterion.
     - minor
     - The step is measured again at ff_n40C_1v95 before that corner is built.
     - Not built. Row plan:tables:max-step-ff.
   * - PR-5
     - A centre within 0.01 ps of the refinement threshold decides whether an
       axis value exists, so a rebuild could change a table's shape.
     - minor
     - None. The same ngspice and inputs give identical numbers (two builds of
       this release wrote identical th22 tables), and [[rebuilt]] fails loudly
       on a changed axis.
     - signoff [[rebuilt]] in make check.
   * - PR-6
     - Pending rows in pool order flap in ``git diff``, and PIN/EDGE was
       ambiguous for a negative-unate arc.
     - minor
     - Rows are sorted by key, and the key names the related pin, the output
       and the output edge (``inv/tt_025C_1v80/A-Y/fall``). A run of signoff in
       this release accepted such a row and refused a ``tethra:arcs:`` row
       under which nothing failed.
     - tests/test_pending.py::test_block_replaces_only_the_built_cells.
   * - PR-7
     - A refinement session printed no corner witness.
     - minor
     - None needed. Refinement runs in the first session, which prints it.
     - tests/test_witness.py (the session's witness against a DC sweep).
   * - PR-8
     - Nothing checked that the start state had settled after the prepare steps.
     - minor
     - The output level just before the measured edge is echoed, and an
       output off its start rail is a measured miss of the arc.
     - tests/test_tables.py::test_missing_crossing_is_a_miss_and_unsettled_output_a_run_failure.
   * - PR-9
     - A refinement round longer than the pipe buffers (600 RC points, 85 kB)
       hung the session: ngspice blocked on its full output pipe while the
       bench blocked writing the round. Found by a test of this release, not
       by the review.
     - serious
     - The round is written from a thread of its own while the output is read.
     - tests/test_ngspice_session.py::test_a_round_longer_than_the_pipe_buffers
       (it timed out after 30 s before the fix and passes after it).

3 Findings of the second review of the plan
-------------------------------------------

The second review read the plan and the specification only. Each case held
for the plan as written, and none could be simulated in this release because
the parts are not built. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - SR-1
     - A model update that also doubles a th33 NMOS length differs in the model
       hash and in cells/th33.sp, so the plan classes the drift as model and
       exits 0.
     - serious
     - Drift is unexplained whenever anything outside the three classes also
       changed, and the row names every difference (the method, section 12).
     - Not built. Row plan:drift:report; the th33 fault must also run with a
       changed model hash.
   * - SR-2
     - The plan let a class of arcs carry up to 10 % or 4 ps once a measured
       reason is written, so an 8 % miss would pass.
     - serious
     - No class bound. Every arc is held to 5 % or 2 ps, and one that misses is
       left out and listed (the method, section 12).
     - Not built. Row plan:effort:no-class-bound.
   * - SR-3
     - A CI sample without th12, th33 and nor2_1 leaves the timed paths and a
       fault without their cells, and stale Liberty could ship.
     - serious
     - The sample must hold those cells and a release needs a full build
       (the method, section 12). Since release step 2c CI builds a sample
       of five cells (inv, th12, th22, th33 and th34w2), which leaves th23
       out, and a release needs the full build (``make lib``).
     - Not built. Row plan:ci:sample-cells.

4 Where the plan was found wrong
--------------------------------

The plan's figures and rules that measurement in this release contradicted are
listed below.

* Model load takes 10 s here, not 4.8 s (the results page, section 1).
* A 20 ps maximum step moved an inverter output slew by 9.1 ps against a 1 ps
  step, so it cannot be the step of the tables (the method, section 3).
* "The centre's index value is added to its axis" leaves the axis open. The
  axis is chosen by a one-dimensional check (PR-3).
* Refinement needs rounds chosen from results, which a single batch deck
  cannot run. The session is kept open in pipe mode (PR-1).
* A left-out arc cannot stand under a ``tethra:arcs:`` key, because signoff
  refuses a row under which nothing fails. It stands under a key without the
  configuration's name (PR-6).

5 Findings of the review of release step 1
------------------------------------------

What release step 1 landed was reviewed as a new user would meet it: a clean
clone run with an empty HOME, bad inputs tried one at a time, and the tests and
documents read against the project's rules. Each finding was repaired with a
test written first. Where the old code could still run the test, it was run
there and failed as the table says. The findings are listed in the table below
in the review's order.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - RR-1
     - build.py (427 lines) held table building, refinement, pending rows,
       capacitance reduction and the summary. The capacitance deck used
       private helpers of decks.py and its own Jinja environment, four places
       hard-coded netlist paths and port maps, two classes were named Session,
       and "miss" also named refinement centres and failed measures.
     - minor
     - Split by stage (tables, refine, pending, capacitance, report, walk,
       liberty, cells, templates). build.py only orchestrates (193 lines). A
       miss is only a measured miss; a centre over half the bound is a misfit
       and a measure that ngspice could not take is a failed measure. The
       second method has that one name in its module, template and records.
     - tests/test_structure.py (build.py under 200 lines, only the command
       line imports build, no private name of another module used, in the
       package, bench/ and tests/); a rebuild of inv and th22 after the split
       gave Liberty, Verilog and report byte-identical to the committed ones.
   * - RR-2
     - A one-digit edit of a cached value passed into lib/ with exit 0. A
       truncated entry failed the cell on every run until deleted by hand.
     - serious
     - Entries carry a SHA-256 of their records. A corrupt or non-conforming
       entry is moved to build/cache/corrupt/ with a line naming it and the
       reason, and its session runs again once.
     - tests/test_cache.py::test_one_digit_edit_fails_checksum,
       tests/test_jobs.py::test_edited_value_is_moved_and_run_again and
       ::test_truncated_entry_is_moved_once_and_run_again (on the old code the
       edited value was served and the truncated entry gave a run failure),
       tests/test_build.py::test_one_digit_edit_of_a_cached_value_is_caught_and_run_again
       and ::test_truncated_entry_is_run_again.
   * - RR-3
     - ``.ends`` removed from cells/th22.sp failed the cell but kept the old
       lib/tt_025C_1v80/th22.lib and verilog/th22.v, which signoff then judged,
       and wrote no pending row (run again on the old code with a copy of the
       netlist: both views left, pending empty). Verilog was silently not
       rewritten when a pin lacked a path.
     - serious
     - The views stage deletes every view of the cells it was asked to build
       and did not write, for run failures, input errors and measured misses
       (CR-1). Every such cell gets a pending row. A written cell's Verilog
       holds a path for every pin whose two arcs remain.
     - tests/test_build.py::test_run_failure_removes_the_old_views_and_writes_a_row,
       ::test_input_error_touches_nothing (since RV-2 an input error, such as
       the missing ``.ends``, stops the build before any view is touched),
       ::test_cell_with_no_crossing_is_left_out_and_the_other_written,
       ::test_arc_left_out_keeps_the_cell_and_its_other_arcs.
   * - RR-4
     - A transient that aborted with "Timestep too small" surfaced as "Error:
       &level: no such variable", or, inside a point, was stored as a missing
       crossing, which the build would have listed as a measured miss.
     - serious
     - Lines of a failed analysis (timestep too small, singular matrix,
       simulation(s) aborted) are run failures, found before any measure is
       read. ngspice's stderr goes into the record stream (``-b -o`` for
       batch decks, one pipe for sessions), so the failure names the point or
       sweep step, the run folder and the ngspice line. "Error on line N or its
       substitute" is given with the cause printed two lines later.
     - tests/test_ngspice.py::test_run_timestep_too_small,
       ::test_run_abort_inside_a_sweep, ::test_run_singular_matrix,
       ::test_run_dc_sweep_abort, ::test_substitute_error_names_its_cause;
       tests/test_ngspice_session.py::test_timestep_too_small_in_the_deck and
       ::test_timestep_too_small_in_a_round (on the old code none raised, and
       the aborted point came back as a failed measure).
   * - RR-5
     - A point whose delay measure failed skipped the window check, so an
       output stuck between the rails at the end of its window became a
       measured miss.
     - serious
     - The window check runs whatever the measures did. An output that ends
       between its rails or past its target rail is a run failure. An output
       that never moved toward its target is a measured miss.
     - tests/test_tables.py::test_missing_crossing_is_a_miss_and_unsettled_output_a_run_failure
       (end voltage VDD / 2 with a failed delay measure),
       ::test_settle_band_of_a_falling_output.
   * - RR-6
     - Two builds in the same tree both ran every session, each twice as
       slowly. Under ``taskset -c 0,1`` the pool started one worker per core
       of the machine (eight here).
     - minor
     - A build holds an exclusive lock on build/.lock and a second one stops
       with one line naming the holder. The default worker count is the size
       of the CPU affinity set, printed at start (CR-5). Sessions start
       longest first.
     - tests/test_jobs.py::test_second_build_stops_with_message,
       ::test_lock_of_a_killed_build_does_not_block,
       ::test_default_workers_follow_affinity,
       ::test_heavier_job_submitted_first; tests/test_cli.py::test_second_build_stops_on_the_lock.
   * - RR-7
     - An unknown cell, configuration or corner, a PDK_ROOT without sky130A,
       a missing ngspice or a netlist that does not parse ended in a
       traceback. An options line was not checked, and ngspice 45 silently
       takes ``reltol=1e-2x`` and ``method=foo``.
     - minor
     - Each ends in one line naming the file and exit 2. The options line is
       checked against the accepted ngspice options and their value types.
     - tests/test_cli.py (all eight cases failed with a traceback on the old
       code), tests/test_config.py.
   * - RR-8
     - ``make`` needed a venv made by hand, and .ci/run failed when
       python3.11 or iverilog was missing.
     - minor
     - ``make`` creates the venv when it is missing or older than
       pyproject.toml. .ci/run installs make, git, iverilog, python3.11 and
       its venv module through apt-get. Debian 13 serves no python3.11, so
       .ci/run first takes the Debian 12 build that the machine image carries.
     - .ci/run on a clean clone (the results page, section 1).
   * - RR-9
     - Tests that the rules ask for were missing: both orders of the
       slowest-state pick, the edge-midpoint ratios, the axis choice, the
       candidate ranking and the worst reported miss; cases just past the
       zero-echo limit, just inside a zero derate, a garbled or non-positive
       capacitive_load_unit, a tiny positive charge, the settle band of a
       falling output and the cap on added values; garbled point ids, a deck
       with no .subckt, a non-conforming cache entry, ngspice with no version
       line, a missing capacitance file and a garbled vector. tables.within
       was unused, and one test checked its own arithmetic.
     - minor
     - The tests were written. tables.within was removed. The second-method
       test asserts on the output of capacitance.compare_methods.
     - tests/test_tables.py, tests/test_refine.py, tests/test_kit.py,
       tests/test_ngspice.py, tests/test_capacitance.py, tests/test_decks.py,
       tests/test_jobs.py, tests/test_gates.py::test_garbled_vector_fails.
   * - RR-10
     - netlist.py dropped every line inside a .subckt that it did not
       understand, so an M element or a multiplier shrank the Liberty area
       without notice.
     - serious
     - Every line that is not understood is refused with the file and line:
       M elements, continuation lines, multipliers, unknown models and cards,
       a missing ``.ends``.
     - tests/test_netlist.py (22 refusal cases, and an accepted netlist whose
       area is worked out in the test).
   * - RR-11
     - The results page gave the loads of its two worst signoff errors wrongly
       (5.55 fF and 1.4 fF where signoff's report gives 6.49 fF and 27.6 fF).
       The maximum-step table and the second-method figures named no run that
       could be repeated. Both pages began with what they describe, and the
       decks wrote ``tran 0.001n ... 0.003n``.
     - minor
     - The figures come from bench/max_step.py and ``tethra capacitance``,
       and the signoff figures from the report of this step's CI run. Both
       pages begin with the design. Decks write ``tran 1p STOP 0 3p``.
     - tests/test_decks.py::test_transients_use_the_one_and_three_picosecond_steps,
       tests/test_max_step.py.

6 Findings on the plan's changes after release step 1
-----------------------------------------------------

The plan's own review table holds these findings (CR-1 to CR-5), made on the
changes after release step 1. Their state in this project is listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - CR-1
     - A measured miss left the cell's earlier Liberty in place, so a fault
       that makes the cell miss would not be caught by signoff.
     - serious
     - Built with RR-3: the views stage deletes every view of the cells it was
       asked to build and did not write in this build.
     - tests/test_build.py::test_cell_with_no_crossing_is_left_out_and_the_other_written;
       the widened-keeper [[fault]] of signoff/tethra.toml
       (tests/faults/keeper_widened.patch), caught by ``signoff run`` in CI.
   * - CR-2
     - Keeper probes as full sweeps overrun th34w2's budget.
     - serious
     - A flip probe drives only the transitions that fight the device, in one
       transient; the whole sweep runs once, at the committed width.
     - reports/keeper.md, section 2 (probes and seconds per corner); the
       results page, section 2.
   * - CR-3
     - Keeper probes judged as misses and run failures would remove th22's
       views during the bisection.
     - serious
     - A probe has its own outcome (the method, section 10).
     - tests/test_build.py::test_probes_that_cross_the_flip_limit_end_in_a_written_cell.
   * - CR-4
     - After the bisection the tables were measured at a near-failing probe
       width.
     - serious
     - The committed width is restored and echoed by every later point, and
       the chosen width is checked against the netlist after the three
       sessions of the build.
     - tests/test_build.py::test_every_table_point_after_the_probes_echoes_the_committed_width;
       tests/test_keeper_fault.py::test_probe_width_left_in_place_stops_the_table_points
       (planted patch tests/faults/keeper_not_restored.patch);
       tests/test_keeper.py::test_netlist_check_just_past_the_hundredth;
       tests/test_build.py::test_keeper_width_off_the_bisection_fails_the_check_and_keeps_the_views.
   * - CR-5
     - Under ``taskset -c 0,1`` on an eight-core machine the default pool
       started eight sessions on two CPUs.
     - minor
     - Built with RR-6: the default is the size of the CPU affinity set, and
       the build prints it at start.
     - tests/test_jobs.py::test_default_workers_follow_affinity,
       tests/test_build.py::test_build_prints_its_worker_count.

7 Faults found while building the repairs
-----------------------------------------

The faults below were found while the RR repairs were built and tested. They
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - RF-1
     - Tables are written in ns and pF but the kit header's units are copied
       unchanged, so a header with time_unit 1ps or capacitive_load_unit
       (1, ff) would have scaled every table by 1000. Found by reading.
     - serious
     - A header whose units are not 1ns and (1, pf) is refused.
     - tests/test_kit.py::test_units_other_than_the_tables_are_refused.
   * - RF-2
     - The first form of the RR-5 rule called th22 with no output pull-up a
       run failure, because its floating output was pushed to -0.18 V, off
       the start rail and not between the rails. Found by
       tests/test_build.py.
     - minor
     - Progress is measured toward the target rail. An output that never
       moved toward it, even one pushed past its start rail, is a measured
       miss.
     - tests/test_tables.py::test_missing_crossing_is_a_miss_and_unsettled_output_a_run_failure
       (end voltage -0.2 V), tests/test_build.py::test_cell_with_no_crossing_is_left_out_and_the_other_written.
   * - RF-3
     - A deck on which ngspice never returns leaves its session waiting for
       ever. While abort decks were sought, a self-switching ideal-switch
       circuit held ngspice 45 in "Transient op started" until the process was
       killed after 60 s.
     - minor
     - None in this step. Limits are counts, not seconds, and no count bounds
       a single analysis that does not return. The cells are transistor
       netlists that ngspice has always finished so far.
     - None. Named as an open weakness.
   * - RF-4
     - ngspice's "Error on line N or its substitute" names no cause, so a
       device width below every model bin failed with that line alone.
     - minor
     - The cause two lines later is added to the message.
     - tests/test_ngspice.py::test_substitute_error_names_its_cause,
       tests/test_build.py::test_run_failure_removes_the_old_views_and_writes_a_row
       (th22 with an output NMOS of 0.05 um).


8 Findings on the keeper plan
-----------------------------

Before the keeper bisection and the two keeper corners were built, one reviewer
who had no part in the plan was given the requirements and the plan. It ran
hand decks of th22 with many copies a transient (about 20 CPU minutes of
ngspice) and read the committed code. Its findings are listed in the table
below, with their state after the build. Rows marked "run" rest on its decks,
the others on reasoning.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - KR-1
     - (reasoning) ``make check`` built one configuration into build/lib, so
       the ss and ff libraries that signoff judges would be empty and the
       keeper check would never run in CI.
     - serious
     - build-check runs the same build as ``make``: every sign-off and
       cross-check configuration in one build, with no cache. Summaries and
       reports are written one file a configuration.
     - .ci/run (``make check``); the results page, section 2.
   * - KR-2
     - (reasoning) Every corner wrote verilog/CELL.v, so the last corner's
       delays stood in it, and a miss at any corner removed it.
     - serious
     - Only the typical corner writes or removes the Verilog view.
     - tests/test_build.py::test_only_the_typical_corner_writes_the_verilog_view.
   * - KR-3
     - (reasoning) The plan had no item for the ss and ff [[corner]] rows, so
       the widened-keeper fault had no item to fail.
     - serious
     - signoff/tethra.toml names a lib for all three corners, and the four
       corner rows left signoff/pending with the committed libraries.
     - ``signoff run signoff/tethra.toml`` in .ci/run.
   * - KR-4
     - (run) The th22 with no keeper got no DC hold check, so it passed at
       ss_125C_1v60, and an ``alterparam`` of a keeper parameter that the
       netlist lacks crashed ngspice 45 (exit 139).
     - serious
     - The committed hold check runs at ss_125C_1v60 for every hysteresis
       gate, and ``alterparam`` is sent only for keeper parameters found in
       the netlist.
     - tests/test_keeper_runs.py::test_no_keeper_fails_dc_hold_where_a_microsecond_holds.
   * - KR-5
     - (run) The NMOS probes reached their start states through a set edge
       that the committed keeper PMOS fights, so a PMOS drawn at 19.7 um left
       the NMOS with no bracket, and ``tethra keeper --write`` could not
       repair the netlist.
     - minor
     - Each probe sets the other keeper device to its minimum width, the
       harder case for the probed device.
     - tests/test_keeper.py::test_probe_holds_the_other_keeper_at_its_minimum.
   * - KR-6
     - (reasoning) The probe text and the bisection constants were outside
       the cache key, and ids made of the width alone collide at 0.42 um.
     - minor
     - The key covers the probe template's text, and the deck names the
       keeper rule with its constants. Records are keyed by kind and id
       (flip, hold), so a flip and a hold probe at one width never collide.
     - tests/test_keeper.py::test_replay_refuses_a_probe_recorded_twice;
       the method, section 9.
   * - KR-7
     - (reasoning) A later round could not hold ``reset``.
     - minor
     - A later round may reset, which re-reads the deck held in memory (the
       reviewer measured about 0.14 s a reset). It still may not load models
       or quit. Every probe sets its sources and load again after the reset.
     - tests/test_ngspice_session.py::test_a_later_round_may_not_load_models_or_quit.
   * - KR-8
     - (reasoning) Keeper rows and cross-check rows would never be removed,
       and a cross-check miss under signoff's key names an item signoff does
       not judge.
     - minor
     - Keeper rows (``keeper:CELL/PARAMETER``) are rewritten by every build
       that combines the three corners, and cross-check rows have their own
       key (``config:NAME:CELL/CORNER`` since RV-4, first
       ``cross-check:CELL/CORNER``).
     - tests/test_pending.py::test_keeper_rows_are_rewritten_apart_from_corner_rows,
       ::test_other_configuration_has_the_projects_own_key.
   * - KR-9
     - (reasoning) A sign-off build of one configuration, such as
       ``tethra build th22 --config slow-sign-off``, makes no keeper check,
       so a keeper drawn at 5 um would pass it.
     - minor
     - First no fix, only a printed line. Since RV-7 such a build names the
       check as not made and exits 1, unless ``--skip-keeper-check`` is
       given. ``make`` and ``make check`` always build all three.
     - tests/test_build.py::test_sign_off_build_without_all_three_corners_fails_its_keeper_check.
   * - KR-10
     - (run) The hand check did not say at which width the keeper current per
       um is read. Read on a 1 um and a 10 um device the hand width differs
       by 13 %, and away from the binding corner the ratio fell to 0.56.
     - minor
     - The test reads the keeper current on a device of the bisected width at
       the binding corner (ss_125C_1v60 for the keeper PMOS).
     - tests/test_keeper_runs.py::test_flip_limit_of_the_keeper_pmos_within_a_factor_of_the_hand_width.
   * - KR-11
     - (reasoning) The maximum step was measured on th22 only and used for
       inv too.
     - minor
     - Measured on both cells at both keeper corners. inv moves 0.448 ps at
       5 ps at ss_125C_1v60, so every sign-off corner runs at 3 ps.
     - The method, section 3.
   * - KR-12
     - (reasoning) The plan had no item for the results page or the review
       rows.
     - minor
     - Added: the results page gives session and probe seconds per cell and
       corner, and the rows for DR-1, DR-8 and CR-1 to CR-4 point at their
       tests and runs.
     - The results page, section 2; sections 1 and 6 of this table.

The reviewer also found sound, by its runs: the flip probe and the truth sweep
agree on every width tested (within 0.1 mV of end level for the keeper PMOS at
the band edge), the probes are monotone in width from 0.42 to 53.76 um, the
doubling and stop rules bracket every limit within 12 steps, the nodeset
parameter lands each held state on the intended branch, the width echo follows
``alterparam`` and ``reset``, the sweep fails at twice the keeper PMOS flip limit
and passes just under it, and the drawn th22 passes its sweep at the four
skewed corners.

9 Session cost and the start of a point
---------------------------------------

The review after release step 2 measured where th34w2's session time went and
how the start of a point moves its delay. Its four findings are listed in the
table below as PS-1 to PS-4, with row SR-6 of that review (budgets that did
not close), which this step's CI run covers.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - PS-1
     - (run) th34w2 took 606 to 670 s a corner. Of its 800 table points, the
       340 of the four falling arcs walked seven 2 ns prepare steps from NULL,
       and 71 % of the session's time steps (2,811,057 against 825,707 in the
       measured windows) fell in those walks.
     - serious
     - Every point of a hysteresis gate starts from an operating point at a
       forcing vector and reaches its start state in one to two steps (the
       method, section 4). Flip probes take 0.5 ns walk steps and keep 2 ns
       for each fighting change (the method, section 10).
     - bench/point_start.py th34w2 (time ratio 3.79 against the walk on the
       first table round at ss_125C_1v60); th34w2's session seconds in the
       results page, section 1.
   * - PS-2
     - (run) ngspice kept every transient's vectors. The cost of a time step
       grew from about 205 us to about 460 us over a th34w2 session, and the
       session reached 1.4 GB.
     - serious
     - Every point, probe, witness and sweep ends with ``destroy all``.
     - tests/test_cleared_plots.py::test_records_are_identical_with_and_without_cleared_plots;
       the peak memory printed by bench/point_start.py.
   * - PS-3
     - (run) The walk from NULL left signoff's worst arcs item, th34w2 B to Z
       fall at ss_125C_1v60 (slew 36.8 ps, 1.4 fF), 8.7 ps (2.57 %) from
       signoff's 338.2 ps. The start first built for this step, every input
       high and every side input low in one step, moved it further away, to
       325.3 ps (3.80 %), because signoff forces a falling arc with the fewest
       inputs that set the gate (A = B = 1 for B fall), not with all of them.
     - serious
     - The forced start (the method, section 4) follows signoff's convention,
       reviewed as FS below. It gives 338.9 ps at that point.
     - tests/test_gates.py::test_forcing_vector_of_every_arc and
       ::test_forced_start_reaches_the_start_state_one_input_a_step;
       signoff's arcs check on the rebuilt libraries (the results page,
       section 3).
   * - PS-4
     - (run) An operating point taken directly in the held state, which
       stands for a gate that has held it for microseconds, made th34w2's A
       fall 10 to 22 ps slower, with its go-to-null stack nodes at 0.34 to
       0.55 V instead of 0.71 to 0.91 V.
     - minor
     - No fix in the tables, because it is a property of the cells and
       signoff re-simulates the forced start. bench/history.py measures the
       difference on every arc of every hysteresis gate at three corners and
       five grid points, and the results page reports it as a figure.
     - bench/history.py, quoted in the results page, section 5, with its
       charge-sharing hand check (both estimates of that check miss the
       factor of 2, and the miss stands in signoff/pending).
   * - SR-6
     - (reasoning) The budgets did not close on their own figures.
     - minor
     - Budgets of architecture section 11 as revised, measured in this step:
       .ci/run took 733 s on two cores, th34w2 154 to 187 s a corner.
     - This step's CI run, recorded in the results page, section 1.

The forced start changed the plan's start rule, so one reviewer who had no
part in it was given the requirements and the plan and ran hand decks (about
12 minutes on three cores), including copies of signoff's own decks. Its
findings are listed in the table below. It found the forcing vectors and
settling order equal to signoff's for every arc of th22, th23, th33 and
th34w2 at the three corners, every forcing vector to have one operating
point under five nodesets, no rising arc to set early while it settles, the
slowest side state unchanged, and the forced start within 0.37 % of signoff
at 18 of signoff's points, where the all-high start missed by up to 3.8 % and
the walk by up to 2.6 %.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - FS-1
     - (run) The last settling step is 2 ns, while signoff's grows with the
       load (about 6.5 ns at 50 fF at ss_125C_1v60). th34w2 A fall at
       ss_125C_1v60, 36.8 ps, 50 fF gave 672.07, 676.15 and 678.60 ps with
       2, 4 and 7 ns steps, because the go-to-null nodes are still falling.
     - minor
     - No fix. The bias is under 1 % and signoff's step rule is not the
       project's to copy. The method, section 4, states it.
     - Review decks only.
   * - FS-2
     - (run) Two 2 ns settling steps made th33's sessions 40 % longer in
       simulated time than the all-high start.
     - minor
     - Every settling step but the last lasts 0.5 ns, which moved no th33
       delay by more than 0.02 ps at ss_125C_1v60 and ff_n40C_1v95.
     - tests/test_decks.py::test_only_the_last_settling_step_of_a_forced_start_is_long.
   * - FS-3
     - (run) th12 holds charge on its go-to-null node too. Its A fall from an
       operating point in the start state matched signoff within 0.03 %,
       where the kept walk from NULL is 0.90 % fast at ff_n40C_1v95.
     - minor
     - No fix in this step, which keeps th12 unchanged. The walk's error is
       well inside the bound.
     - Named in the closing note of this step as an open item.
   * - FS-4
     - (run) The forced start's delays depend on gmin through the leakage
       that sets the floating nodes (th34w2 B fall at ss_125C_1v60: 340.3,
       338.9 and 334.6 ps at gmin 1e-15, 1e-12 and 1e-10).
     - minor
     - No fix. Both tools run ngspice's default gmin, and a configuration
       that sets gmin is an option change that the drift report will class.
       The method, section 4, states it.
     - Review decks only.
   * - FS-5
     - (reasoning) The tie rule between equal-sized choices of two or more
       pins was not defined.
     - minor
     - Defined in the method, section 4 (pin indices sorted downward,
       compared as a sequence). No release cell needs it.
     - tests/test_gates.py::test_forcing_vector_of_every_arc (single-pin
       ties only).

10 Findings of the review of release steps 2a and 2b
----------------------------------------------------

What the keeper, corner and four-gate steps landed was reviewed by trying 42
bad inputs and faults in clean copies of the project, of which 17 were
defects. The defects are listed in the table below in the review's order,
each with the test that was written first. Every test named was also run
against the code before its repair (a copy of the tree at the step's last
commit, with the new test files and, where a test imports a name that the
repair adds, a stand-in for that name) and failed there, except where the
table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - RV-1
     - A build killed with SIGKILL or SIGTERM left its pool worker alive,
       blocked on a pipe and holding build/.lock through the descriptor it
       inherited at fork. Every later build stopped with a message naming the
       dead pid.
     - serious
     - Pool workers close every lock descriptor of the build as they start,
       and take SIGKILL as their parent-death signal
       (``prctl(PR_SET_PDEATHSIG)``), as does every ngspice process, so a
       killed build takes its workers and their ngspice with it. The lock
       message says whether the pid in the file still runs, and names
       ``fuser -v`` when it has ended.
     - tests/test_lock.py::test_build_killed_with_sigkill_is_followed_by_a_build_that_runs
       (SIGKILL and SIGTERM, worker and ngspice gone, lock free, then a build
       that writes inv's Liberty), ::test_pool_workers_do_not_hold_the_lock,
       ::test_lock_of_a_running_build_says_wait,
       ::test_lock_of_an_ended_build_names_fuser,
       ::test_lock_of_a_zombie_build_says_ended,
       ::test_child_takes_sigkill_as_its_death_signal.
   * - RV-2
     - A netlist that does not parse, an undefined ``.param``, a duplicated
       device name and a missing ``.ends`` removed the cell's views and wrote
       a pending row, and a keeper width under the kit's minimum of 0.42 um
       reached ngspice as "could not find a valid modelname". A run failure
       caused by a signal said only "signal 9".
     - serious
     - Every cell is checked before the build takes its lock, including every
       device's width and length against the kit's model bins, and the first
       input error ends the build with one line and exit 2 before any view,
       report or pending row is touched. Run failures and measured misses
       still remove the cell's views (CR-1). A signal is named (SIGKILL (9))
       for ngspice in batch and pipe mode and for a pool worker.
     - tests/test_build.py::test_input_error_touches_nothing (six cases),
       tests/test_cli.py::test_keeper_width_under_the_kit_minimum,
       tests/test_build.py::test_run_failure_removes_the_old_views_and_writes_a_row
       (ngspice killed by SIGKILL), tests/test_ngspice.py::test_run_killed_by_a_signal_names_it,
       tests/test_ngspice_session.py::test_killed_before_a_round_finished_names_the_signal,
       tests/test_jobs.py::test_worker_killed_by_a_signal_names_it.
   * - RV-3
     - ``max_step_ps = 1e9`` removed the inverter's Liberty and exited 0, a
       1 nF load typed for 1 pF ran for more than 8 minutes, and a
       configuration's ``name`` could differ from its file's name.
     - serious
     - The maximum step lies between 1 and 50 ps, loads up to 500 fF and
       slews up to 5 ns, each bound with its reason in the method, section
       11. A configuration's ``name`` must equal its file's name, which may
       hold only letters, digits and ``_ . -``.
     - tests/test_config.py::test_max_step_just_past_either_bound,
       ::test_grid_just_past_its_upper_bounds,
       ::test_name_must_equal_the_files_name,
       tests/test_cli.py::test_maximum_step_past_its_bound_leaves_the_liberty,
       ::test_file_whose_name_differs_from_its_configuration.
   * - RV-4
     - A configuration at tt with reltol=0.999 overwrote the committed
       lib/tt_025C_1v80/inv.lib, because Liberty is stored by corner.
     - serious
     - Only a configuration with ``sign_off = true`` writes Liberty and
       Verilog or removes them. Any other configuration writes its report
       under its own name and keys its pending rows
       ``config:NAME:CELL/CORNER``, so it never rewrites the sign-off rows of
       its corner. The key ``views`` became ``tables``, since it only says
       whether the tables run. Two sign-off configurations at one corner are
       refused.
     - tests/test_build.py::test_other_configuration_writes_no_view_and_keeps_the_sign_off_rows
       (a configuration that is a copy of a sign-off one at tt, served from
       the cache, so no session runs), tests/test_pending.py::test_configuration_at_a_sign_off_corner_keeps_the_sign_off_rows,
       tests/test_cli.py::test_two_sign_off_configurations_at_one_corner.
       The reviewed case with reltol=0.999 itself was not run again, because
       it costs a session and the rule does not depend on the options.
   * - RV-5
     - ``make lib CELLS=th22`` cut five cells out of
       reports/signoff-typical.md.
     - minor
     - A build replaces only the rows of the cells that it built in
       reports/CONFIG.md, reports/keeper.md and the JSON summary, and keeps
       every other row. A report that cannot be merged ends the build with
       one line and exit 2 before any session runs.
     - tests/test_report.py::test_build_of_th22_keeps_the_five_other_cells_of_the_committed_report,
       ::test_keeper_build_of_th22_keeps_the_other_cells_of_the_committed_report,
       ::test_summary_build_of_th22_keeps_inv,
       ::test_garbled_report_is_refused_by_the_check_and_the_write,
       tests/test_build.py::test_build_of_one_cell_keeps_the_other_cells_report_rows
       (this one failed on the old code on its new keyword, not on the rows).
   * - RV-6
     - The same configuration given twice ("ValueError: job labels
       repeated"), a read-only build/ (PermissionError) and ``--lib`` naming
       a file (NotADirectoryError, after the sessions) ended in tracebacks.
     - minor
     - Each ends with one line and exit 2: a cell or configuration given
       twice before anything else, a build folder that cannot hold its lock
       when the lock is taken, and an output folder that is a file or cannot
       be written, or a pending path that is a folder, after the lock and
       before any session.
     - tests/test_cli.py::test_configuration_given_twice,
       ::test_cell_given_twice, ::test_read_only_build_folder (/sys),
       ::test_output_folder_that_is_a_file (four options),
       ::test_pending_that_is_a_folder,
       tests/test_lock.py::test_build_folder_where_no_file_can_be_made,
       ::test_build_folder_under_a_regular_file.
   * - RV-7
     - A sign-off build of a keeper gate without all three sign-off
       configurations made no keeper check and exited 0 (KR-9).
     - minor
     - Such a build exits 1 with the check named as not made, unless it is
       asked with ``--skip-keeper-check``, which prints the skipped check on
       its own line. ``make lib`` and ``make check`` never pass it. The
       widened-keeper fault's rebuild (``make fault-lib``), which signoff
       runs in CI, does pass it, because that rebuild is th22 at its binding
       corner alone by design and signoff counts a build that exits non-zero
       as no catch. That use stands in signoff/pending as
       plan:ci:fault-build-skips-keeper-check.
     - tests/test_build.py::test_sign_off_build_without_all_three_corners_fails_its_keeper_check
       (with and without the option),
       ::test_build_without_a_sign_off_configuration_makes_no_keeper_check
       (passes on the old code too).
   * - RV-8
     - .ci/run did not install ``patch``, which the fault test runs. The
       second capacitance method ran at a fixed 3 ps step. Decks included
       the cell netlist by its absolute path, so a copied tree could not
       reuse its cache.
     - minor
     - .ci/run installs ``patch`` and the README lists it. The second method
       takes the configuration's maximum step. A deck names a netlist inside
       the project by its path from the project's root, which ngspice finds
       through ``sourcepath`` in the run folder's .spiceinit, and the cache
       key resolves it against the same root.
     - tests/test_structure.py::test_ci_installs_every_debian_tool_that_the_tests_run,
       tests/test_capacitance.py::test_second_method_runs_at_the_configurations_maximum_step,
       tests/test_decks.py::test_deck_names_the_netlist_inside_the_project_by_its_relative_path,
       ::test_copied_tree_renders_the_same_deck_and_key.

11 Findings of the second review of release steps 2a and 2b
------------------------------------------------------------

A second review read the tests and documents of the keeper, corner and
four-gate steps against the project's rules, and read the code beside
OpenSTA, CharLib, lctime and the kit's own cell records. Its findings are rows
RV-9 to RV-15 below, in its order. Row RV-16 is a fault found while the
repairs were built, and row SR-5 comes from the review of the plan after
release step 2 (a pending test that read reasons would fail a correctly
listed miss). Every test named was also run against the code before the
repairs (a worktree at the last commit of the previous repairs, with the new
test files copied in) and failed there, except where the table says that it
passes on the old code too.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - RV-9
     - Checks that passed on missing input. keeper.flip_outcome took a flip
       record with no start or end level as flipped, keeper.hold_outcome of
       no record held, and capacitance.second_method kept the last of two
       records for one edge.
     - serious
     - A flip record must hold the start and end level of every fighting
       change that the gate model gives, and a hold probe at least one record
       with z. Either lack is a run failure naming the record. The second
       method refuses a repeated edge and a record without its charges.
       Tests were also added for keeper.combine with a probe miss and with
       no holding width, keeper.hold_width at the last doubling, and
       refine.edge_ratios with unequal edges in both orders.
     - tests/test_keeper.py::test_flip_record_without_its_levels_is_a_run_failure
       (three cases), ::test_flip_record_missing_one_end_level_is_a_run_failure,
       ::test_hold_without_records_or_levels_is_a_run_failure,
       tests/test_capacitance.py::test_second_method_refuses_two_records_for_one_edge
       (both orders), ::test_second_method_refuses_a_record_without_its_charge.
       Passing on the old code too: tests/test_keeper.py::test_probe_miss_at_one_corner_leaves_the_device_unchosen,
       ::test_no_holding_width_leaves_the_device_unchosen,
       ::test_hold_just_inside_and_just_past_the_last_doubling,
       tests/test_refine.py::test_edge_ratios_take_the_larger_edge_in_both_orders.
   * - RV-10
     - The screening rule was not part of the cache key (build.METHOD named
       the refinement and keeper rules only), so a changed rule would have
       served old tables. A replay whose screened rest points were missing
       stopped with a KeyError. The session weight was split between
       keeper.weight and screening.least_rest, and screening.saved counted
       for a test alone.
     - serious
     - screening.METHOD joins build.METHOD, which every session deck names.
       The replay checks the rest points that the screening asks for and
       fails with one line naming the first missing point. One function,
       session.weight, counts a session's records, and screening.saved
       is gone.
     - tests/test_screening.py::test_screening_rule_is_part_of_the_cache_key,
       ::test_replay_without_a_screened_rest_point_names_the_point,
       ::test_session_weight_counts_keeper_devices_only_where_they_are,
       ::test_session_weight_counts_one_state_of_every_screened_arc.
   * - RV-11
     - Three figures had no second simulation: the screening choice, the
       keeper NMOS flip limit, and the hold voltages of the keeper probes.
     - serious
     - bench/screening.py runs every side state of one arc over the whole
       grid and its centres and compares the screened tables with the full
       ones. The keeper NMOS flip limit is compared with a DC-current hand
       width at its binding corner within a factor of 1.5, and one held
       state's hold voltage with an ``op`` written apart from the probe
       template. Both hand decks print raw branch currents, and a pair whose
       signs do not fight is refused, because at the bisected width a swapped
       pair only inverts the ratio.
     - bench/screening.py on th34w2 A rise at tt_025C_1v80 (510 points,
       tables equal) and B rise at ss_125C_1v60 (170 points, equal), with
       tests/test_screening_bench.py; tests/test_keeper_runs.py::test_flip_limit_of_the_keeper_nmos_within_a_factor_of_the_hand_width
       (ratio 1.118), ::test_held_state_of_the_probe_matches_a_second_operating_point,
       ::test_swapped_currents_fail_the_keeper_nmos_hand_check,
       ::test_swapped_currents_fail_the_keeper_pmos_hand_check (results,
       sections 2 and 6).
   * - RV-12
     - signoff/pending said that slow-sign-off was not built, and
       plan:effort:no-class-bound named a bound instead of a part. No test
       read the committed list.
     - minor
     - Rows corrected, the bound folded into plan:effort:model. pending.faults
       judges every row by its key: a row of an accuracy gate itself
       (tethra:reference, tethra:arcs, effort:held-out and paths:timed, whole
       or with item ``*``) fails, a row of a named cell, arc, corner or
       keeper device must carry a measured figure, a row that leaves a kit
       cell out at a corner where the kit ships tables fails, a plan row
       must be plan:AREA:ITEM and name no bound, and a key of no known form
       fails. A cell's row for every arc left out now quotes its first arc's
       miss.
     - tests/test_pending.py::test_committed_pending_list_holds_no_gate_row,
       ::test_row_of_a_gate_itself_fails (seven rows),
       ::test_named_row_without_its_error_fails,
       ::test_kit_cell_left_out_where_the_kit_ships_tables_fails,
       ::test_garbled_row_fails,
       ::test_drift_plan_rows_name_no_configuration_that_is_built.
   * - RV-13
     - keeper.py held six ideas. In build.py ``name`` meant a cell in one
       place and a configuration in another, and ``configs`` and ``cfgs``
       named the same list.
     - minor
     - The held-state theory (Gate.kept_states, Gate.fighting_changes,
       Gate.probe_walk) is in tethra/gates.py, the probe deck text in
       tethra/decks.py, and keeper.py keeps bisection, the probe outcomes,
       the choice over corners and the netlist write. build.py says
       ``cell_name``, ``config_names`` and ``configs``. Every rendered deck
       was compared before and after the move (445 texts and expects,
       identical).
     - tests/test_structure.py::test_keeper_holds_no_probe_text_or_held_state_theory,
       ::test_build_names_cells_and_configurations_apart.
   * - RV-14
     - The review section 3 said that CI builds every cell, which is false
       since the sample. The results quoted the keeper PMOS hand check
       without the command that printed its figures.
       The method gave about 0.1 s for ``reset`` without the run that made
       it.
     - minor
     - Reworded. The results name the pytest command that prints the hand
       checks, and the method gives 0.042 s and 0.045 s a round from
       ``bench/session_cost.py th22 th34w2 --resets 20``.
     - Documents only (results section 2, method section 3, this document
       section 3).
   * - RV-15
     - The record contract was written three times (ngspice._intact, the
       loop in ngspice.parse and jobs.mismatch), and records of later rounds
       read back from the cache were not held to it. PWL text was built in
       four places, and the slowest-state pick and the cell centres were
       each computed twice.
     - minor
     - ngspice.contract checks a record against its expect once, for the
       parser, the job check and the cache's acceptance of an entry, and
       the replay holds every keeper probe, its elapsed record and every
       point record to its expect. decks.Stimulus builds every PWL text,
       tables.slowest_side is the one pick (first state on a tie, none where
       a record or delay is missing), and decks.cell_centres the one centre
       function.
     - tests/test_ngspice.py::test_contract_refuses,
       ::test_parse_and_abort_point_ask_the_one_contract,
       tests/test_jobs.py::test_job_check_refuses_through_the_contract,
       ::test_cache_entry_breaking_the_contract_is_set_aside,
       tests/test_cache.py::test_garbled_record_with_a_fresh_checksum_fails
       (its three float cases; the four cases of shape pass on the old code
       too), tests/test_keeper.py::test_replay_holds_every_probe_record_to_its_expect,
       tests/test_screening.py::test_garbled_point_record_fails_on_replay,
       tests/test_structure.py::test_only_the_stimulus_type_writes_pwl_text,
       ::test_screening_has_no_slowest_pick_of_its_own,
       ::test_one_cell_centre_function,
       tests/test_tables.py::test_slowest_side_takes_the_larger_delay_in_both_orders.
   * - RV-16
     - (found while building) A worker killed by a signal was named by its
       signal only when the executor still listed it: the executor drops its
       workers once the pool breaks, so the message fell back to Python's
       text in 3 of 6 runs of the test on the old code.
     - minor
     - The build keeps every worker process it has seen and fails the jobs
       of a broken pool after the executor has joined its workers, when
       every exit code is known.
     - tests/test_jobs.py::test_worker_killed_by_a_signal_names_it, 15 of 15
       runs after the repair.
   * - SR-5
     - A pending test that read reasons would fail a correctly listed miss
       (an arc that misses its held-out bound stands by name with its
       error, and its reason names the held-out check).
     - serious
     - The pending check judges keys only. A gate's own key fails, and a
       named row passes when its reason carries a measured figure.
     - tests/test_pending.py::test_row_of_a_gate_itself_fails,
       ::test_named_row_with_its_error_passes (the held-out arc row among
       them), ::test_named_row_without_its_error_fails.

12 Kit cells of release step 3
------------------------------

Release step 3 passes the kit's sky130_fd_sc_hd__inv_2 and
sky130_fd_sc_hd__nor2_1 through the bench and moves the kit's facts into one
record. Row SR-4 of the review of the plan after release step 2 rejected the
extracted netlist for them, rows KC-1 to KC-4 are faults found while the
step was built, and KC-5 a fault of an earlier step that a CI run on a
clone in a folder from ``mktemp -d`` showed. The findings are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - SR-4
     - Kit cells on the extracted netlist fail the kit median at
       ff_n40C_1v95. Over the 588 entries of the project's 7 x 7 grid for
       inv_2 and nor2_1, the capacitance-only extraction gave 6.0 % at
       tt_025C_1v80 but 23.7 % at ff_n40C_1v95 against 10 %, which cannot be
       pending.
     - serious
     - The kit cells use the kit's plain SPICE with the 25 % bound, and the
       extracted netlist's medians are a figure of bench/kit_extracted.py, from
       which no Liberty is written (the method, section 11).
     - signoff's reference check in ``signoff run signoff/tethra.toml -D
       libdir=lib`` on the committed Liberty (6.74 % at tt_025C_1v80, 12.96 %
       at ff_n40C_1v95, plain) and in CI on the sample; ``bench/kit_extracted.py
       --jobs 3`` over the 7 x 7 grid gave 6.3 % and 22.6 % for the extracted
       netlist beside 7.3 % and 12.2 % for the plain one (the results,
       section 7).
   * - KC-1
     - (found while building) signoff's ``netlist`` key of [library] applies to
       every cell it lists, so with the own cells' ``cells/{cell}.sp`` there a
       kit cell would be looked for as cells/sky130_fd_sc_hd__inv_2.sp and not
       taken from the kit's SPICE.
     - serious
     - Each own cell takes its netlist by a [[cell]] entry, and [library]
       names none, so the kit cells are simulated from the kit's plain SPICE,
       which signoff's reference check classes as plain.
     - signoff's reference check reports ``tt_025C_1v80/plain`` and
       ``ff_n40C_1v95/plain`` in the runs above.
   * - KC-2
     - (found while building) The corner roles are read from every
       configuration in the configuration folder, and the test cases'
       folder held two configurations that are wrong on purpose (an unknown
       corner, an unknown option), so every build over that folder failed.
     - minor
     - The two cases moved to tests/cases/bad/configs, which only their own
       tests read.
     - tests/test_cli.py::test_unknown_corner, ::test_unknown_option;
       tests/test_config.py::test_roles_that_do_not_close_fail.
   * - KC-3
     - (found while building) ``signoff extract`` empties its output folder
       first, and its default is build/signoff/tethra, where the last sign-off
       run's report and reference CSV files stand.
     - minor
     - bench/kit_extracted.py passes ``--out build/kit_extracted/extract``.
     - ``bench/kit_extracted.py --jobs 3`` ran beside ``signoff run``, whose
       reference CSV files the kit report then read.
   * - KC-4
     - (found while building) The first kit report's histogram spread its
       bins over the whole range of errors, and the few entries where the
       kit's fall delay nears zero at a slow input and a light load (inv_2
       cell_fall at ff_n40C_1v95, +1414 %) pressed every other entry into two
       bins.
     - minor
     - The histogram spans -60 to +60 % and counts the entries past that in
       its end bins, and its legend gives their number. The report's table
       keeps each arc's signed worst.
     - reports/kit_reference_ff_n40C_1v95.png (23 delay entries past 60 %).
   * - KC-5
     - (found by a CI run) Every session names the project's own netlists by
       their path inside the project and finds them through ngspice's
       ``sourcepath``, which ``set`` lowercases. In a clone under a
       mixed-case folder (/tmp/tmp.PYOEinQz1h) every session that included a
       cell failed with "Could not find include file cells/th22.sp", 4 tests
       failed and 34 errored.
     - serious
     - The run folder's .spiceinit sets the path with ``setcs``, which keeps
       its case.
     - tests/test_ngspice.py::test_netlist_is_found_under_a_mixed_case_project_folder
       (fails with ``set``, passes with ``setcs``); .ci/run on a clone in a
       folder from ``mktemp -d``.

13 Return to NULL at -40 C and 1.60 V
-------------------------------------

Row CL-1 is the fault that the corner checks of release step 3 did not see.
Its repair lets a cross-check configuration hold the ``keeper-flip`` role, so
that the keepers are sized at tt, ss and ff at -40 C and 1.60 V as well (the
method, sections 10 and 11). One reviewer who had no part in the change was
given the requirements and the plan, and worked them through with its own
ngspice decks in a scratch folder, apart from the project's renderer. Its
findings are rows CL-2 to CL-7, CL-8 is the documents' part of the fault,
and CL-9 a fault of release step 3 that the length studies met.
The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - CL-1
     - th23, th33 and th34w2 kept Z at 1.596 to 1.599 V after every input
       fell at ss_n40C_1v60 (th34w2 also at ff_n40C_1v60), and th22 took
       15.4 ns. No configuration joined -40 C with 1.60 V.
     - serious
     - Three cold 1.60 V cross-checks with the flip role, and a keeper NMOS
       length chosen by the length study at all six flip corners.
     - The six config:cross-*-cold-1v60 rows of the commit that added the
       configurations, gone after the rebuild; reports/keeper.md.
   * - CL-2
     - (review decks) The probe walk gave 0.5 ns to a return to NULL or a
       set on the way to a start state, where the sweep gives 2 ns. th34w2
       at ss_n40C_1v60 with a 1.5 um keeper NMOS returned to NULL within
       0.838 ns at every fighting change, yet its keeper PMOS probe missed 10
       of its 12 start states (Z at 1.309 V), which empties the bracket and
       makes the length study reject the length.
     - serious
     - Every walk step in which the gate model's output changes keeps the
       whole 2 ns step. The other walk steps stay at 0.5 ns.
     - tests/test_decks.py::test_output_changes_of_the_th22_probe_walks and
       ::test_return_to_null_of_the_pmos_probe_keeps_the_whole_step. The
       th34w2 length study with 0.5 ns returns chose 2.5 um (keeper PMOS
       brackets empty at 1.5 and 2.0 um by missed start states); with the
       whole step it chose 1.5 um.
   * - CL-3
     - (reasoned) tests/faults/keeper_widened.patch replaces th22's whole
       ``.param`` line, ``keeper_ln=1.00`` included, so it no longer applies
       once the length changes, and signoff's fault check fails.
     - serious
     - The patch is drawn again on the new netlist, at twice the new lowest
       keeper PMOS flip limit.
     - signoff's [[fault]] in ``make check`` and in CI.
   * - CL-4
     - (reasoned) The three configurations add about 470 to 530 s of
       ngspice to CI's sample, and the plan recorded no figure for it.
     - minor
     - The budget row and the results, section 1, give this step's CI
       time. The flip probes at tt_n40C_1v60 never bound a device in review
       or in the length studies, but stay, because tt lies between ss and ff
       only by expectation.
     - .ci/run alone on two cores, in the results, section 1.
   * - CL-5
     - (review decks) Ten corners do not prove a continuous range. With the
       1.00 um keeper NMOS, th34w2 at ss_n20C_1v60 did not return to NULL at
       any of its four fighting changes, a corner outside the plan's set.
     - minor
     - No CI run added. In the review decks at 1.5 um the return to NULL
       was slowest at -40 C and 1.60 V and fell with temperature and supply
       (th34w2 at ss: 0.838 ns at -40 C and 1.60 V, 0.680 ns at -20 C,
       0.609 ns at 0 C, 0.674 ns at 1.65 V), and th22, th33 and th34w2
       returned within 0.85 ns at tt, ss, ff and fs at -40 C and 1.60 V, ss
       and ff at -20 C, ss at 0 C and ss at -40 C and 1.65 V. The documents
       name the corners that are checked.
     - Review decks only.
   * - CL-6
     - (reasoned) A longer keeper NMOS loads Z and slows the rising output
       (th22's slowest rise at tt 97.4 ps at 1.00 um against 106.1 ps at
       1.5 um in the length study), and signoff only compares the Liberty
       with its own simulation of the same netlist.
     - minor
     - The results, section 4, give the largest change of every arc between
       the Liberty before and after the repair.
     - ``bench/liberty_change.py`` on the two Liberty trees.
   * - CL-7
     - (reasoned) A build of the cold configurations alone ran their probes
       (about 60 s for th34w2) and said nothing of the widths it could not
       combine, and ``make lib CROSS=`` now exits 1.
     - minor
     - Such a build prints "keeper widths not combined" for every keeper
       gate. The method, section 10, states that ``make lib CROSS=`` exits 1.
     - tests/test_keeper.py::test_flip_configurations_alone_note_that_no_width_was_combined.
   * - CL-8
     - (documents) The README and the method named three sign-off corners
       and no range of temperature or supply, so a user could take the
       library to ss_n40C_1v60, a corner of the kit's own Liberty, where the
       gates deadlocked.
     - minor
     - One sentence in the README and in the method, section 11, states the
       range that the configurations check and that tables exist only at the
       sign-off corners.
     - Documents only.
   * - CL-9
     - (found while building) bench/keeper_length.py still called
       ``keeper.combine`` without the roles that release step 3 added, so
       the length study stopped with a TypeError after its sessions, and no
       test ran the bench.
     - minor
     - The bench passes the roles, and its choice is a function of its own.
     - tests/test_keeper_length.py::test_study_runs_at_every_flip_corner_and_writes_its_report
       (fails with the old call), and the choice in both orders.

The reviewer found the role rules, the fault's rebuild with
``--skip-keeper-check``, the DC hold of every kept state at ss_125C_1v60 with
keeper NMOS lengths of 1.0, 2.0 and 3.0 um, the keeper PMOS flip, and the
3 ps step at ss_n40C_1v60 (th34w2, 16 probe delays within 0.1 ps of a 1 ps
step) sound. It did not run the project's build, the length study, signoff
or CI, did not bisect widths at the new corners, and did not check mismatch.
