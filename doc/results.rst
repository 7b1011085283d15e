Tethra results
==============

Tethra characterises the reference inverter (inv) and the threshold gates
th12, th22, th23, th33 and th34w2 at tt_025C_1v80, ss_125C_1v60 and
ff_n40C_1v95. Each cell runs in one ngspice session a corner that loads the
models once. The session of each gate with a keeper also bisects its two
keeper devices before its table points, and the keeper widths are chosen from
the three corners together. Arcs with several side states are screened at
five grid points. The written Liberty is judged by ``signoff run``, which
re-simulates it. Each figure below names the run that made it. Runs were made
on this project's machine on two cores (``taskset -c 0,1``) unless a table
says otherwise.

1 Run time
----------

The whole library no longer fits CI's budget of 45 minutes on two cores, so
CI checks the sample of every cell but th23 at every corner (``make check
SCOPE=sample``, judged by signoff/tethra-sample.toml). The run times of the
continuous-integration run are listed below. They come from ``CI=true
HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run`` on a clean
clone of the commit "th12, th23, th33 and th34w2 at three corners with
keepers sized by bisection, side-state screening at five grid points, CI
sample". The build is the no-cache build of
build-check, which runs every sign-off and cross-check configuration of the
five sample cells in one pool of two workers, longest session first. The
signoff times are the seconds that signoff printed for its checks, and the
last row but one is what remains of the whole.

=============================================  =========
Step                                           Time
=============================================  =========
pytest, 836 tests                              412.6 s
build-check, 35 sessions, two workers          1701.7 s
signoff checks rebuilt, liberty, logic, arcs   51 s
signoff check faults (widened keeper)          81 s
venv, pip and the rest                         35 s
.ci/run, whole                                 2281 s
=============================================  =========

The session seconds of every cell and corner are listed below. The five
sample cells come from that CI build on two workers. th23 is not in the
sample, so its figures come from the full build of ``make lib JOBS=6``, which
ran 42 sessions on six workers while two other ngspice processes shared the
eight cores, so they are slower than a session on a quiet core. A
cross-check session runs only the corner witness and the sweep.

======  ================  ================  ================  =======================
Cell    tt_025C_1v80      ss_125C_1v60      ff_n40C_1v95      Cross-check (each)
======  ================  ================  ================  =======================
inv     19.7 s            15.5 s            21.8 s            5.7 to 6.9 s
th12    60.4 s            46.8 s            50.9 s            6.0 to 7.7 s
th22    90.5 s            91.5 s            92.7 s            6.2 to 6.7 s
th23    345.0 s (six)     337.9 s (six)     353.6 s (six)     11.3 to 14.0 s (six)
th33    256.6 s           262.6 s           252.4 s           8.1 to 8.6 s
th34w2  669.5 s           648.5 s           606.4 s           15.4 to 17.2 s
======  ================  ================  ================  =======================

The 35 sessions of the CI build took 3362.4 s of ngspice in all, which is
1681.2 s over two workers, and the build took 1701.7 s, 1.01 times that. The
whole run took 2281 s (38 minutes) of the 60-minute limit and of CI's 45-minute
budget, and its largest process held 2.2 GB. Two later runs of the same check
on the commits that followed took 2523 s, with other ngspice runs sharing the
machine, and 2803 s (46.7 minutes) alone, when every session ran about a
quarter slower (4238.7 s of ngspice, th34w2 at 788 s a corner). That last run
is over the 45-minute budget, which stands in signoff/pending. th34w2's sessions take two thirds
of the build: its keeper probes took 100 to 105 s a corner, and its 800 table
points a corner run up to seven prepare steps of 2 ns each at the 3 ps
maximum step. In that run th33 was submitted before th34w2; the sessions are
now weighted with the screened points that will run at least, so th34w2
starts first.

The full build of ``make lib JOBS=6`` ran 42 sessions for 4825.4 s of ngspice
in all and took 827.6 s. Over two workers those sessions would take about
2400 s, 40 minutes, before the tests and signoff, which is why CI runs the
sample and a release is checked with ``make check`` on a full build. Both this
and th34w2's 606 to 670 s a corner miss the plan's budgets (20 minutes for the
whole library on one core, 2 minutes a corner for th34w2 after screening), and
both stand in signoff/pending.

Side-state screening ran at every sign-off corner as listed below (the
reports of each configuration name the states and the reason per arc). An arc
whose slowest state is the same at the four corners and the centre of the
grid runs that state alone over the other 80 grid points and cell centres.

===========  ==========================================  ================  ================
Cell         Arc                                         States run        Points saved
===========  ==========================================  ================  ================
th23         A rise, B rise                              1 of 2 each       80 each
th23         C rise                                      2 of 2            0
th34w2       A rise                                      1 of 6            400
th34w2       B rise, C rise                              1 of 2 each       80 each
th34w2       D rise                                      2 of 2            0
===========  ==========================================  ================  ================

Screening saves 720 points a corner, 2160 over the three corners, the same
arcs being screened alike at each. th34w2 runs 800 table points a corner in
place of 1360. For th23's C and th34w2's D rising arcs the slowest state
changes between the small and the large input slew, so both states run. The
figures come from reports/signoff-typical.md, reports/slow-sign-off.md and
reports/keeper-flip.md of the full build.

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
``bench/keeper_length.py`` wrote with the command named in each. The figures
of the full build are listed below (um).

=======  ========  ================  ================  ================  ==============  ======
Cell     Device    Flip limit tt     Flip limit ss     Flip limit ff     Binding corner  Margin
=======  ========  ================  ================  ================  ==============  ======
th22     XKP       2.461 to 2.467    1.903 to 1.910    5.250 to 5.256    ss_125C_1v60    1.483
th22     XKN       0.833 to 0.840    0.991 to 0.998    0.663 to 0.669    ff_n40C_1v95    0.243
th23     XKP       2.454 to 2.461    1.890 to 1.897    5.250 to 5.256    ss_125C_1v60    1.470
th23     XKN       0.827 to 0.833    0.984 to 0.991    0.643 to 0.650    ff_n40C_1v95    0.223
th33     XKP       2.750 to 2.756    2.107 to 2.113    5.401 to 5.407    ss_125C_1v60    1.687
th33     XKN       0.820 to 0.827    0.978 to 0.984    0.643 to 0.650    ff_n40C_1v95    0.223
th34w2   XKP       2.448 to 2.454    1.870 to 1.877    5.250 to 5.256    ss_125C_1v60    1.450
th34w2   XKN       0.820 to 0.827    0.965 to 0.971    0.610 to 0.617    ff_n40C_1v95    0.190
=======  ========  ================  ================  ================  ==============  ======

Every keeper device of every gate holds every held state at the minimum width
of 0.42 um at ss_125C_1v60, so every chosen width is the minimum, and every
netlist carries it. Each keeper PMOS (0.15 um long) is bound at ss_125C_1v60
and each keeper NMOS (1.00 um long) at ff_n40C_1v95. th34w2's keeper NMOS,
which fights four series PMOS, keeps the smallest margin, 0.19 um. The
bisection costs no session of its own. Its probes run inside the gates'
sessions: 20, 24 and 22 probes at tt, ss and ff for every gate, which took
9.1 to 12.4 s a corner for th22, 25.8 to 37.6 s for th33 and 100.2 to 104.6 s
for th34w2 in the CI build (th23: 44.8 to 50.4 s in the full build on six
workers). A th34w2 flip probe walks 60 steps of 2 ns for its keeper PMOS,
through every held state that holds Z = 0, so its probes cost about 15 % of its
sessions. Each flip limit took two to five widths of the doubling and then 6
to 9 bisection steps, under the limit of 12.

The flip limit of th22's keeper PMOS was checked by hand at its binding
corner. At ss_125C_1v60 the output inverter switches at 0.744 V, the set stack
(both inputs high) sinks 136.9 uA from n held at that voltage, and a keeper
PMOS of the bisected 1.903 um sources 149.1 uA there with its gate at 0 V,
which is 78.4 uA/um. The width whose current equals the set stack's is
therefore 1.747 um, and the bisected limit is 1.09 times that (the bound is a
factor of 1.5 either way). These figures come from the decks of
tests/test_keeper_runs.py, run once more by hand to print them.

The probes and the sweep agree at the flip limits. tests/test_keeper_runs.py
bisects each device of th22 at its binding corner and runs the whole sweep on
netlist copies: with the keeper PMOS at twice its flip limit at ss_125C_1v60,
or the keeper NMOS at twice its flip limit at ff_n40C_1v95, the sweep fails
(only at steps that expect 1, or only at steps that expect 0), and 0.01 um
under each limit it passes.

The th22 with no keeper (tests/cases/cells/th22_no_keeper.sp) fails the DC
hold test at ss_125C_1v60 in both states that hold Z = 0, with Z at 1.575 V
(A=0, B=1) and 1.504 V (A=1, B=0), while a 1 us transient in A=1, B=0 leaves Z
at 0.000 V, inside its band. The drawn th22 holds all four held states (Z at
0.000 V and 1.600 V).

3 Accuracy against signoff
--------------------------

``signoff run signoff/tethra-sample.toml`` in the CI run above ended with
SIGNOFF PASS for the five sample cells at the three corners. Its rebuilt check
found the 15 committed Liberty files of the sample equal to the rebuilt ones,
its liberty check passed 62 of 62 items, its logic check 30 of 30, and its arcs
check re-simulated 288 delay and slew items and 36 pin capacitances and passed
all 324. The worst relative error was 2.57 % (8.69 ps, th34w2 B to Z fall
delay at ss_125C_1v60, slew 36.8 ps, load 1.4 fF), and the worst absolute
error 10.26 ps (1.69 %, the same arc between grid points at slew 14.6 ps and
load 38.8 fF), against the bound of 5 % or 2 ps. The figures were read from
build/signoff/tethra-sample/report.json of that run. The widened-keeper fault
turned the item liberty:th22/ss_125C_1v60/present from pass to fail.

``signoff run signoff/tethra.toml --only liberty,logic,arcs -D libdir=lib``
judged the committed libraries of all six cells at the three corners once, on
four cores after the full build. It passed 72 of 72 liberty items, 36 of 36
logic items and 405 of 405 arcs items (360 delay and slew items and 45 pin
capacitances). The worst relative error was 2.57 % (8.69 ps, th34w2 B to Z
fall delay at ss_125C_1v60, slew 36.8 ps, load 1.4 fF), and the worst
absolute error 10.26 ps (1.69 %, the same arc between grid points at slew
14.6 ps and load 38.8 fF), both against the bound of 5 % or 2 ps. The figures
were read from build/signoff/tethra/report.json of that run. Its rebuilt,
faults and lock checks were not run in it.

4 Characterisation figures
--------------------------

The figures of each corner are listed in reports/CONFIG.md, which ``make``
writes. The sweeps, which run the shortest covering walk of each gate model,
are listed below.

==========  ============  ======================================================
Cell        Walk steps    Result in the full build
==========  ============  ======================================================
inv         2             every step passes at all seven corners
th12        8             every step passes at all seven corners
th22        16            every step passes at all seven corners
th23        46            every step passes at all seven corners
th33        54            every step passes at all seven corners
th34w2      133           every step passes at all seven corners
==========  ============  ======================================================

The seven corners are the three sign-off corners and the four skewed
cross-check corners (sf and fs at 125 C, 1.60 V and at -40 C, 1.95 V). A th33
whose set block takes B where it should take C fails its sweep at
tt_025C_1v80 (tests/test_sweeps.py), and every failing step expects 0.

Pin capacitances at tt_025C_1v80 run from 2.06 fF (inv pin A) to 6.87 fF
(th34w2 pin C, rising), and each gate's pins follow the devices that they
drive: th34w2's B, C and D each drive two NMOS and a 3.00 um PMOS, and its A
one NMOS and a PMOS. th22 pin A by the second method gives 3.015 fF rising and
3.105 fF falling at tt_025C_1v80, 1.34 % and 2.77 % off the first method
(``.venv/bin/python -m tethra capacitance th22 A --jobs 2``). The
maximum-step figures are in the method, section 3, with the commands that made
them. The parallel-set-block verdict comes from tests/test_truth.py.
