Tethra design review table
==========================

This table follows every finding made on review of the Tethra plan, under the
identifiers of the plan's own review (DR), of the review of this release's
changes to the simulation flow (PR) and of the second review of the plan (SR).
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
     - Hold is to be judged by a DC point in every held state with ``.nodeset``
       of n at each rail. Keeper sizing comes in release step 2 and is not built.
     - Not built. Rows plan:keeper:bisection and plan:keeper:no-keeper-case.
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
     - Step 1 records the session times in doc/results.rst. The maximum step
       had to be 3 ps, not 20 ps (see PR-4 and doc/method.rst section 3), so
       a point costs more than the plan assumed. Side-state screening is not
       built.
     - doc/results.rst; row plan:tables:side-state-screening.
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
     - tests/test_build.py::test_table_that_four_values_cannot_meet_still_misses
       (refinement level). The leaving out is not run by a test on real data,
       because no real table of inv or th22 misses after refinement.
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
     - tests/test_gates.py (54 steps for th33, 133 for th34w2, with coverage).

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
     - It is a run failure (WindowShort), and the build exits non-zero.
     - tests/test_build.py::test_missing_crossing_and_unsettled_output_are_told_apart
       (table level). A whole build with a short window is not run by a test.
   * - PR-3
     - Adding both the slew and the load value of a missing centre spent the
       load quota on inv, whose misses are all along slew.
     - minor
     - The axis is chosen by a one-dimensional check at the cell's edge
       midpoints. Candidates are ranked by their miss over half the bound.
     - tests/test_build.py::test_curved_data_is_met_by_added_values; the build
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
     - tests/test_build.py::test_pending_block_replaces_only_the_built_cells.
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
     - tests/test_build.py::test_missing_crossing_and_unsettled_output_are_told_apart.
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
       changed, and the row names every difference (doc/method.rst section 10).
     - Not built. Row plan:drift:report; the th33 fault must also run with a
       changed model hash.
   * - SR-2
     - The plan let a class of arcs carry up to 10 % or 4 ps once a measured
       reason is written, so an 8 % miss would pass.
     - serious
     - No class bound. Every arc is held to 5 % or 2 ps, and one that misses is
       left out and listed (doc/method.rst section 10).
     - Not built. Row plan:effort:no-class-bound.
   * - SR-3
     - A CI sample without th12, th33 and nor2_1 leaves the timed paths and a
       fault without their cells, and stale Liberty could ship.
     - serious
     - The sample must hold those cells and a release needs a full build
       (doc/method.rst section 10). CI builds every cell today.
     - Not built. Row plan:ci:sample-cells.

4 Where the plan was found wrong
--------------------------------

The plan's figures and rules that measurement in this release contradicted are
listed below.

* Model load takes 10 s here, not 4.8 s (doc/results.rst).
* A 20 ps maximum step moved an inverter output slew by 9.1 ps against a 1 ps
  step, so it cannot be the step of the tables (doc/method.rst section 3).
* "The centre's index value is added to its axis" leaves the axis open. The
  axis is chosen by a one-dimensional check (PR-3).
* Refinement needs rounds chosen from results, which a single batch deck
  cannot run. The session is kept open in pipe mode (PR-1).
* A left-out arc cannot stand under a ``tethra:arcs:`` key, because signoff
  refuses a row under which nothing fails. It stands under a key without the
  configuration's name (PR-6).
