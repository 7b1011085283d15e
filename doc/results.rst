Tethra results
==============

Tethra characterises the reference inverter (inv) and th22 at tt_025C_1v80,
ss_125C_1v60 and ff_n40C_1v95. Each cell runs in one ngspice session a corner
that loads the models once. th22's session also bisects its two keeper
devices before its table points, and the keeper widths are chosen from the
three corners together. The written Liberty is judged by ``signoff run
signoff/tethra.toml``, which re-simulates it. Each figure below names the run
that made it. Runs were made on this project's machine on two cores
(``taskset -c 0,1``) unless a table says otherwise.

1 Run time
----------

The run times of the continuous-integration run are listed below. They come
from ``CI=true HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run``
on a clean clone of the commit "Keeper bisection on th22 at three corners,
slow-sign-off and keeper-flip configurations, skewed cross-check sweeps,
widened-keeper fault". The build is the no-cache build of
``make check`` (build-check), which runs every sign-off and cross-check
configuration in one pool of two workers, longest session first. The
signoff times are the seconds that signoff printed for its checks, and the
fifth row is what remains of the whole.

=============================================  =========
Step                                           Time
=============================================  =========
pytest, 804 tests                              231.6 s
build-check, 14 sessions, two workers          223.2 s
signoff checks rebuilt, liberty, logic, arcs   22 s
signoff check faults (widened keeper)          93 s
venv, pip and the rest                         49 s
.ci/run, whole                                 619 s
=============================================  =========

The session seconds of that build, one session a cell and corner, are listed
below. A cross-check session runs only the corner witness and the sweep.

======  ==============  ==========================  =========
Cell    Corner          Configuration               Session
======  ==============  ==========================  =========
th22    tt_025C_1v80    signoff-typical             105.7 s
th22    ss_125C_1v60    slow-sign-off               100.7 s
th22    ff_n40C_1v95    keeper-flip                 90.3 s
inv     tt_025C_1v80    signoff-typical             22.9 s
inv     ss_125C_1v60    slow-sign-off               16.4 s
inv     ff_n40C_1v95    keeper-flip                 33.9 s
th22    four skewed     cross-check (each)          8.4 to 9.4 s
inv     four skewed     cross-check (each)          6.5 to 9.6 s
======  ==============  ==========================  =========

The 14 sessions took 438.6 s of ngspice in all, which is 219.3 s over two
workers, and the build took 223.2 s, 1.02 times that. The three th22
sessions were submitted first, the third starting when the first finished,
while the inverter and cross-check sessions filled the other worker, so no
long session started last. In release step 1 the same ratio was 1.8, with th22 started
beside the much shorter inv and nothing to fill the second worker. The
inverter's sessions take longer at ff_n40C_1v95 because its refinement added
a fourth slew and a load there (two rounds). The whole run took 619 s of the
60-minute limit, and its largest process held 575 MB.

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

The keeper widths of th22 are listed in reports/keeper.md, which ``make``
writes, and the length study in reports/keeper_length.md, which
``bench/keeper_length.py th22 --jobs 6 --report reports/keeper_length.md``
wrote (six workers, not two). The main figures of the CI build are listed
below.

=====================================  ==================  ==================
Figure                                 keeper PMOS (XKP)   keeper NMOS (XKN)
=====================================  ==================  ==================
Drawn length                           0.15 um             1.00 um
Hold width at ss_125C_1v60             0.42 um (minimum)   0.42 um (minimum)
Flip limit at tt_025C_1v80             2.461 to 2.467 um   0.833 to 0.840 um
Flip limit at ss_125C_1v60             1.903 to 1.910 um   0.991 to 0.998 um
Flip limit at ff_n40C_1v95             5.250 to 5.256 um   0.663 to 0.669 um
Binding corner                         ss_125C_1v60        ff_n40C_1v95
Chosen and committed width             0.42 um             0.42 um
Margin to the flip limit               1.483 um            0.243 um
=====================================  ==================  ==================

Both keeper devices hold every held state at the minimum width of 0.42 um at
ss_125C_1v60, so the chosen widths are the minimum. The keeper PMOS is bound
at ss_125C_1v60 with a margin of 1.48 um, and the keeper NMOS at ff_n40C_1v95
with a margin of 0.24 um. The bisection costs no session of its own: its
probes run inside the three sessions of th22, 20 probes at tt_025C_1v80 (11.0 s), 24 at ss_125C_1v60
(10.9 s, with one hold probe a device and the DC check of the four held
states)
and 22 at ff_n40C_1v95 (10.2 s), 66 probes and 32.1 s in all, about 10 % of
th22's three sessions. A probe takes about 0.5 s: one ``reset`` and one
transient of up to 16.3 ns, or two DC points. Each flip limit took two to five
widths of the doubling and then 6 to 9 bisection steps, under the limit of 12.

The flip limit of the keeper PMOS was checked by hand at its binding corner.
At ss_125C_1v60 the output inverter switches at 0.744 V, the set stack (both
inputs high) sinks 136.9 uA from n held at that voltage, and a keeper PMOS of
the bisected 1.903 um sources 149.1 uA there with its gate at 0 V, which is
78.4 uA/um. The width whose current equals the set stack's is therefore
1.747 um, and the bisected limit is 1.09 times that (the bound is a factor of
1.5 either way). These figures come from the decks of
tests/test_keeper_runs.py, run once more by hand to print them.

The probes and the sweep agree at the flip limits. tests/test_keeper_runs.py
bisects each device at its binding corner and runs the whole sweep on netlist
copies: with the keeper PMOS at twice its flip limit at ss_125C_1v60, or the
keeper NMOS at twice its flip limit at ff_n40C_1v95, the sweep fails (only at
steps that expect 1, or only at steps that expect 0), and 0.01 um under each
limit it passes.

The th22 with no keeper (tests/cases/cells/th22_no_keeper.sp) fails the DC
hold test at ss_125C_1v60 in both states that hold Z = 0, with Z at 1.575 V
(A=0, B=1) and 1.504 V (A=1, B=0), while a 1 us transient in A=1, B=0 leaves Z
at 0.000 V, inside its band. The drawn th22 holds all four held states (Z at
0.000 V and 1.600 V).

3 Accuracy against signoff
--------------------------

``signoff run signoff/tethra.toml`` in the clean-clone run above ended with
SIGNOFF PASS. Its arcs check re-simulated 72 delay and slew items of inv and
th22 at the three corners (a grid point and a point between grid points for
every table) and 9 pin capacitances, and passed all of them. The worst
relative error was 2.10 % (1.40 ps, inv fall delay between grid points at
ss_125C_1v60, slew 103.4 ps and load 3.575 fF), and the worst absolute error
was 2.09 ps (1.80 %, inv rise delay between grid points at ss_125C_1v60, slew
198.5 ps and load 1.97 fF). Both figures and their points were read from
build/signoff/tethra/report.json of that run. The bound is 5 % or 2 ps. Its
logic check passed both cells at the three corners from the Liberty and the
Verilog views, its liberty check passed 32 of 32 items, [[rebuilt]] found the
six committed Liberty files equal to the rebuilt ones, and the widened-keeper
fault turned the item liberty:th22/ss_125C_1v60/present from pass to fail
("th22 is not in the lib of corner ss_125C_1v60").

4 Characterisation figures
--------------------------

The figures of each corner are listed in reports/CONFIG.md, which ``make``
writes. The main ones are listed below.

======================================  ================  ================  ================
Figure                                  tt_025C_1v80      ss_125C_1v60      ff_n40C_1v95
======================================  ================  ================  ================
Truth sweep, th22                       16 of 16 pass     16 of 16 pass     16 of 16 pass
inv pin A capacitance (rise, fall)      2.063, 2.062 fF   2.034, 2.034 fF   2.102, 2.102 fF
th22 pin A capacitance (rise, fall)     2.975, 3.021 fF   2.925, 2.979 fF   3.045, 3.087 fF
th22 pin B capacitance (rise, fall)     2.995, 2.831 fF   2.944, 2.793 fF   3.077, 2.885 fF
Witness NMOS, PMOS (W = 1 um)           476.9, 133.7 uA   272.1, 88.9 uA    700.6, 164.0 uA
Values added to inv's axes              3 slews           1 slew            3 slews, 1 load
Values added to th22's axes             none              none              none
======================================  ================  ================  ================

Both cells pass their sweeps at the four skewed cross-check corners
(sf_125C_1v60, fs_125C_1v60, sf_n40C_1v95, fs_n40C_1v95) in the same build.
th22 pin A by the second method gives 3.015 fF rising and 3.105 fF falling at
tt_025C_1v80, 1.34 % and 2.77 % off the first method.

The second-method figures come from ``.venv/bin/python -m tethra capacitance
th22 A --jobs 2``, run on the committed netlist of this step. The th22 with A
parallel B fails its sweep, and every failing step expects 0. The maximum-step
figures are in the method, section 3, with the
commands that made them. The parallel-set-block verdict comes from
tests/test_truth.py.
