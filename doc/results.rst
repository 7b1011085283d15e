Tethra results
==============

Tethra characterises the reference inverter (inv), the threshold gates th12,
th22, th23, th33 and th34w2 and the kit's sky130_fd_sc_hd__inv_2 and
sky130_fd_sc_hd__nor2_1 at tt_025C_1v80, ss_125C_1v60 and ff_n40C_1v95. Each
cell runs in one ngspice session a corner that loads the models once and frees
every transient's vectors after its point. A hysteresis gate starts each point
from an operating point at a forcing vector and reaches the arc's start state
one input a step (the method, section 4). The session of each gate with a
keeper also bisects its two keeper devices before its table points, and the
keeper widths are chosen from those three corners and tt, ss and ff at -40 C
and 1.60 V together. Arcs with several side states are screened at five grid
points. The written Liberty is judged by ``signoff run``, which re-simulates
it. Each figure below names the run that made it. Runs were made on this
project's machine on two cores (``taskset -c 0,1``) unless a table says
otherwise.

1 Run time
----------

CI builds the sample of every cell but th23, with the two kit cells, at every
corner (``make check SCOPE=sample``, judged by signoff/tethra-sample.toml),
because CI's whole time must stay within 24 minutes alone on two cores. The
run times of the two continuous-integration runs of this step, the repair of
the return to NULL at -40 C and 1.60 V, are listed in the table below, beside
those of the kit cells of release step 3 and of the repairs of the second and
first reviews of steps 2a and 2b. They come from ``CI=true HOME=$(mktemp -d)
/usr/bin/time -v taskset -c 0,1 bash .ci/run`` on clean clones of the commit
"README and method state the range over which the gates' function is
checked" and of the commit "CI run of the return-to-NULL repair in the
results and the budget row; the length study's choice tested", each in a
folder from ``mktemp -d`` (/tmp/tmp.W5hZVGsKf9, /tmp/tmp.Ul4vVO0RgG), alone on
the machine, and a third on a clean clone of the commit "Final read: one
gate-model helper for the outputs along a walk, one loader of bench scripts"
(/tmp/tmp.3Guzi7gC8d). The kit cells' three runs were made the same way on clean clones of
the commit "Kit cells inv_2 and nor2_1 through the bench; kit record and
corner roles; ...", of the commit "Kit record refuses an unknown key in every
table" and of the commit "Sessions keep the case of the project folder in
sourcepath (setcs); ...", the third in a folder from ``mktemp -d``. A run on
such a clone before that commit failed in pytest, because ngspice lowercased
the folder of its ``sourcepath`` and found no cell netlist (the design review
table, row KC-5). The second review's repairs were run five times, on clean
clones of the commit "Review rows RV-9 to RV-16 and SR-5, ..." (twice) and of
three later commits that changed only documents, signoff/pending and tests.
The build is the no-cache build of build-check, which runs every sign-off and
cross-check configuration of the sample cells in one pool of two workers,
longest session first. The signoff times are the seconds that signoff printed
for its checks.

=====================================  ========================  ========================  =======================================  ==============
Step                                   This step, three runs     Kit cells, three runs     Second repairs, five runs                First repairs
=====================================  ========================  ========================  =======================================  ==============
pytest                                 194.5, 209.6, 190.9 s     199.2, 231.4, 265.7 s     238.9, 246.3, 276.9, 262.1, 181.4 s      212.9 s (1058)
build-check, two workers               1166.5, 1193.1, 1133.4 s  1393.2, 1276.1, 1363.3 s  1139.7, 1217.3, 1312.5, 1023.8, 924.4 s  1049.4 s (35)
signoff checks other than faults       67, 57, 58 s              73, 86, 98 s              66, 64, 56, 45, 41 s                     53 s
signoff check faults (widened keeper)  65, 51, 58 s              81, 89, 77 s              81, 90, 85, 64, 53 s                     75 s
venv, pip and the rest                 9, 16, 9 s                15, 12, 0 s               32, 27, 47, 30, 31 s                     28 s
.ci/run, whole                         1502, 1527, 1449 s        1761, 1694, 1804 s        1558, 1645, 1778, 1425, 1231 s           1418 s
=====================================  ========================  ========================  =======================================  ==============

The runs of this step took 1502 s (25.0 minutes), 1527 s (25.5 minutes) and
1449 s (24.2 minutes), over the 24 minutes alone on two cores, and each ended
with SIGNOFF PASS tethra-sample, with its reference check at 6.74 %
(tt_025C_1v80) and 12.96 % (ff_n40C_1v95) and the largest process at 594 MB.
They held 1410, 1422 and 1422 tests, and their 70 sessions took 2271.9 s,
2331.1 s and 2212.2 s of ngspice. In the first run the 21 sessions of the
three cold 1.60 V configurations took 417.9 s of it (423.8 s in the second):
th34w2 59.9 to 77.3 s each with its flip probes, th33 25.0 to 26.7 s, th22
13.3 to 15.7 s and the four cells without a keeper 6.7 to 9.4 s, about 209 s
on two workers. The other 49 sessions took 1854.0 s and 1907.2 s, against
2447.1 to 2697.3 s in the kit cells' three runs, although the repair did not
shorten th34w2's session. Built by ``tethra build th34w2 --config
signoff-typical --no-cache --jobs 1`` from clean clones of the commit before
this step and of the commit "README and method state the range ...", side by
side on cores 2 and 3 (one run each), th34w2 at tt_025C_1v80 took 256.8 s
before and 268.3 s after. The machine of these runs was therefore faster than
that of the kit cells' runs, and on their machine the same CI would have taken
longer. CI therefore still does not stay within 24 minutes on this machine,
and the figure stands in signoff/pending (plan:budget:ci-two-cores). The
faster build of release step 6b (models of the devices a cell uses, 8.5 s to
about 0.2 s a session) is the planned remedy.

The kit cells' runs took 1761 s (29.4 minutes), 1694 s (28.2 minutes) and
1804 s (30.1 minutes), each with SIGNOFF PASS tethra-sample. The pytest runs
held 1387, 1393 and 1398 tests. The parts of the third run add up to 1804 s
within a second, so its row of venv and the rest shows 0 s. In the first run
the fourteen sessions of the kit cells took 421.1 s of ngspice (355.7 s and
385.2 s in the other two): nor2_1 84.6, 59.1 and 96.3 s at tt_025C_1v80,
ss_125C_1v60 and ff_n40C_1v95, inv_2 38.5, 29.5 and 39.5 s, and their eight
cross-check sweeps 8.5 to 10.6 s each.

In the five runs of the second review's repairs, the first three took 1558 s,
1645 s and 1778 s and the last two 1425 s and 1231 s, each ending with SIGNOFF
PASS tethra-sample. Those repairs did not slow the sessions. th34w2 at
tt_025C_1v80, built by ``tethra build th34w2 --config signoff-typical
--no-cache --jobs 1`` from clean clones of the commit before the repairs and
of theirs, side by side on cores 0 and 1 and then on the swapped cores, took
329.8 s and 340.5 s before and 330.1 s and 345.8 s after. The machine ran the
same 35 sessions in 2182.8 s, 2334.8 s, 2526.4 s, 1979.6 s and 1789.5 s of
ngspice against 2059.5 s in the runs of the first repairs.

The first repairs' run took 1418 s (23.6 minutes), and a second run on a
clean clone of their last commit, "One test for both bounds of the maximum
step", took 1322 s (22.0 minutes) alone: pytest 207.3 s for 1068 tests, the
build 966.8 s (1897.7 s of ngspice), the four checks 48 s and the fault 69 s.
The machine of those runs ran the same sessions about 1.8 times slower than
that of step 2c, although no session's points or probes changed. The first
repairs left a session's time within the spread of repeated runs: th12 at
tt_025C_1v80, built alone on core 7 by ``tethra build th12 --config
signoff-typical --no-cache --jobs 1`` one run after the other, took 60.0 s and
53.5 s at the commit before them and 54.4 s and 58.3 s after. th22 at
tt_025C_1v80, built the same way on cores 6 and 7 with the two commits side by
side and then on the swapped cores, twice, took 56.4 to 62.6 s before (probe
phase 5.6 to 6.0 s) and 58.3 to 63.7 s after (5.4 to 6.4 s). The model load
of a deck that includes a netlist by its path from the project's root through
``sourcepath`` took 8.04 s on average over six runs, against 8.26 s with the
absolute path.

The session seconds of every cell and corner are listed in the table below.
The five sample cells come from the CI build of the first repairs on two
workers and the two kit cells from the first CI build of release step 3. th23
is not in the sample, so its figures come from the no-cache build of ``make
lib JOBS=5`` of the first repairs on five cores, alone on the machine. The
column of cross-checks holds the four skewed ones, whose sessions run only the
corner witness and the sweep. The cold 1.60 V sessions are given above.

======  ================  ================  ================  =======================
Cell    tt_025C_1v80      ss_125C_1v60      ff_n40C_1v95      Cross-check (each)
======  ================  ================  ================  =======================
inv     22.2 s            17.8 s            24.6 s            7.8 to 8.8 s
th12    54.5 s            57.4 s            56.5 s            7.8 to 8.2 s
th22    72.1 s            70.1 s            63.6 s            7.5 to 9.3 s
th23    179.5 s (five)    178.4 s (five)    190.0 s (five)    12.9 to 15.4 s (five)
th33    149.2 s           165.6 s           145.1 s           11.1 to 14.4 s
th34w2  295.2 s           296.0 s           325.7 s           23.2 to 24.6 s
inv_2   38.5 s            29.5 s            39.5 s            8.5 to 9.8 s
nor2_1  84.6 s            59.1 s            96.3 s            8.5 to 10.6 s
======  ================  ================  ================  =======================

In step 2c the same check took 733 s on its machine, with th34w2 at 154 to
187 s a corner on two workers. pytest took 85 s there, because the tests that
run ngspice share their sessions and run them on the CPUs of the affinity set
ahead of the tests that read them. On this project's machine the whole test
suite of the commit before the first repairs (960 tests) and after them (1058
tests) took 220.5 s and 221.1 s on two cores each, run side by side on cores
0 and 1 and cores 2 and 3, so the tests added by the first repairs cost no
measurable time.

In step 2c, ``make check JOBS=6`` on a clean clone of its commit, with an
empty HOME, on cores 2 to 7 of its machine, ran the tests (957 in 43.9 s), the no-cache build
of all six cells at the seven corners (42 sessions, 1238.8 s of ngspice, 218.2 s
on six workers), the comparison of pending rows and Verilog, and ``signoff run
signoff/tethra.toml`` whole, in 5 minutes 29 s. The whole library therefore
takes 20.6 minutes of ngspice on one core, against the budget of 45 minutes
and the 4825 s of release step 2.

The walk from NULL and the kept vectors were measured against the forced start
with cleared plots by ``taskset -c 7 .venv/bin/python bench/point_start.py
th34w2 --config slow-sign-off``, which runs the first table round of a th34w2
session (400 points: every side state of a screened arc at the five screening
points, every other arc over the grid and the cell centres) in one session
each way, one after the other on one core. Its output is quoted below.

.. code-block:: text

   th34w2 at ss_125C_1v60 (slow-sign-off), 400 points in rounds of 24, old then new way on core 7
   the first table round of the cell's session: every arc and side state
   Way   Start      Vectors    Model load     Points  Peak memory
   old   walk       kept           4.26 s    179.6 s    1329.7 MB
   new   forced     destroyed      3.32 s     47.4 s      82.6 MB
   Point time ratio (old / new): 3.79
   Largest delay difference: 9.232 ps, 0.577 of max(5 % of the old value, 2 ps), at B.fall.A0C0D0.s0.01.l1.4
   Largest slew difference: 0.465 ps, 0.126 of max(5 % of the old value, 2 ps), at B.fall.A0C0D0.s0.5.l1.4
   Design expectation (ratio at least 2, new peak under 200 MB): met

The largest difference between the two ways is th34w2's B fall, which the
forced start moves toward signoff's value (section 3). The memory of the new
way is 82.6 MB against the budget of 200 MB.

The bench was first written with another sample, every arc and side state
alike at five grid slews and three grid loads (240 points), which it keeps as
``--sample grid``. That sample gave a ratio of 1.47 with the all-high start
and gives 1.59 with the forced start (``taskset -c 7 .venv/bin/python
bench/point_start.py th34w2 --config slow-sign-off --sample grid``: 57.8 s
against 36.3 s, 501.9 MB against 82.4 MB), under the ratio of 2 that the step
expected. It weighs th34w2's sixteen arc and side-state pairs equally, while a
session runs 340 of its 400 first-round points on the four falling arcs,
whose walk was seven steps long, and the first-round sample was chosen after
the grid sample's figure was seen. Both figures stand, and the grid sample's
ratio under 2 is a miss of step 2c's benchmark.

The figures of release step 1 are kept below for comparison. They were
measured at the commit "Method on inv and th22 at tt_025C_1v80" by
``taskset -c 0,1 .venv/bin/python bench/session_cost.py --sample 4``. The
one-deck-a-point time is the mean of four single-point decks spread over the
session's points, times the session's number of points.

=============================  ===========  ===========
Figure                         inv          th22
=============================  ===========  ===========
Model load (one deck, op)      9.91 s       9.91 s
Points in the session          300          340
Session, whole                 32.3 s       92.8 s
One grid point in a session    0.074 s      0.244 s
One deck a point, mean         10.3 s       11.0 s
One deck a point, all points   3092 s       3750 s
Ratio to the session           95.9         40.4
=============================  ===========  ===========

2 Keeper bisection
------------------

The keeper widths are listed in reports/keeper.md, which ``make`` writes, and
the length studies in reports/keeper_length_CELL.md, which
``bench/keeper_length.py`` wrote with the command named in each. The flip
limits of the no-cache ``make lib JOBS=5`` of the repair of the return to NULL
(80 sessions at the ten configurations, 3102.5 s of ngspice, 661.4 s on five
workers while the length studies shared the machine) are listed below (um),
at the three sign-off corners and at tt, ss and ff at -40 C and 1.60 V.

=======  ======  =============  =============  =============  =============  =============  =============  ============  ======
Cell     Device  tt_025C_1v80   ss_125C_1v60   ff_n40C_1v95   tt_n40C_1v60   ss_n40C_1v60   ff_n40C_1v60   Binding       Margin
=======  ======  =============  =============  =============  =============  =============  =============  ============  ======
th22     XKP     2.461-2.467    1.903-1.910    5.250-5.256    2.993-2.999    2.763-2.769    5.460-5.467    ss_125C_1v60  1.483
th22     XKN     1.135-1.142    1.319-1.326    0.932-0.938    0.624-0.630    0.519-0.525    0.689-0.696    ss_n40C_1v60  0.099
th23     XKP     2.454-2.461    1.890-1.897    5.250-5.256    2.993-2.999    2.776-2.783    5.460-5.467    ss_125C_1v60  1.470
th23     XKN     1.122-1.129    1.299-1.306    0.899-0.906    0.610-0.617    0.512-0.519    0.637-0.643    ss_n40C_1v60  0.092
th33     XKP     2.743-2.750    2.107-2.113    5.401-5.407    3.334-3.340    3.104-3.111    5.611-5.617    ss_125C_1v60  1.687
th33     XKN     1.122-1.129    1.299-1.306    0.899-0.906    0.610-0.617    0.505-0.512    0.637-0.643    ss_n40C_1v60  0.085
th34w2   XKP     2.448-2.454    1.870-1.877    5.250-5.256    2.993-2.999    2.789-2.796    5.453-5.460    ss_125C_1v60  1.450
th34w2   XKN     1.116-1.122    1.280-1.286    0.860-0.866    0.597-0.604    0.499-0.505    0.584-0.591    ss_n40C_1v60  0.079
=======  ======  =============  =============  =============  =============  =============  =============  ============  ======

Every keeper device of every gate holds every held state at the minimum width
of 0.42 um at ss_125C_1v60, so every chosen width is the minimum, and every
netlist carries it. Each keeper PMOS (0.15 um long) is bound at ss_125C_1v60,
as before the repair. Each keeper NMOS (1.50 um long) is bound at
ss_n40C_1v60, where the hvt go-to-null stack is weakest, with margins of
0.079 um (th34w2) to 0.099 um (th22). The keeper NMOS limit at
tt_n40C_1v60 lies between those at ss and ff on every gate. The bisection
costs no session of its own. Its probes run inside the gates' sessions: 26
and 28 probes at the three sign-off corners and 24 to 26 at the cold 1.60 V
ones, each count including the two confirmation probes of each device. Flip
probes keep 2 ns for each fighting change and for each set or return to NULL
on the way, and 0.5 ns for the other walk steps, so the probe phase took 7.6
to 8.6 s a corner for th22, 20.5 to 26.2 s for th23, 15.0 to 17.7 s for th33
and 49.2 to 62.7 s for th34w2 in that build (reports/keeper.md).

Every confirmation probe agreed with its bracket: at 0.9 times the low end
every device still let its opposing block flip Z, and at 1.1 times the high
end none did, at every corner (48 of 48). Both ends of every bracket lie in
one model bin, which reports/keeper.md lists per device and corner
(phighvt_model.16, .24 and .32 for the keeper PMOS, nshort_model.28, .36 and
.44 for the keeper NMOS). A walk of 0.2 ns steps, its return to NULL
included, is too short for th22 at ss_125C_1v60 (Z at 0.358 V before the
second fighting change), and such a probe fails as a probe error, not as a
flip (tests/test_cleared_plots.py).

Each keeper device's flip limit is compared at its binding corner with a
DC-current hand width, the width at which the keeper's current equals the
opposing stack's with n at the output inverter's switching voltage. The bound
is a factor of 1.5 either way. The table below gives the figures that
``.venv/bin/python -m pytest -q -s tests/test_keeper_runs.py -k "hand or held"``
printed in the repair of the return to NULL, from th22's bisection in the same file.

======  ============  ===========  ==============  ====================  ==========  =====
Device  Corner        n held at    Opposing stack  Keeper at low end     Hand width  Ratio
======  ============  ===========  ==============  ====================  ==========  =====
XKP     ss_125C_1v60  0.7442 V     136.95 uA       149.15 uA, 1.9031 um  1.7474 um   1.089
XKN     ss_n40C_1v60  0.6673 V     38.59 uA        33.42 uA, 0.5185 um   0.5987 um   0.866
======  ============  ===========  ==============  ====================  ==========  =====

The set stack of XKP has both inputs high and the keeper PMOS its gate at 0 V.
The go-to-null stack of XKN has both inputs low and the keeper NMOS its gate at
VDD. Both decks print the raw branch currents, and the tests refuse a pair whose
signs do not fight, because at the bisected width a swapped pair would only
invert the ratio.

The same run compares the hold voltage of one held state with a second
operating point. In state A=0, B=1 (Z = 0) at ss_125C_1v60 and the committed
widths, the probe session's DC point gave Z = 1.13553e-08 V, and an ``op`` of
th22 alone, written apart from the probe template with ``.nodeset`` of n at
VDD, gave Z = 1.13553e-08 V with n at 1.6 V (bound 1 mV).

The probes and the sweep agree at the flip limits. tests/test_keeper_runs.py
bisects each device of th22 at its binding corner and runs the whole sweep on
netlist copies: with the keeper PMOS at twice its flip limit at ss_125C_1v60,
or the keeper NMOS at twice its flip limit at ss_n40C_1v60, the sweep fails
(only at steps that expect 1, or only at steps that expect 0), and 0.01 um
under each limit it passes.

The th22 with no keeper (tests/cases/cells/th22_no_keeper.sp) fails the DC
hold test at ss_125C_1v60 in both states that hold Z = 0, with Z at 1.575 V
(A=0, B=1) and 1.504 V (A=1, B=0), while a 1 us transient in A=1, B=0 leaves Z
at 0.000 V, inside its band. The drawn th22 holds all four held states (Z at
0.000 V and 1.600 V).

3 Accuracy against signoff
--------------------------

``signoff run signoff/tethra-sample.toml`` in both CI runs of the repair of the
return to NULL (section 1) ended with SIGNOFF PASS for the seven sample cells
at the three corners: rebuilt 21 of 21, liberty 82 of 82, logic 42 of 42,
arcs 405 of 405, reference 2 of 2 and faults 1 of 1, with the same worst
errors as the full check below (2.21 %, 6.47 ps, and on the changed gates
1.24 % and 3.32 ps), read from build/signoff/tethra-sample/report.json of
each run.

``signoff run signoff/tethra.toml`` whole, in the full ``make check JOBS=6``
of the repair of the return to NULL on a clean clone with an empty HOME
(1410 tests, 80 sessions of 3126.8 s of ngspice in 551.9 s, 792 s in all),
ended with SIGNOFF PASS for all eight cells at the three corners: rebuilt 24
of 24, liberty 92 of 92, logic 48 of 48, arcs 486 of 486, reference 2 of 2
(6.74 % at tt_025C_1v80 and 12.96 % at ff_n40C_1v95, unchanged) and faults 1
of 1. Its lock check was not applicable, because the clone had no lock file
beside it. Over the 431 delay and slew items above 5 ps, the worst relative
error was 2.21 % (0.38 ps, nor2_1 B to Y fall delay at ff_n40C_1v95 between
grid points) and the worst absolute error 6.47 ps (1.77 %, th12 A to Z fall
delay at ss_125C_1v60 between grid points), against the bound of 5 % or 2 ps.
On the four gates whose keeper changed, the worst were 1.24 % (1.17 ps,
th34w2 C to Z rise transition at tt_025C_1v80) and 3.32 ps (0.83 %, th34w2 A
to Z fall delay at ss_125C_1v60 between grid points). The one item under
5 ps, inv_2 A to Y fall delay at ff_n40C_1v95 (-0.47 ps in ngspice), missed
the table by 0.42 ps. The figures were read from
build/signoff/tethra/report.json of that run, taking the slowest side state
of each item.

``signoff run signoff/tethra-sample.toml`` in the CI run of the first repairs ended with
SIGNOFF PASS for the five sample cells at the three corners. Its rebuilt check
found the 15 committed Liberty files of the sample equal to the rebuilt ones,
its liberty check passed 62 of 62 items, its logic check 30 of 30, and its arcs
check re-simulated 288 delay and slew items and 36 pin capacitances and passed
all 324. The worst relative error was 2.10 % (1.40 ps, inv A to Y fall delay
at ss_125C_1v60 between grid points, slew 103.4 ps, load 3.575 fF), and the
worst absolute error 6.47 ps (1.77 %, th12 A to Z fall delay at ss_125C_1v60
between grid points, slew 380.5 ps, load 21.4 fF), against the bound of 5 %
or 2 ps. The widened-keeper fault turned the item
liberty:th22/ss_125C_1v60/present from pass to fail. The figures were read
from build/signoff/tethra-sample/report.json of that run.

Both CI runs of the second review's repairs gave the same items, and the
second of them the same worst errors, 2.10 % (1.40 ps, inv A to Y fall delay
at ss_125C_1v60 between grid points) and 6.47 ps (1.77 %, th12 A to Z fall
delay at ss_125C_1v60 between grid points), read from
build/signoff/tethra-sample/report.json of that run (the larger ngspice value
of each item against the table).

``signoff run signoff/tethra.toml`` whole, in the full ``make check`` of step 2c above,
ended with SIGNOFF PASS for all six cells at the three corners: lock 2 of 2,
rebuilt 18 of 18, liberty 72 of 72, arcs 405 of 405, logic 36 of 36 and faults
1 of 1, with spec, reference and goals not applicable (no kit cell is built
yet). Its worst arcs item was the same as in the CI run, 2.10 % (1.40 ps, inv
A to Y fall delay at ss_125C_1v60 between grid points), and its worst absolute
error 6.47 ps (th12 A to Z fall at ss_125C_1v60). The figures were read from
build/signoff/tethra/report.json of that run.

``signoff run signoff/tethra.toml --only liberty,logic,arcs -D libdir=lib``
judged the committed libraries of all six cells at the three corners after
``make lib JOBS=5`` of the first repairs, on five cores. It passed 72 of 72 liberty
items, 36 of 36 logic items and 405 of 405 arcs items (360 delay and slew
items and 45 pin capacitances). The worst relative error was 2.10 % (1.40 ps,
inv A to Y fall delay at ss_125C_1v60 between grid points, slew 103.4 ps,
load 3.575 fF), and the worst absolute error 6.47 ps (1.77 %, th12 A to Z fall
delay at ss_125C_1v60 between grid points, slew 380.5 ps, load 21.4 fF), both
against the bound of 5 % or 2 ps. signoff's worst item of release step 2,
th34w2 B to Z fall delay at ss_125C_1v60 (slew 36.8 ps, load 1.4 fF), moved
from 2.57 % (8.69 ps) to 0.21 % (338.9 ps in the table against signoff's
338.2 ps). The all-high start that step 2c built first had moved it the
other way, to 3.80 % (325.3 ps), in the same run on its libraries. The
figures were read from build/signoff/tethra/report.json of those runs, taking
signoff's slowest side state at each item. The rebuilt, faults and lock
checks were not run in them.

4 Changes of the tables
-----------------------

The first repairs changed no table. Two no-cache builds of the whole
library at the seven configurations, ``make lib JOBS=8`` while other runs
shared the machine and ``make lib JOBS=5`` alone (42 sessions, 2876.6 s of
ngspice, 600.1 s on five workers), each left lib/, verilog/ and the block of
signoff/pending byte-identical to the commit before the repairs, whose decks
named the netlists by their absolute paths. Only the reports changed, in
their wording and in reports/keeper.md's probe seconds and row order.

The repairs of the second review of steps 2a and 2b changed no table either.
Every session deck names the screening rule since then, so no cache entry
served the no-cache ``make lib JOBS=6`` that followed them (42 sessions,
3106.5 s of ngspice, 580.2 s on six workers while nothing else ran). It left
lib/, verilog/ and signoff/pending byte-identical to the commit before the
repairs (``git diff`` empty). reports/keeper.md differed only in its probe
seconds, and the committed one, whose figures section 2 quotes, was kept.

The forced start of step 2c changed only the tables of the hysteresis gates,
and only their falling arcs by more than 0.3 ps. The largest change of each
cell and corner against the tables of release step 2 is listed in the table below. It
comes from ``.venv/bin/python bench/liberty_change.py --old OLD --new lib
--markdown``, where OLD holds the Liberty of the commit "CI time over its
budget in the last run, in pending and the results", compared at every grid
point that both tables hold. inv and th12 did not change.

======  ================  ==============  ===============================  =====================
Cell    Corner            Arc             Largest delay change             Largest transition
======  ================  ==============  ===============================  =====================
th22    tt_025C_1v80      A fall          +0.001 ps (0.00 %)               0.000 ps
th22    ss_125C_1v60      A fall          +0.023 ps (0.00 %)               -0.001 ps
th22    ff_n40C_1v95      A fall          +0.001 ps (0.00 %)               0.000 ps
th23    tt_025C_1v80      B fall          -0.163 ps (-0.07 %)              -0.006 ps
th23    ss_125C_1v60      A fall          -0.259 ps (-0.04 %)              +0.017 ps
th23    ff_n40C_1v95      B fall          -0.200 ps (-0.09 %)              -0.008 ps
th33    tt_025C_1v80      C rise          -0.071 ps (-0.04 %)              +0.006 ps
th33    ss_125C_1v60      C rise          -0.137 ps (-0.06 %)              +0.011 ps
th33    ff_n40C_1v95      C rise          -0.080 ps (-0.04 %)              +0.009 ps
th34w2  tt_025C_1v80      B fall          +4.270 ps (+1.48 %)              -0.219 ps
th34w2  ss_125C_1v60      B fall          +10.706 ps (+2.53 %)             -0.465 ps
th34w2  ff_n40C_1v95      C fall          +2.395 ps (+0.54 %)              +0.023 ps
======  ================  ==============  ===============================  =====================

th34w2's B fall grew most (at slew 261 ps and 2.54 fF at ss_125C_1v60),
because its start now holds A and B high with C and D low, as signoff's does,
so the nodes between C, D and n leak to their DC level at the operating point
instead of being left by a walk. Its other arcs moved by 3.1 ps or less
(A fall at ss_125C_1v60, -0.47 %). The rising arcs of th22, th23 and th34w2 did
not change, because their forced start is the walk from NULL of release step
2. The 0.5 ns steps before the last settling step moved th33's and th34w2's
rising arcs with two high side inputs by 0.14 ps or less.

The repair of the return to NULL at -40 C and 1.60 V lengthened every keeper
NMOS from 1.00 um to 1.50 um and changed the tables of the four hysteresis
gates alone. The largest delay change of each gate's rising and falling
outputs against the tables before the repair is listed in the table below, in
ps and in % of the old delay. It comes from ``.venv/bin/python
bench/liberty_change.py --old OLD --new lib --markdown``, where OLD holds the
Liberty of the commit "Sweep cross-checks at tt, ss and ff, -40 C, 1.60 V:
...", compared at every grid point that both tables hold. inv, th12 and both
kit cells did not change.

======  ============  ================================  ==================================
Cell    Corner        Largest rise delay change         Largest fall delay change
======  ============  ================================  ==================================
th22    tt_025C_1v80  A rise +9.166 ps (+5.01 %)        B fall -64.242 ps (-10.02 %)
th22    ss_125C_1v60  A rise +12.861 ps (+1.64 %)       B fall -48.627 ps (-6.46 %)
th22    ff_n40C_1v95  A rise +7.858 ps (+6.51 %)        A fall -98.690 ps (-16.32 %)
th23    tt_025C_1v80  B rise +9.410 ps (+4.37 %)        C fall -66.123 ps (-10.18 %)
th23    ss_125C_1v60  B rise +13.355 ps (+4.24 %)       C fall -50.707 ps (-6.61 %)
th23    ff_n40C_1v95  B rise +7.958 ps (+5.36 %)        B fall -111.500 ps (-16.93 %)
th33    tt_025C_1v80  C rise +9.278 ps (+5.96 %)        C fall -66.292 ps (-10.28 %)
th33    ss_125C_1v60  B rise +13.073 ps (+5.23 %)       C fall -50.813 ps (-6.68 %)
th33    ff_n40C_1v95  C rise +7.939 ps (+7.99 %)        B fall -112.055 ps (-17.13 %)
th34w2  tt_025C_1v80  B rise +9.650 ps (+3.74 %)        D fall -66.969 ps (-10.28 %)
th34w2  ss_125C_1v60  B rise +13.910 ps (+3.71 %)       D fall -51.958 ps (-6.70 %)
th34w2  ff_n40C_1v95  B rise +8.066 ps (+4.40 %)        C fall -135.615 ps (-18.96 %)
======  ============  ================================  ==================================

Every rising output is slower, by 7.9 to 13.9 ps, because the longer keeper
NMOS loads Z with more gate charge, and the largest change lies at the
slowest input and the lightest load in most rows. Every falling output is
faster, by up to 135.6 ps at the slowest input and the heaviest load
(0.5 ns, 50 fF), because the weaker keeper NMOS fights the go-to-null stack
less while n rises slowly. The largest transition changes are +23.7 ps
(+3.1 %) on rising outputs at ss_125C_1v60 and +10.3 ps (+16.7 %) on th22's
B fall at ss_125C_1v60, 0.5 ns and 1.4 fF.

5 History effect
----------------

A gate that has held a state for microseconds starts its edge with its stack
nodes at their leakage level, while the tables start from the forced start.
``.venv/bin/python bench/history.py --jobs 4 --report FILE`` measured the
difference (delay from an operating point taken in the held state less the
delay from the forced start) on every arc and side state of th22, th23, th33
and th34w2 with the 1.50 um keeper NMOS at the four grid corners and the grid
centre, at the three sign-off corners, in 12 sessions and 84 s on four
workers. The worst difference of
each arc over its side states and the five places is listed in the table
below, in ps and in % of the forced delay at the same place. A positive
figure means that the held gate is slower. No STA model carries this effect.

======  ======  ====================  ====================  ====================
Cell    Arc     tt_025C_1v80          ss_125C_1v60          ff_n40C_1v95
======  ======  ====================  ====================  ====================
th22    A rise  0.00 ps (0.00 %)      0.00 ps (0.00 %)      0.00 ps (0.00 %)
th22    A fall  +1.21 ps (+0.55 %)    +2.41 ps (+0.82 %)    +0.65 ps (+0.34 %)
th22    B rise  +0.39 ps (+0.24 %)    +0.91 ps (+0.40 %)    +0.21 ps (+0.15 %)
th22    B fall  0.00 ps (0.00 %)      -0.01 ps (0.00 %)     0.00 ps (0.00 %)
th23    A rise  +2.15 ps (+0.88 %)    +3.12 ps (+0.36 %)    +1.46 ps (+0.86 %)
th23    A fall  +5.23 ps (+1.40 %)    +11.63 ps (+2.63 %)   +3.27 ps (+1.45 %)
th23    B rise  +0.60 ps (+0.32 %)    +1.46 ps (+0.52 %)    +0.33 ps (+0.08 %)
th23    B fall  +2.31 ps (+0.93 %)    +4.51 ps (+1.35 %)    +1.41 ps (+0.83 %)
th23    C rise  +0.61 ps (+0.36 %)    +1.41 ps (+0.59 %)    +0.31 ps (+0.08 %)
th23    C fall  0.00 ps (0.00 %)      -0.01 ps (0.00 %)     0.00 ps (0.00 %)
th33    A rise  -0.05 ps (-0.01 %)    -0.30 ps (-0.05 %)    0.00 ps (0.00 %)
th33    A fall  +5.01 ps (+1.34 %)    +10.93 ps (+2.47 %)   +3.05 ps (+1.35 %)
th33    B rise  -1.05 ps (-0.19 %)    -6.45 ps (-0.82 %)    +0.37 ps (+0.28 %)
th33    B fall  -1.11 ps (-0.28 %)    -2.25 ps (-0.30 %)    +1.55 ps (+0.98 %)
th33    C rise  +1.50 ps (+0.91 %)    +3.42 ps (+1.37 %)    +0.76 ps (+0.17 %)
th33    C fall  -0.07 ps (-0.01 %)    -0.26 ps (-0.04 %)    -0.01 ps (0.00 %)
th34w2  A rise  +4.52 ps (+1.80 %)    +6.26 ps (+0.72 %)    +3.08 ps (+1.72 %)
th34w2  A fall  +14.57 ps (+3.65 %)   +27.23 ps (+5.60 %)   +8.65 ps (+3.23 %)
th34w2  B rise  +0.90 ps (+0.41 %)    +2.06 ps (+0.62 %)    +0.46 ps (+0.24 %)
th34w2  B fall  0.00 ps (0.00 %)      -0.59 ps (-0.12 %)    0.00 ps (0.00 %)
th34w2  C rise  -1.75 ps (-0.31 %)    -9.35 ps (-1.16 %)    +0.44 ps (+0.10 %)
th34w2  C fall  0.00 ps (0.00 %)      -0.43 ps (-0.15 %)    0.00 ps (0.00 %)
th34w2  D rise  +1.50 ps (+0.87 %)    +3.25 ps (+1.25 %)    +0.79 ps (+0.17 %)
th34w2  D fall  0.00 ps (0.00 %)      -0.01 ps (0.00 %)     0.00 ps (0.00 %)
======  ======  ====================  ====================  ====================

The largest is th34w2's A fall at ss_125C_1v60: +27.23 ps (+5.60 %) at slew
0.5 ns and 1.4 fF, and +7.16 % at slew 0.01 ns and 1.4 fF, beyond the table
bound of 5 % or 2 ps. Its go-to-null stack nodes sit at 0.80, 0.79 and
0.75 V (ga, gb, gc) after the forced start and at 0.38, 0.37 and 0.34 V held,
so the held gate must charge them further before n rises. With the 1.00 um
keeper NMOS of release step 3 the same arc gave +24.38 ps (+4.94 %). Arcs whose forced start already leaves the stack at its DC
level (th34w2's B, C and D falls, the falling arc of th22's B and th23's C)
show no difference. Some rising arcs of th33 and th34w2 are faster held
(th34w2 C rise by 9.35 ps at ss_125C_1v60), and the node voltages of those
arcs were not examined further.

The history figure was checked at one point by a charge-sharing estimate that
the bench prints: th34w2 A fall at ss_125C_1v60, slew 70.7 ps, 8.37 fF, where
the held start was 22.97 ps slower (398.94 ps forced, 421.90 ps held). The
capacitances of ga, gb, gc and n (1.477, 1.669, 1.576 and 7.429 fF) are the
BSIM4 terminal, overlap and junction capacitances at the held operating
point. The extra charge the held start needs is the sum of each node's
capacitance times its forced less its held voltage at the edge, 2.108 fC, and
the forced run moved 13.20 fC in its delay, a stack current of 33.08 uA. That
plain estimate, 63.7 ps, is 2.78 times the measured difference and misses the
factor of 2. Weighing each node's extra and moved charge by its depth in
devices below VPWR (1 for ga to 4 for n), as an RC ladder's Elmore delay
does, gives 38.8 ps, 1.687 times the measured difference, inside the factor
of 2. The weighted estimate was written after the plain one missed in release
step 3 (3.29 and 1.975 times), and the bench prints both with their
verdicts.

6 Characterisation figures
--------------------------

The figures of each corner are listed in reports/CONFIG.md, which ``make``
writes. The sweeps, which run the shortest covering walk of each gate model,
are listed below.

==========  ============  ======================================================
Cell        Walk steps    Result in the full build
==========  ============  ======================================================
inv         2             every step passes at all ten corners
th12        8             every step passes at all ten corners
th22        16            every step passes at all ten corners
th23        46            every step passes at all ten corners
th33        54            every step passes at all ten corners
th34w2      133           every step passes at all ten corners
==========  ============  ======================================================

The ten corners are the three sign-off corners, the four skewed cross-check
corners (sf and fs at 125 C, 1.60 V and at -40 C, 1.95 V) and tt, ss and ff
at -40 C and 1.60 V. Both kit cells pass every step at all ten as well. Before
the repair, the build of the three cold 1.60 V configurations on the drawn
netlists (24 sessions, 241.1 s of ngspice) failed th22 (5 of 16 steps, Z at
1.614 V after B fell to NULL), th23 (14 of 46), th33 (19 of 54) and th34w2
(46 of 133) at ss_n40C_1v60, and th34w2 at ff_n40C_1v60 (46 of 133) and
tt_n40C_1v60 (32 of 133), each first at a return to NULL. A th33 whose set
block takes B where it should take C fails its sweep at tt_025C_1v80
(tests/test_sweeps.py), and every failing step expects 0.

The rest of the range was swept once with the repaired netlists, in a
scratch copy of the tree whose corner table and configurations held ten more
sweep-only corners: tt, ss and ff at 125 C and 1.95 V, tt and ss at -40 C and
1.95 V, tt and ff at 125 C and 1.60 V, and ss at -20 C and 1.60 V, at -40 C
and 1.70 V and at 25 C and 1.80 V. ``tethra build`` of the eight cells at
those ten configurations (80 sessions, 1105.9 s of ngspice, 282.1 s on four
workers) passed every step of every cell at every one of them. With
ss_125C_1v60, ff_n40C_1v95 and the three cold 1.60 V corners of the full
build, every gate therefore returned to NULL and set within the 2 ns step at
all twelve corners of tt, ss and ff over -40 to 125 C and 1.60 to 1.95 V.
Those ten configurations are not in the repository, and neither ``make`` nor
CI runs them.

The screening of side states was compared once with a second simulation that
runs every state over the whole grid.
``taskset -c 7 .venv/bin/python bench/screening.py th34w2 --config signoff-typical --pin A --edge rise``
ran all six side states of th34w2's A rise at tt_025C_1v80 over the 49 grid
points and 36 cell centres, 510 points in one session of 206.7 s on one core.
The screening keeps B1C0D0, and the delay and transition tables of the kept
state equal those of every state at every grid point and centre (exit 0). The
same command on th34w2's B rise at ss_125C_1v60 (``--config slow-sign-off --pin
B``, 170 points in 65.3 s) keeps A1C0D0 and also finds the tables equal at every
point. The bench covers the base grid only. Refinement added no axis value to
th34w2 at these corners.

Pin capacitances at tt_025C_1v80 run from 2.06 fF (inv pin A) to 6.88 fF
(th34w2 pin C, rising), and each gate's pins follow the devices that they
drive: th34w2's B, C and D each drive two NMOS and a 3.00 um PMOS, and its A
one NMOS and a PMOS. th22 pin A by the second method gives 3.015 fF rising and
3.105 fF falling at tt_025C_1v80, 1.34 % and 2.77 % off the first method
(``.venv/bin/python -m tethra capacitance th22 A --jobs 2``). The
maximum-step figures are in the method, section 3, with the commands that made
them. The parallel-set-block verdict comes from tests/test_truth.py.

7 Kit cells against the kit's tables
------------------------------------

The kit's sky130_fd_sc_hd__inv_2 and sky130_fd_sc_hd__nor2_1 were
characterised from the kit's plain SPICE at the three sign-off corners by
``make lib JOBS=5`` on commit "Kit cells inv_2 and nor2_1 through the bench;
kit record and corner roles; ...", which rebuilt the whole library with no
cached session (56 sessions, 2992.7 s of ngspice, 640.9 s on five workers).
That build left the committed Liberty and Verilog of the six own cells byte
for byte unchanged. ``signoff run signoff/tethra.toml -D libdir=lib`` on the
Liberty it wrote passed the liberty, logic, arcs and reference checks for
every cell (486 arcs items). Its rebuilt and faults checks failed there,
because no build/lib stood beside the committed Liberty, and CI's runs of
section 1 judge both. Its reference check gave the medians in the
table below, over every entry of the own tables, including the rows and
columns that refinement added.

=============  ===========  ========  =======  =====================================
Corner         Netlist      Entries   Median   Bound
=============  ===========  ========  =======  =====================================
tt_025C_1v80   plain        784       6.74 %   25 %
ff_n40C_1v95   plain        880       12.96 %  25 %
ss_125C_1v60   plain        none      none     the kit ships no Liberty at this corner
=============  ===========  ========  =======  =====================================

reports/kit.md, written by ``make kit-report`` from that run's
models/reference.CORNER.csv, gives the median and signed worst error of each
arc and output edge, and reports/kit_reference_CORNER.png the histogram of
each corner. Falling outputs lie close to the kit's (delay medians 5.3 to
6.0 % at tt_025C_1v80 and 8.2 to 15.1 % at ff_n40C_1v95), and rising outputs
come out slow (delay medians 9.6 to 12.3 % at tt_025C_1v80 and 15.0 to 22.3 %
at ff_n40C_1v95, transitions up to 42.5 % slow at ff_n40C_1v95 and large
loads). The largest relative errors, up to +1414 % for inv_2 cell_fall at
ff_n40C_1v95, stand where the kit's own fall delay nears zero at the slowest
inputs and lightest loads, so that a few picoseconds make a large ratio. One
entry of the report is held to a hand calculation in
tests/test_reference.py::test_hand_interpolated_inv_2_entry: inv_2 cell_fall
at 0.0368 ns and 8.37 fF at tt_025C_1v80 against the kit's table, which the
test interpolates bilinearly between its four neighbours (0.0231 and 0.0531
ns, 4.36 and 12.87 fF) with its own arithmetic, compared with signoff's CSV
row and with the median that the report prints.

The pin capacitances of the kit cells at tt_025C_1v80 are 4.12 fF (inv_2 A),
2.03 fF (nor2_1 A) and 2.06 fF (nor2_1 B) against the kit's 4.46, 2.37 and
2.35 fF, 7.5 to 14.4 % lower. signoff's arcs check compares pin capacitance
only within a factor of 1.35, and its reference check does not compare it.

The capacitance-only extraction that ``signoff extract`` writes was
characterised by ``.venv/bin/python bench/kit_extracted.py --jobs 3`` over the
7 x 7 grid at the two reference corners (12 sessions, 52 s on three cores).
The bench compares the grid points of the committed plain Liberty and of the
extracted netlist with the kit's tables, interpolated by the bench itself, so
its plain medians count the 49 base points of each table and differ from
signoff's. Its medians are listed in the table below.

=============  ========  =======  ===========  =====================================
Corner         Entries   Plain    Extracted    Bound of the extracted netlist
=============  ========  =======  ===========  =====================================
tt_025C_1v80   588       7.3 %    6.3 %        10 %
ff_n40C_1v95   588       12.2 %   22.6 %       10 %
=============  ========  =======  ===========  =====================================

The extracted netlist misses its bound at ff_n40C_1v95 (inv_2 19.5 %, nor2_1
25.7 %), so no Liberty is written from it and the kit cells are signed off on
the plain netlist.

The whole library was then checked as a release would be: ``make check
JOBS=6`` on a clean clone of the same commit, with an empty HOME and no core
reserved, ran the tests (1387 in 118.8 s), the no-cache build of all eight
cells at the seven corners (56 sessions, 3525.8 s of ngspice, 652.9 s on six
workers), the comparison of pending rows and Verilog, and ``signoff run
signoff/tethra.toml`` whole, in 15 minutes 52 s. signoff ended with SIGNOFF
PASS tethra (rebuilt 24 items, liberty 92, logic 48, arcs 486, reference 2,
the widened-keeper fault caught), with the same medians of 6.74 % and
12.96 %. Its lock check had nothing to compare in the clone, which has no
shared lock beside it.
