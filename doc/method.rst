Tethra characterisation method
==============================

Tethra measures each cell at each corner in one ngspice session and turns the
parsed measurements into NLDM Liberty and a Verilog view. A build reads one or
more named configurations, renders one session deck a cell and corner, runs
every session of the build in one pool under a lock on build/, and hands their
records to the stages in the table below. tethra/build.py only orchestrates,
and no stage imports it or uses another stage's private names. The flow covers
the reference inverter, the threshold gates th12, th22, th23, th33 and th34w2
and the kit's own sky130_fd_sc_hd__inv_2 and sky130_fd_sc_hd__nor2_1 at
tt_025C_1v80, ss_125C_1v60 and ff_n40C_1v95, with every keeper sized by
bisection over those three corners and tt, ss and ff at -40 C and 1.60 V.

The stages and their modules are listed in the table below.

==============  ===========================================================================================
Stage           Modules
==============  ===========================================================================================
Request         tethra/request.py (names, configurations and output folders checked before any session)
Configuration   tethra/config.py, tethra/kit.py
Cells           tethra/cells.py (netlist path, port map, gate model), tethra/netlist.py
Gate model      tethra/gates.py, tethra/walk.py
Decks           tethra/decks.py, tethra/templates.py (one Jinja environment)
Simulation      tethra/ngspice.py, tethra/cache.py, tethra/jobs.py, tethra/session.py (later rounds)
Function        tethra/truth.py
Keeper          tethra/keeper.py, tethra/keeper_check.py (widths of a build over the flip corners)
Analysis        tethra/analysis.py (one session's records into results and views)
Tables          tethra/tables.py, tethra/refine.py, tethra/capacitance.py
Views           tethra/liberty.py, tethra/verilog.py
Pending         tethra/pending.py
Reports         tethra/report.py
==============  ===========================================================================================

1 Cells
-------

Every threshold gate has an NMOS set block that pulls the internal node n low,
a go-to-null block of series PMOS that pulls n high when every input is low, a
weak keeper inverter from Z back to n, and an output inverter equal to the
reference inverter. The devices are sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8_hvt for the whole library. Each netlist in cells/ gives
every device size with its reason. The keeper sizes are ``.param`` values
inside the subcircuit, so that ``alterparam th22 keeper_wp=...`` followed by
``reset`` moves them and re-selects the model bin.

The device sizes of release 1 are listed in the table below.

==============  ==========================  =========  ========================================================
Cell            Devices                     W/L (um)   Reason
==============  ==========================  =========  ========================================================
inv             nfet                        0.65/0.15  kit drive-1 pull-down
inv             pfet_01v8_hvt               1.00/0.15  kit drive-1 pull-up
th12            set block, A parallel B     0.65/0.15  each alone as strong as the inverter NMOS
th12            go-to-null stack, 2 x pfet  1.50/0.15  as th22, with no keeper, the blocks being complements
th22            set stack, 2 x nfet         1.00/0.15  wider than the inverter NMOS to beat the keeper PMOS
th22            go-to-null stack, 2 x pfet  1.50/0.15  hvt PMOS in series are weak
th23            set block, A(B + C) + BC    1.00/0.15  two in series on every path, as th22
th23            go-to-null stack, 3 x pfet  2.25/0.15  1.5 times th22's for one more in series
th33            set stack, 3 x nfet         1.50/0.15  1.5 times th22's for one more in series
th33            go-to-null stack, 3 x pfet  2.25/0.15  as th23
th34w2          set branch A(B + C + D)     1.00/0.15  two in series, as th22
th34w2          set branch BCD              1.50/0.15  three in series, as th33
th34w2          go-to-null stack, 4 x pfet  3.00/0.15  twice th22's for twice the series count
th22 to th34w2  keeper pfet                 0.42/0.15  width by bisection, length for speed (section 10)
th22 to th34w2  keeper nfet                 0.42/1.50  width by bisection, length for a return to NULL at -40 C, 1.60 V (section 10)
th12 to th34w2  output inverter             as inv     g compares like with like
==============  ==========================  =========  ========================================================

tethra/cells.py holds every cell's netlist path, port map and gate model, and
checks that the ``.subckt`` ports are exactly the gate model's pins and the
four supplies. tethra/netlist.py reads the cell's ``.subckt`` and refuses, with
the file and line named, every line that it does not understand: an M
element, a continuation line, a multiplier (``m``, ``nf``, ``mult``), a model
outside the three devices of the library, an unknown card or a missing
``.ends``. The Liberty area is the sum of W x L over the devices it reads, so
a dropped line would shrink the area without notice.

The kit cells sky130_fd_sc_hd__inv_2 and sky130_fd_sc_hd__nor2_1 pass
through the same bench, so that the method is held against an independent
reference, the kit's shipped tables. Their netlist is the kit's plain SPICE
(libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice), which every session
includes as it stands, with the kit's port order (inv_2: A VGND VNB VPB VPWR
Y) and pin names. Its sizes carry SPICE suffixes (``w=650000u`` is 0.65 um
under the model file's ``.option scale=1.0u``), which tethra/netlist.py reads
in the kit record's unit. Their Liberty area is the kit LEF macro's width
times height (3.7536 um2 for both), because their layout exists. The
extraction that ``signoff extract`` writes is not used for the Liberty
(section 11).

2 Gate model
------------

tethra/gates.py derives everything that a cell must do from its name alone
(inv, thMN, thMNwK, and a kit cell LIBRARY__inv_N or LIBRARY__nor2_N of any
drive N, whose output is Y): the set, go-to-null and hold conditions, the held states
reachable from NULL, the timing arcs with every side state that sensitises
them, the input sequence that brings the gate to an arc's start state, the
Liberty statetable and the shortest input walk from NULL that takes every
single-input change from every reachable held state. The walk is found as an
open directed Chinese-postman problem, solved exactly. Its lengths are 2 (inv),
8 (th12), 16 (th22), 46 (th23), 54 (th33) and 133 (th34w2) steps.

A kit cell's model never comes from the kit's Liberty or netlist. The
inverter and the NOR are one combinational model, whose output is high
exactly when every input is low, so every arc is negative_unate. A NOR arc
has one side state, the other input low, and the Liberty function is
``"!A"`` or ``"!(A | B)"``.

3 Sessions
----------

One ngspice process runs each cell at each corner, in its own run folder under
build/runs, with one thread. The session deck (templates/spice/session.sp.j2)
loads ``libs.tech/combined/sky130.lib.spice`` once, sets ``.temp``, and runs
the corner witness and the truth sweep. The deck ends without ``quit`` and
runs in ngspice's pipe mode (``ngspice -p``), so that later rounds go to the
same process and the models are never loaded twice. For a hysteresis gate the
later rounds are, in order: the keeper probes of section 10, a round that
restores the committed keeper widths, every delay, slew and charge point
(only the five screening points of an arc with several side states), the rest
of the grid for the side states that the screening keeps, and the table
refinement of section 7. For the inverter and th12, which hold no state, the
points stand in the deck itself. A later round may not load models or quit,
and tethra/ngspice.py refuses one that tries. It may ``reset``, which re-reads
the deck held in memory and not the model files. One ``alterparam`` and
``reset`` round took 0.042 s in th22's session and 0.045 s in th34w2's at
tt_025C_1v80, the mean of 20 rounds that
``taskset -c 6 .venv/bin/python bench/session_cost.py th22 th34w2 --resets 20``
timed on one core.

Each point changes the input sources with ``alter @VX[pwl]`` and the load with
``alter cl capacitance``, runs ``tran 1p STOP 0 MAX`` with the configuration's
maximum step and measures with ``meas``. Every point prints one line of named
values (``@@ point id=...``) that is parsed with a strict pattern, and then
frees its vectors with ``destroy all``. Every keeper probe, the witness and the
sweep end the same way. ngspice otherwise keeps every transient's plot, so
that each time step costs more the longer a session runs and a th34w2 session
grows past a gigabyte. Freeing the plots leaves every record unchanged
(tests/test_cleared_plots.py runs the same points and probes both ways in one
session and compares every value). The load's
capacitance, the measured 20 to 80 % input slew and the width of every keeper
device (read from the device instance, ``@m.xdut.xkp.msky130_fd_pr__pfet_01v8_hvt[w]``)
are echoed, and a point whose echo differs from the request by more than 1 %
fails the run. The witness echoes the keeper widths too.

The maximum step of 3 ps was set by measurement with
``bench/max_step.py inv --config signoff-typical --jobs 2``, which runs the
same points at several maximum steps in one session each and compares every
delay and slew with a 1 ps step. Its 30 points are both arcs of inv at slews
0.01, 0.0368, 0.05375, 0.0707 and 0.5 ns and loads 1.4, 1.97 and 50 fF. The
worst changes it printed are listed in the table below.

==========  ====================  ===================
Max step    Worst delay change    Worst slew change
==========  ====================  ===================
2 ps        0.035 ps              0.105 ps
3 ps        0.094 ps              0.199 ps
5 ps        0.281 ps              0.632 ps
20 ps       1.517 ps              9.119 ps
==========  ====================  ===================

The criterion is the largest step that moves no delay or slew by more than
0.3 ps, which is 3 ps on the typical corner. A denser set of 78 points, every
grid slew and cell-centre slew at the same loads (``bench/max_step.py inv
--steps 3 20 --slews 0.01 0.0146 0.0192 0.028 0.0368 0.05375 0.0707 0.10335
0.136 0.1985 0.261 0.3805 0.5 --jobs 2``), gave a worst slew change of 0.269 ps
at 3 ps (slew 0.0192 ns, load 1.97 fF) and 9.119 ps at 20 ps, so the choice
holds with less margin.

The step was measured again on both cells at the two keeper corners
(``bench/max_step.py CELL --config slow-sign-off --jobs 2`` and ``--config
keeper-flip``, every arc at the same five slews and three loads, 60 points for
th22 and 30 for inv). The worst changes are listed in the table below.

==========  ==========  ==================  ==================  ==================  ==================
Cell        Max step    ss delay change     ss slew change      ff delay change     ff slew change
==========  ==========  ==================  ==================  ==================  ==================
th22        2 ps        0.043 ps            0.022 ps            0.043 ps            0.024 ps
th22        3 ps        0.099 ps            0.048 ps            0.117 ps            0.059 ps
th22        5 ps        0.284 ps            0.140 ps            0.324 ps            0.194 ps
th22        20 ps       1.456 ps            2.121 ps            3.227 ps            3.414 ps
inv         2 ps        0.040 ps            0.072 ps            0.027 ps            0.073 ps
inv         3 ps        0.111 ps            0.146 ps            0.064 ps            0.298 ps
inv         5 ps        0.306 ps            0.448 ps            0.195 ps            0.751 ps
inv         20 ps       1.284 ps            4.102 ps            1.883 ps            6.684 ps
==========  ==========  ==================  ==================  ==================  ==================

Each configuration carries its own step (``max_step_ps``), the smaller of the
two cells' largest steps. th22 alone would allow 5 ps at ss_125C_1v60, but the
inverter's faster rising edge moves by 0.448 ps there, so every sign-off
corner runs at 3 ps. The step was checked once more on th34w2, the slowest
cell, at ss_125C_1v60 (``bench/max_step.py th34w2 --config slow-sign-off
--steps 2 3 5 --jobs 4``, 240 points: every arc and side state at the same
slews and loads). Its worst changes were 0.081 ps, 0.130 ps and 0.308 ps for
the delay and 0.020 ps, 0.046 ps and 0.143 ps for the slew at 2, 3 and 5 ps, so
3 ps holds there too. The sweep and the
keeper probes use the same step as the tables.

4 Stimulus and thresholds
-------------------------

Thresholds, slew derate and units are read with liberty-parser from the header
of the kit's sky130_fd_sc_hd__tt_025C_1v80.lib (only the text before the first
cell group) and written back unchanged. The tables are written in ns and pF, so a
header whose time_unit is not 1ns or whose capacitive_load_unit is not
(1, pf) is refused. Each measured input edge is a straight
ramp lasting slew x derate / (0.8 - 0.2), which is slew / 0.6 with the kit's
header. Delay runs from 50 % of the input to 50 % of the output.

A hysteresis gate starts every point from an operating point at an input
vector that forces its output to the arc's start level, reaches the arc's
start state one input at a time, and then takes the measured edge. Before a
rising output (a set edge) the forcing vector is NULL. Before a falling output
(a go-to-null edge) it is the arc's start state, in which only the measured
pin is high, with the fewest further inputs high that complete the set
condition. Where several choices are equally small, the one whose pins come
latest in pin order is taken (the chosen pin indices sorted downward and
compared as a sequence). th34w2's B fall therefore starts at A = B = 1, its A
fall at A = D = 1, th23's A fall at A = C = 1, and th33's falling arcs with
every input high. The inputs that differ from the start state then change in
pin order, one a step with 50 ps ramps. The step that ends in the start state
lasts 2 ns and the steps before it 0.5 ns. The gate model derives the forcing
vector and the order from the cell's name.

The floating nodes of the series stacks remember how a state was reached, so
the start fixes their charge, and this convention is the one that signoff's
own decks take (read from the decks that ``signoff run`` writes under
build/signoff). A first start that forced every falling arc with every input
high and moved every side input in one step left th34w2's B fall at
ss_125C_1v60 (slew 36.8 ps, 1.4 fF) at 325.3 ps against signoff's 338.2 ps,
further off than the walk from NULL that it replaced (329.5 ps). The forced
start gives 338.9 ps there, and in review it agreed with signoff within
0.37 % at 18 of signoff's points on four cells and three corners (Tethra design review table,
section 9). Two limits of that agreement are known. signoff lengthens its last
settling step with the load (up to about 6.5 ns at 50 fF at ss_125C_1v60),
while Tethra keeps 2 ns, which leaves th34w2's A fall at 50 fF up to 6.5 ps
(0.97 %) faster than a 7 ns step would. And the charge of the floating nodes
at the operating point is set by leakage against ngspice's gmin, so the
tables assume ngspice's default gmin, as signoff does (th34w2 B fall at
ss_125C_1v60 gave 340.3, 338.9 and 334.6 ps at gmin 1e-15, 1e-12 and 1e-10 in
review).

The walk from NULL through up to seven 2 ns prepare steps that the forced
start replaced cost most of a session's time steps. A gate that has held a
state for microseconds has its stack nodes nearer their leakage level, and its
delay differs from the table's. That history effect is measured by
``bench/history.py`` and reported as a figure of the cells in the results
page, because no STA model carries it. The inverter and th12 hold no state
that the gate model tracks, so they keep their walk from NULL, in 2 ns
prepare steps with 50 ps ramps. The output level just before the measured
edge is echoed, and a point whose output is more than 2 % of VDD from its
start rail is a measured miss of that arc.

Each point's window ends 2 ns + 0.04 ns/fF x load + the input ramp after the
edge. The output level at the end is echoed, and an output more than 2 % of
VDD from its final rail is a run failure, because a window too short for the
cell is a fault of the bench and not a figure of the cell.

5 Truth sweep
-------------

The sweep drives the gate model's covering walk, one input change every 2 ns
with 50 ps ramps into 8.37 fF, and samples the output 10 ps before the end of
each step. The inputs are sampled too and echoed. A step passes when the
output lies within 10 % of VDD of the rail that the gate model expects (1 when
the weighted count reaches the threshold, 0 when every input is low, the
previous value otherwise). Every step has its own verdict, and a missing or
unparsed step fails the sweep. A cell that fails a step is left out of the
library and listed under ``tethra:liberty:CELL/CORNER/present``.

6 Pin capacitance
-----------------

The charge drawn from an input's source during its measured edge, from the
edge to the end of the window, divided by VDD, gives the pin capacitance at
slew 0.0707 ns and load 8.37 fF, for every side state that makes the output
switch. rise_capacitance and fall_capacitance take the largest value over the
side states, and capacitance is their mean.

The same charge is measured by a second method
(templates/spice/second_method.sp.j2): two reference inverters see the same
input ramp, one drives the pin and one drives nothing, and the difference of
their supply charges (VPWR for a rising pin, VGND for a falling pin) is the
pin's charge. ``tethra capacitance CELL PIN`` runs both methods on one pin at
the charge point and prints the two values and their difference per edge. It
exits 1 when an edge differs by more than 5 %, and tests/test_capacitance.py
runs it on th22 pin A.

7 Delay and slew tables
-----------------------

Every arc and side state is measured at every point of the thesis grid (loads
1.4, 2.54, 4.61, 8.37, 15.2, 27.6 and 50.0 fF, slews 0.01, 0.0192, 0.0368,
0.0707, 0.136, 0.261 and 0.5 ns) and at the centre of every grid cell. The
delay table holds the slowest side state at each point (ties to the first state
of the gate model), and the transition table holds the transition of that same
state.

Side states are screened to keep the point count down. An arc with more than
one side state (th23's rising arcs have two, th34w2's A rising arc six and its
other rising arcs two) first runs every state at the four corners of the grid
and at its centre (0.0707 ns, 8.37 fF, which is also the charge point). Where
one state has the largest delay at all five, only that state runs over the rest
of the grid and the cell centres. Otherwise every state runs at every point,
and so does every state of an arc whose delay is missing at one of the five.
The screening runs in the session between the first points and the refinement,
and a rebuild from cached records makes the same choice from the same records.
The report of each configuration lists, per arc, the states run and the reason,
and refinement adds points only for the states that ran.

Where bilinear interpolation misses a cell centre by more than half of
max(5 %, 2 ps), the two edge midpoints along each axis are measured, the
one-dimensional miss along each axis is computed, and the centre's value is
added to the axis that misses more. Candidates are ranked by their miss over
half the bound, and at most four values are added to an axis. The new rows,
columns and cell centres are measured in the same session, and the check is
repeated. An arc that still misses is left out of the Liberty and listed in
signoff/pending under ``CELL/CORNER/PIN-OUTPUT/EDGE`` (the output edge) with
its error. One table axis pair is shared by every timing group of a cell.

8 Failures and misses
---------------------

A run failure is a result that the bench cannot trust. It is any of the
following: an ngspice error line, a failed analysis ("Timestep too small",
a singular matrix, "simulation(s) aborted", which ngspice does not print as
errors), a missing, extra or unparsed record, a non-finite value, an echo off
by more than 1 %, a failed measure of a field that must not fail, or an output
that ends a point's window between its rails or past its target rail, whether
or not its measures succeeded. ngspice's stderr is written into the same
stream as its records (``ngspice -b -o`` for a batch deck, one pipe for a
session), so a failed analysis keeps its place among the records, and a
failed measure after it is never read as a missing crossing. The failure names
the cell, the corner, the point or sweep step that was running, the run
folder and the ngspice line. An error of the form "Error on line N or its
substitute" is given with its cause, which ngspice prints two lines later.
Nothing of a failed session is cached.

A measured miss is a correct run whose result breaks the gate model or a
bound: a sweep step off its rail, an output that never left its start rail
(or was pushed past it, away from its target), an output that crossed and
came back, a start state not reached, or a table that still misses after
refinement. The arc or cell is left out of the views and the build goes on.

An input error is a cell netlist that does not fit the project's reader,
the gate model's pins (section 1) or the kit's model bins. Every device's
width and length must fall in exactly one bin of its model in the kit's
models_fet.spice, so a keeper drawn under the minimum width of 0.42 um is
refused here instead of stopping ngspice with "could not find a valid
modelname". Every cell of the build is checked before the build takes its
lock, and the first input error ends the build with one line and exit 2.
No view, report or pending row has been touched at that point.

For a run failure and a measured miss, the views stage deletes every view of
the cells that it was asked to build and did not write in this build
(lib/CORNER/CELL.lib and verilog/CELL.v), so that no earlier file survives. A
left-out arc gets a row under ``CELL/CORNER/PIN-OUTPUT/EDGE``, and a left-out
cell a row under ``tethra:liberty:CELL/CORNER/present`` that says whether it
was a measured miss or a run failure. The rows are rewritten in key order in
the block at the end of signoff/pending, and ``make check`` fails when the
rebuilt block differs from the committed one. A cell left out because every
arc missed quotes the miss of its first arc.

The pending list is checked by its keys (tests/test_pending.py reads the
committed file). A row whose key stands for an accuracy gate itself fails CI:
signoff's ``tethra:reference`` and ``tethra:arcs``, with or without an item,
and the project's ``effort:held-out`` and ``paths:timed`` as a whole (with no
item or with ``*``). A row keyed by a named cell, arc, corner or keeper device
must carry its measured figure (a number with %, ps, ns, fF, pF, um, V, mV or
uA), so that a miss listed by name stands with its error. A row that leaves a
kit cell (``sky130_fd_sc_hd__*``), or a whole corner, out at a corner where
the kit ships Liberty (tt_025C_1v80 and ff_n40C_1v95) fails, because
signoff's reference check would then judge nothing there. A plan row must be
``plan:AREA:ITEM`` and name a part, never a bound, and a row of any other form
fails, except a ``tethra:`` row whose reason starts with ``tool:``.

A run failure caused by a
signal names it, for ngspice (``killed by signal SIGKILL (9)``) as for a pool
worker. The Verilog view of a written cell holds a specify path for every pin
whose rise and fall arcs both stand in its Liberty.

``tethra build`` exits 0 when every cell ran, and 1 after a run failure or a
failed keeper check (section 10), in each case after finishing the other
cells. A user error ends in one line and exit 2 before any session runs. The
user errors are: an unknown cell, configuration, corner or simulator option,
a cell or configuration given twice, a configuration whose step or grid lies
past its bounds (section 11), two sign-off configurations at one corner, a
PDK_ROOT without sky130A, ngspice missing, a second build in the same tree, a
build folder that cannot hold its lock, an output folder (``--lib``,
``--verilog``, ``--reports``, ``--summary``) that is a file or cannot be
written, a pending path that is a folder, and a report that the build could
not merge its rows into. The output folders are checked after the lock is
taken, by a test file made and removed in the deepest folder that exists, so
nothing is created for them before the sessions.

The reports (reports/CONFIG.md, reports/keeper.md and the JSON summary) keep
one set of rows a cell. A build replaces the rows of the cells that it built
and keeps every other cell's rows, so that a build of one cell leaves the
rest of the report as it stood.

9 Cache and jobs
----------------

The cache key is the SHA-256 of the session deck's text, of every file that
the deck reads through ``.lib`` (only the loaded section, 119 files for tt)
and ``.include``, followed recursively, of ngspice's version line, and of the
later rounds fixed before the run (the table points of a hysteresis gate and
the text of the keeper probe template). The deck names the refinement and
keeper rules, so a change of either rule changes the key. A rebuild from
cached records replays the refinement and the keeper bisection, and fails
when a point or probe that they ask for is not among the records. An
entry holds the parsed records of the whole session and a SHA-256 of those
records, and is written under a temporary name and renamed. An entry whose
checksum or structure is wrong, or whose records do not fit the deck's
expected records, is moved to build/cache/corrupt/ with a line naming it and
the reason, and its session runs again once.

A build holds an exclusive lock on build/.lock for its whole run, and a
second build in the same tree stops with one line naming the holder's pid and
whether it still runs. The kernel drops the lock when the last descriptor of
its open file is closed, so a crashed build leaves no stale lock, provided
that no child holds a copy. Pool workers inherit the descriptor at fork and
close it as they start. Each worker and each ngspice process also takes
SIGKILL as its parent-death signal (``prctl(PR_SET_PDEATHSIG)``), so a build
killed with SIGKILL or SIGTERM takes its workers and their ngspice with it.
Where the pid in the lock file has ended and the lock is still held, the
message names ``fuser -v`` to find the holder.

A deck names a cell netlist that lies inside the project by its path from the
project's root (``.include "cells/th22.sp"``). Every run folder's
``.spiceinit`` sets ngspice's ``sourcepath`` to that root, and the cache key
resolves such paths against the same root, so a deck and its key stay the
same when the tree is copied or moved. A netlist outside the project keeps
its absolute path. The default number of workers is the size of the process's CPU
affinity set (two under ``taskset -c 0,1``, whatever the machine's core
count), and the build prints it at start. Sessions are submitted longest
first, by their count of expected records, with 60 more for each keeper
device (a th22 device needs 10 to 14 probes of about four sweep steps each).

10 Keeper sizing
----------------

Each keeper device is sized against the block that it fights. The keeper PMOS
holds n high, so Z = 0, against the set block, and the keeper NMOS holds n low,
so Z = 1, against the go-to-null block. tethra/cells.py finds them in the
netlist as the devices whose width is a ``keeper_w*`` parameter, whose gate is
the output and which drive n. For each device, at its fixed length, the
session of each flip corner runs two kinds of probe. The flip corners are the
three sign-off corners and tt, ss and ff at -40 C and 1.60 V, where the hvt
go-to-null stack is weakest against the keeper NMOS (section 11).

* Hold probe (ss_125C_1v60 only). The deck carries ``.nodeset v(xdut.n)`` set
  from a parameter, which the probe moves to the rail that n holds
  (``alterparam tethra_nodeset_n=...`` and ``reset``). One ``op`` is solved in
  every held state of the device's level, the states that neither the set nor
  the go-to-null condition drives, with the inputs at DC. The width holds when
  Z lies within 10 % of VDD of the held rail in every one of them.
* Flip probe (every flip corner). One transient
  walks from NULL to every held state of the device's level and applies each
  single-input change that completes the set condition (keeper PMOS) or the
  go-to-null condition (keeper NMOS), returning to NULL between them. Ramps
  last 50 ps into 8.37 fF, as in the sweep. Each fighting change keeps a whole
  sweep step of 2 ns, and so does every other step in which the gate model's
  output changes (the set before a keeper NMOS probe's start state, the
  return to NULL after a keeper PMOS probe's flip), because the sweep gives
  the gate 2 ns for those too. The remaining steps only move inputs while Z
  holds and last 0.5 ns. The width flips when Z lies on its held rail
  10 ps before every fighting change and within 10 % of VDD of the other rail
  10 ps before the end of its step. Every such change is driven, so the
  slowest one is among them. A start state that is not reached ends that
  device's bisection as a measured miss, so a walk too short for the
  cell shows as a probe error and never as a flip (on th22 at ss_125C_1v60 a
  walk of 0.2 ns steps, its return to NULL included, leaves Z at 0.358 V
  before the second fighting change, tests/test_cleared_plots.py).

A probe has its own outcome. A probe that does not flip or hold only moves the
bisection, and the rules of section 8 apply to the sweep and the points at the
committed width, not to the probes. ngspice errors in a probe are run
failures, as anywhere else. Each probe sets the probed device to its probe
width and the other keeper device to its minimum width, with
``alterparam th22 keeper_wp=...`` and ``reset``, never with ``alter`` on a
binned device, and echoes both widths, so a width that was not applied fails
the run. The other device only helps the opposing block once Z has moved, so
its minimum is the harder case, and no probe depends on the other device's
committed width (a keeper PMOS drawn too wide would otherwise keep the NMOS
probes from their start states). Probe widths are rounded to 0.0001 um and name the probe's record.

The hold width is bisected upward from the kit's minimum drawn width
(0.42 um for all three device models). Where the minimum holds, the width is
the minimum. Otherwise the width doubles until a width holds (at most seven
doublings) and is bisected between the last width that failed and the first
that held. The flip limit is found the same way at each corner: the minimum
first (a minimum that does not flip leaves an empty bracket), then doubling
until a width stops the flip, then bisection. Bisection stops after 12 steps
or when the bracket is 0.01 um wide, whichever comes first.

The bisection assumes that the outcome changes once with width, but a device's
current is not monotonic in width, within a model bin as well as across its
edges. After each flip limit is bracketed, two more probes therefore confirm
it: one at 0.9 times the bracket's low end (never under the kit's minimum)
must flip, and one at 1.1 times its high end must not. Their records carry the
suffix ``.confirm``. A confirmation that contradicts the bracket fails the
keeper check of a sign-off build (exit 1, a row under
``keeper:CELL/PARAMETER``). reports/keeper.md gives both confirmations and the
model bin that ngspice selects at each end of every bracket, read from the
bin limits of the kit's models_fet.spice (a bin holds min <= value < max on
both width and length).

After the probes, the committed widths and the NULL nodeset are restored
(``alterparam`` and ``reset``) and echoed, and at ss_125C_1v60 every held
state of both levels is solved once more at the committed widths. A held
state whose Z leaves the 10 % band there is a measured miss of the cell at
that corner. The table points follow and echo the committed widths.

The chosen width combines the six flip corners, so it is formed after the six
sessions of the cell, in the build that ran them. It is the hold width rounded
up to 0.01 um, provided that it does not exceed the largest width that flipped
at any of the six corners. The binding corner is the corner of the lowest
flip limit, and the margin is that limit less the chosen width. An empty
bracket stands in signoff/pending under ``keeper:CELL/PARAMETER``. In a build
that holds a ``keeper-flip`` configuration at every flip corner, and takes
each corner's result from it, a chosen
width that differs from the netlist's ``.param`` by more than 0.01 um is also
written under that key and makes the build exit 1. A sign-off build of a
keeper gate that lacks one of the six flip configurations cannot make
the check, so it names the check as not made and exits 1, unless it is asked
with ``--skip-keeper-check``, which prints the skipped check on its own line.
A build of flip configurations without a sign-off one combines no width and
prints a line saying so. ``make`` and ``make check`` build all ten
configurations and never pass the option, so ``make lib CROSS=`` exits 1. The
widened-keeper fault's rebuild (``make fault-lib``) passes it, because it
rebuilds th22 at one corner alone and signoff counts a fault build
that exits non-zero as no catch. ``tethra keeper CELL``
prints the widths, and ``tethra keeper CELL --write`` writes them into the
netlist. reports/keeper.md gives every device's hold width, its flip limit at
each corner, the binding corner, the chosen width and its margin, and the
probe count and seconds of each session.

The length is chosen before the width, by ``bench/keeper_length.py``, which
bisects both devices at every pair of candidate lengths at the six flip
corners and measures the gate's slowest rise and fall at tt_025C_1v80, 0.0707
ns and 1.4 fF. The chosen pair is the one of least mean delay whose brackets
are not empty at all six corners. The keeper gates load Z, so a shorter keeper
PMOS speeds the rise. The hvt go-to-null stack is weakest at -40 C and 1.60 V,
where a keeper NMOS 1.00 um long keeps every gate from returning to NULL at
the minimum width (at ss_n40C_1v60, and th34w2 at tt_n40C_1v60 as well), so
its bracket is empty. The studies of th22, th23, th33 and th34w2
(reports/keeper_length_CELL.md) all choose 0.15 um for the keeper PMOS and
1.50 um for the keeper NMOS, whose bracket then ends at 0.499 to 0.518 um at
ss_n40C_1v60, its binding corner. Each step of 0.5 um in the keeper NMOS
length adds about 9 ps to the slowest rise (th22: 97.4 ps at 1.00 um, 106.1 ps
at 1.50 um, 114.8 ps at 2.00 um).

11 Corners and configurations
-----------------------------

The configurations are listed in the table below. Only a sign-off
configuration (``sign_off = true``) writes Liberty and Verilog, because lib/
is stored by corner and any other configuration at a sign-off corner would
overwrite the committed views. A build refuses two sign-off configurations at
one corner. Any other configuration, whether a cross-check, fast-sim or one
that a user adds, writes its report under its own name and keys its pending
rows ``config:NAME:CELL/CORNER`` (an arc ``config:NAME:CELL/CORNER/PIN-OUTPUT/EDGE``),
so its rows never replace those of the sign-off configuration at its corner.
The seven cross-check configurations set ``tables = false``, so they measure
no table and run the corner witness and the sweep at the committed keeper
widths, because a
ratioed pair is weakest at the skewed corners, and the hvt go-to-null stack
against the keeper NMOS at -40 C and 1.60 V. A sweep step off its rail there
stands in signoff/pending under ``config:NAME:CELL/CORNER`` with its figure.
The three at -40 C and 1.60 V also hold the ``keeper-flip`` role, so their
sessions run the keeper flip probes after the sweep and the keepers are sized
against them. The four skewed ones are not used to size the keepers.

====================  ==============  ===============  =========================
Configuration         Corner          Maximum step     Use
====================  ==============  ===============  =========================
signoff-typical       tt_025C_1v80    3 ps             Liberty, keeper flip limit
slow-sign-off         ss_125C_1v60    3 ps             Liberty, keeper hold and flip limit
keeper-flip           ff_n40C_1v95    3 ps             Liberty, keeper flip limit
cross-sf-hot          sf_125C_1v60    3 ps             sweep cross-check
cross-fs-hot          fs_125C_1v60    3 ps             sweep cross-check
cross-sf-cold         sf_n40C_1v95    3 ps             sweep cross-check
cross-fs-cold         fs_n40C_1v95    3 ps             sweep cross-check
cross-tt-cold-1v60    tt_n40C_1v60    3 ps             sweep cross-check, keeper flip limit
cross-ss-cold-1v60    ss_n40C_1v60    3 ps             sweep cross-check, keeper flip limit
cross-ff-cold-1v60    ff_n40C_1v60    3 ps             sweep cross-check, keeper flip limit
====================  ==============  ===============  =========================

The gates' function is checked for tt, ss and ff transistors over every
temperature from -40 to 125 C and every supply from 1.60 to 1.95 V by the
sweep of every configuration in the table above and the flip probes of the
six with the ``keeper-flip`` role, whose corners include those where the set
(ss_125C_1v60) and the return to NULL (ss_n40C_1v60) are hardest (a single
sweep of the range's other corners is reported in the results, section 6),
while timing tables exist only at the three sign-off corners.

The maximum step of the cross-check corners was not measured. They take the
3 ps of the sign-off corners. ``make`` runs every configuration
of the table in one build, so that the keeper widths are combined and checked
on every run.

A configuration's ``name`` must equal its file's name and may hold only
letters, digits and ``_ . -``, because it names the report and keys the
pending rows. Its step and grid must lie within the bounds listed in the
table below, each with its reason. A value past a bound ends the build with
one line and exit 2 before any session runs.

===================  ==============  ==================================================
Setting              Bounds          Reason
===================  ==============  ==================================================
``max_step_ps``      1 to 50 ps      Below 1 ps the step would be finer than the
                                     transient's 1 ps print step. Past 50 ps one step
                                     can stride over a whole 50 ps side-input ramp of
                                     the forced start or the sweep.
``grid.loads_ff``    up to 500 fF    Ten times the thesis grid's last load (50 fF). A
                                     point's window grows by 0.04 ns a femtofarad, and a
                                     load typed in the wrong unit (1 nF) ran for more
                                     than 8 minutes.
``grid.slews_ns``    up to 5 ns      Ten times the thesis grid's last slew (0.5 ns). A
                                     point's ramp lasts slew / 0.6.
===================  ==============  ==================================================

Every fact of the kit lives in one declarative record, configs/kits/sky130.toml,
read by tethra/kit.py: the model library and its sections, how it is loaded,
the device models with their polarity and least width and length, the bins
file, the size unit of netlists, the ngspice vector of a device's width, the
witness devices, the supply pins by role, the kit cells' SPICE and LEF, the
cells that the bench characterises, the kit Liberty's file name, corners and
units, and whether the kit's Liberty carries voltage_map and pg_pin groups.
Every size carries its unit in the record. A record that lacks a field,
gives one of the wrong kind or holds a key that no field has stops the build
with one line naming the file and the field, and the units of the kit's header Liberty must equal the
record's. A configuration whose process is no section of the record's model
library stops before its deck is rendered, and the kit's Liberty of a corner
is found by the record's file pattern.

The corner roles belong to the configurations, listed by
``roles``. The keeper hold probes run at the corner of the ``keeper-hold``
configuration, the flip probes at every ``keeper-flip`` corner, and the
Verilog view takes the delays of the ``verilog`` configuration. The roles are
read from every configuration in configs/, so that a build of one corner
still knows which corners the keeper check needs. Exactly one corner holds
``keeper-hold`` and one holds ``verilog``, the hold corner must also be a
flip corner, and only a sign-off configuration may hold ``keeper-hold`` or
``verilog``. A flip probe needs no table, so a cross-check may hold
``keeper-flip``.
The roles of the project's configurations are listed in the table below.

====================  ==============================
Configuration         Roles
====================  ==============================
signoff-typical       keeper-flip, verilog
slow-sign-off         keeper-hold, keeper-flip
keeper-flip           keeper-flip
cross-tt-cold-1v60    keeper-flip
cross-ss-cold-1v60    keeper-flip
cross-ff-cold-1v60    keeper-flip
====================  ==============================

The kit cells are characterised at all three sign-off corners and written
under their kit names (lib/CORNER/sky130_fd_sc_hd__inv_2.lib). signoff's
reference check compares every entry of their tables with the kit's own where
the kit ships Liberty, at tt_025C_1v80 and ff_n40C_1v95, and judges the median
against 25 % for the kit's plain netlist. The kit ships no Liberty at
ss_125C_1v60, so nothing is compared there. The capacitance-only extraction
from ``signoff extract`` gave a median of 23.7 % at ff_n40C_1v95 on review
against its bound of 10 %, every rising output 26 to 41 % slow, so it serves
only as a figure (bench/kit_extracted.py, the results, section 7). A kit cell
whose median missed would be left out at that corner and listed as
``tethra:liberty:CELL/CORNER/present`` with its median, and the pending test
then fails CI, because signoff's reference check would have nothing left to
judge there.

12 Rules for parts not built yet
--------------------------------

The rules below were found on review of the plan and bind the parts of later
releases.

* Drift. A drifted parameter is unexplained, and the drift command exits 1,
  whenever its run differs from the baseline in anything outside the model,
  option and corner classes, even when it also differs in one of them. Every
  difference is named in the row.
* Effort model. Every arc is held to 5 % or 2 ps at its unseen points. No
  class of arcs carries a wider bound, and an arc that misses is left out and
  listed by name with its error.
* CI sample. A CI sample build must hold every cell that the timed paths and
  the planted faults use (th12, th33 and nor2_1 besides inv, th22, th34w2 and
  inv_2), and no release is cut without a full build of every cell and corner
  with [[rebuilt]] and signoff run on all of it. The whole library no
  longer fits CI's budget, so CI runs ``make check SCOPE=sample``: inv, th12,
  th22, th33, th34w2, sky130_fd_sc_hd__inv_2 and sky130_fd_sc_hd__nor2_1 at
  every corner, judged by signoff/tethra-sample.toml, whose [[rebuilt]]
  entries name exactly those cells.
