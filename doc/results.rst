Tethra results, release step 1
==============================

Release step 1 characterises the reference inverter (inv) and th22 at
tt_025C_1v80. Each cell runs in one ngspice session that loads the models
once, its tables are refined at cell centres in the same session, and the
written Liberty is judged by ``signoff run signoff/tethra.toml``, which
re-simulates it. Each figure below names the run that made it. Runs were made
on this project's machine on two cores (``taskset -c 0,1``) unless a table
says otherwise.

1 Run time
----------

The run times of one session a cell are set beside the same points run with
one deck a point in the table below. They were measured in release step 1, at
the commit "Method on inv and th22 at tt_025C_1v80", by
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

A th22 point costs more than an inverter point because its arcs start with up
to three prepare steps of 2 ns, simulated at the 3 ps maximum step. inv's
session holds 49 grid points, 36 centres and the points of one refinement
round for each of its two arcs, and th22's holds 85 points for each of its
four arcs with no refinement.

The run times of the continuous-integration run are listed below. They come
from ``CI=true HOME=$(mktemp -d) /usr/bin/time -v taskset -c 0,1 bash .ci/run``
on a clean clone of the commit "Capacitance command checks its cell and pin
before taking the build lock", and ``signoff run signoff/tethra.toml`` timed alone under the same
``taskset`` in that clone afterwards. The two cells' sessions ran side by
side on the two workers, so the build took as long as th22's session.

=========================================  =========
Step                                       Time
=========================================  =========
pytest, 718 tests                          134.7 s
session of inv (two workers)               27.5 s
session of th22 (two workers)              84.2 s
signoff run, whole                         7.9 s
.ci/run, whole, including the venv         284 s
=========================================  =========

The test suite doubled in length in this step (363 to 718 tests), which
accounts for the extra minute over release step 1 (248 s). The estimates of
the plan (4.8 s of model load, 0.08 s an inverter point at a 20 ps step,
10 min for signoff) do not hold here: the model load takes 9.9 s, and signoff
takes under 10 s because the library holds two cells.

2 Accuracy against signoff
--------------------------

``signoff run signoff/tethra.toml`` in the clean-clone run above re-simulated
24 delay and slew items (a grid point and a point between grid points for
every table) and passed all of them. The worst relative error was 1.58 %
(0.91 ps, inv fall transition between grid points at slew 167.3 ps and load
6.49 fF), and the worst absolute error was 1.27 ps (0.42 %, inv rise
transition at slew 380.5 ps and load 27.6 fF). Both figures and their points
were read from build/signoff/tethra/report.json of that run. The bound is 5 %
or 2 ps. Its logic check passed both cells from the Liberty and the Verilog
views, and its liberty check passed everything but the two corners that have
no Liberty yet.

3 Characterisation figures
--------------------------

The figures of the build are listed in reports/signoff-typical.md, which
``make`` writes. The main ones are listed below.

======================================  =======================================
Figure                                  Value
======================================  =======================================
Truth sweep, th22                       16 of 16 steps pass
Truth sweep, th22 with A parallel B     fails, and every failing step expects 0
inv pin A capacitance (rise, fall)      2.063 fF, 2.062 fF
th22 pin A capacitance (rise, fall)     2.972 fF, 3.021 fF
th22 pin B capacitance (rise, fall)     2.995 fF, 2.831 fF
th22 pin A, second method (rise, fall)  3.015 fF, 3.105 fF (1.45 %, 2.77 % off)
Witness NMOS, PMOS (W = 1 um)           476.9 uA, 133.7 uA
Slews added to inv's axis               0.10335, 0.1985 and 0.3805 ns
Values added to th22's axes             none
======================================  =======================================

The second-method figures come from ``.venv/bin/python -m tethra capacitance
th22 A --jobs 2``, which prints both methods and their difference per edge.
The maximum-step figures are in the method, section 3, with the command that
made them. The parallel-set-block verdict comes from tests/test_truth.py.
