Design
======

Zoset writes setup and hold tables by tracing, at every table point, the contour of (setup,
hold) pairs that push the clock-to-Q time out by exactly 10%. It follows the Euler-Newton
method of Srivastava and Roychowdhury, "Interdependent Latch Setup/Hold Time Characterization
via Euler-Newton Curve Tracing on State-Transition Equations" (DAC 2007): a Moore-Penrose
Newton step puts one point on the curve and an Euler step along its tangent predicts the next.
One pair from the contour goes into Liberty and the whole contour goes into a CSV beside it.

This first slice covers hdll dfrtp_2, its D pin against CLK rising, at the delivered corners
tt_025C_1v60 and ss_125C_1v60 and at the kit-comparison corner tt_025C_1v80.

Kit inventory
-------------

``zoset inventory`` (``make inventory``) reads the header and the timing index grids of every
Liberty file of sky130_fd_sc_hd and sky130_fd_sc_hdll, and no table values. Units,
thresholds, slew derate and driver model must be the same in every file of a library, and
each file's operating conditions and nominal values must spell the corner of its name. The
locked corners are read from the specification's limits files. A delivered corner must lie
inside -40 to 125 C and be shipped by neither kit, and a comparison corner must be shipped by
its own kit. Every cell of ``cells/plan.txt`` must be present in every file of each library
it is built in. The result goes to ``build/inventory/inventory.json``, which every job and
library reads, and to ``doc/inventory.rst``, which ``make inventory`` compares with the kit
on every check.

A library's header values and grids are those of its file at the comparison corner
tt_025C_1v80. The kits' ss files at 1.60 V and below use other grids (slews to 5 ns and a
larger load range), and every corner has its own load grid. The delivered libraries keep the
tt_025C_1v80 grids, so a timer extrapolates past 1.5 ns at ss_125C_1v60. A job or library at
a corner that the inventory did not confirm is refused.

The equation
------------

A data pulse is placed around the clock edge. The new value arrives ``s`` before the clock's
50% point and leaves ``t`` after it, both measured between 50% points. ``tq(s, t)`` is the
first crossing of Q's 50% point toward the captured value, measured from the clock's 50%
point, and ``tq_nom`` is its value with both offsets held large. The contour is

.. code-block:: text

   h(s, t) = tq(s, t) - 1.1 * tq_nom = 0

with the pushout a parameter (``--pushout``, 0.10). A point passes when ``h <= 0``, Q ends
the window at the captured value and its largest excursion back toward the old rail after
the crossing stays below 10% of the swing (``--glitch``). The excursion is measured on every
evaluation. For dfrtp_2 it never binds, so the pushout is traced on both branches.

Note that a contour's hold belongs to the *returning* edge of the data pulse. A pulse that
rises to capture a 1 returns with a falling edge, so its hold is the hold_rising
``fall_constraint``, while its setup is the setup_rising ``rise_constraint``. The contour file
keeps the arriving edge in its ``edge`` column.

Simulation
----------

Each worker is one process with one libngspice instance on one thread (``set num_threads=1``,
because ngspice's device loop runs OpenMP threads otherwise). It loads the models
(``libs.tech/combined/sky130.lib.spice``), the converted netlist and one filled deck template
once, then changes the clock and data sources with ``alter`` before every transient and reads
Q, CLK and D back through the SendData callback.

==============================  ====================================================================
Template                        Use
==============================  ====================================================================
``decks/constraint.sp``         Data pulse around the clock edge, for ``tq`` and the excursion
``decks/delay.sp``              One clock or side-pin edge into a load, for delay, slew and pin
                                capacitance
``decks/constraint-window.sp``  The constraint deck with a source of breakpoints, for the windowed
                                fine step that the benchmark measures and the method does not use
==============================  ====================================================================

The clock first pulses once with 20 ps edges to store the old value, then makes the
reference edge. A Liberty transition ``T`` is applied as a straight full-swing ramp of
``T * 0.75 / 0.6`` (the kit's derate and 20/80 thresholds), so 1.5 ns becomes 1.875 ns. When
the two data ramps overlap, the pulse is the triangle where they meet, which keeps both 50%
points and both slopes. Every evaluation reads the clock and both data 50% points back and
requires them within 0.01 ps of what was asked.

Each transient's stop is fixed from the stimulus before it starts: the end of the reference
edge plus a window of twice the target time plus 0.5 ns, which covers the output's crossing,
its settling and the excursion read after it (DR-22, DR-24). The clock edge and the stop stay
where the table point's span puts them whatever the offsets. A data return whose 50% point
falls after the stop is not simulated and not read back, and a pulse that would arrive after
the stop is not run at all and carries nothing. Before this the stop followed the data's
return at the held-large hold, so every run simulated the held-large offset twice.

An evaluation counts only when the transient reached its stop time and ngspice printed no
error, warning, "aborted" or "too small" text and asked for no exit. Otherwise it is rerun once
at half the maximum step, and a second failure stops the job. It is never read as a failing
point. The one accepted line is BSIM4's notice that a card gives a negative Eta0, matched as a
whole line. With dfrtp_2, ngspice prints it for the ss and ff cards at every temperature tried
and not for the tt cards, so of the delivered corners only ss_125C_1v60 shows it. The notice
describes the model card and not the run, and BSIM4's load equations keep the DIBL coefficient
positive, so it is accepted at every corner. The corners come from the dfrtp_2 constraint deck
run to an operating point with ``ngspice -b`` on 2026-12-20, which printed the notice at ss
(-40, 25 and 125 C) and ff (-40 and 125 C) and not at tt (25 and 125 C), sf or fs (125 C).

Accuracy settings are ``reltol = 1e-5`` and ``trtol = 1``, and the maximum step starts at
50 ps. Each constraint worker checks the step at each of its table points against runs at a
1 ps step. The held-large offset is searched at the step being checked and read once at 1 ps. A
held-large reading must lie within 0.2 ps of its 1 ps run, and so must the readings at
three points of the contour where ``tq`` is at its target: the setup endpoint, the hold
endpoint and the point where setup equals hold. A step that passes these must also keep the
reading noise within 0.05 ps over six points 0.01 ps apart, 2 ps past the setup endpoint. The
step halves until all of this holds, and past the fifth halving (1.5625 ps) the 1 ps step
itself is taken. The 1 ps reference is not converged: ``make reference-check`` read the check's
points of one table point per job of the CI sample and data edge (clock 1.5 ns, data 0.01 ns)
at 1, 0.5 and 0.25 ps, and the 1 ps runs lay up to 0.266 ps from the 0.25 ps ones, past the
0.05 ps a converged reference may move, while the 0.5 ps runs lay within 0.044 ps (the
Benchmark report, at commit 24d5e5b). A 0.5 ps reference was tried and given up: at hdll
dfrtp_2 ss_125C_1v60, D rising, clock 0.5 ns, data 0.01 ns, its run of the setup-endpoint probe
failed in ngspice ("timestep too small", at the start of the data's return ramp) and failed
again at 0.25 ps, which stops the job (``make -j 8 full`` at commit 97a40be on a clean clone
stopped there), where the same probe runs clean at 1 ps. The reference
stays at 1 ps and stands on ``signoff/pending`` with these figures. A worker for independent pairs
(the kit-comparison corner) reads no contour, so it checks the held-large reading and the two
endpoints only. The contour points matter because
the held-large reading barely moves with the step (see Time step on the contour below). The
noise probe is part of the check because a step can pass the accuracy probes and still read
noisily. hd dfrtp_2 at tt_025C_1v80, D rising, both slews 0.5 ns, passed them at 50 ps within
0.16 ps and read 0.058 ps of noise there, so ``make full`` at commit cdda6a0 stopped on it. The
check now takes 6.25 ps at that point, where the noise is 0.0015 ps (25 and 12.5 ps missed the
accuracy probes). The worker's noise gate takes the spread that the step check read at the
step it chose, 2 ps past the setup endpoint it bisected, and stops above 0.05 ps; only a check
that fell to the reference step, which reads no spread, has the spread read again there. The
worker records the spread near the hold asymptote without gating on it. Playback runs each table point at the step its characterisation chose. Each delay worker halves
its step from 50 ps until its sharpest point lies within a quarter of the arc bound of a 1 ps run,
and past five halvings takes the 1 ps step. A clear or preset arc checks its own sharpest point
the same way, in each of its states.

The looser ``reltol = 1e-4`` misses the noise limit. At tt_025C_1v60 and the first table point
(both slews 0.01 ns) it gave 0.086 ps with D rising and 0.20 ps with D falling, after the step
check had halved the step to 25 ps. With ``reltol = 1e-5`` the same points give 0.000013 ps and
0.0017 ps at a 50 ps step. These figures come from the command below and the same with
``constraints-fall``, run on 2026-12-20 at commit bf7fb23. The 1e-4 pair ran in a copy of the
tree whose constraint deck sets ``reltol=1e-4`` in its ``.options`` line.

.. code-block:: text

   zoset characterise --library sky130_fd_sc_hdll --corner tt_025C_1v60 --cell dfrtp_2 \
       --rule independent --part constraints-rise --points 0.01:0.01

Time step on the contour
~~~~~~~~~~~~~~~~~~~~~~~~

A 50 ps maximum step reads ``tq`` early where both data edges lie near the clock edge, while
the held-large reading barely moves. At tt_025C_1v60, clock 1.5 ns, data 0.5 ns and D rising,
the held-large reading at 50 ps was 0.12 ps off its 1 ps run, the setup endpoint 0.085 ps off
and the point where setup equals hold 1.43 ps off, so the check halved the step to 3.125 ps,
where the three contour points read within 0.05 ps. Over the 54 table points and edges of the
sample the steps chosen were:

==============  ====  ====  =====  =====  ======  ========  ====
Corner          50    25    12.5   6.25   3.125   1.5625    1
==============  ====  ====  =====  =====  ======  ========  ====
tt_025C_1v60                4      5      6       2         1
ss_125C_1v60                4      5      8                 1
tt_025C_1v80    1     1     2      5      6       3
==============  ====  ====  =====  =====  ======  ========  ====

The two points at 1 ps are D falling at clock 1.5 ns and data 0.01 ns, where no halving down
to 1.5625 ps read within 0.2 ps of the 1 ps run. Against the previous landing's 50 ps run the
traced contours moved by up to 1.72 ps (the distance between the two traced polylines over
their common extent, at ss_125C_1v60, D rising, clock and data 0.5 ns) and the endpoints by up
to 0.62 ps. The step figures come from the job results of ``make sample`` on 2026-12-20, and
the cost per evaluation at each step is in the Benchmark report.

Measurement and tracing
-----------------------

For each table point the held-large offset starts at the data ramp plus 0.5 ns and doubles
until ``tq`` moves by less than 0.5 ps, at most four times. The endpoints ``s0`` (at
``t = T``) and ``t0`` (at ``s = S``) are found by bisection to 0.1 ps, with at most 12
bracket steps and 40 halvings. Where the checked step is shorter than the 50 ps trace step
(below), the endpoints are first bisected at the trace step, where an evaluation is cheap, and
each search at the checked step then starts 2 ps above the endpoint found there, with a first
step of 4 ps. A start that fails at the checked step is given up for the search from the
held-large offsets.

The tracer starts 1 ps right of the setup asymptote, at ``(s0 + 1 ps, t)`` solved along the
hold axis. It ends at the first corrected point whose hold lies within 1 ps of the hold
asymptote (``t <= t0 + 1 ps``), which is kept where the corrector left it. That point is not
solved again along the setup axis, because the contour runs nearly flat there and a solve
along setup would chase reading noise. A start point that already lies that close is also the
end. The first point's Jacobian comes from central differences over 2 ps. After that it is
carried from point to point and updated by Broyden's rank-one formula, first with the
predictor's secant from the last point to the predicted one and then with each Newton step's
secant, under the noise rules of DR-23: a secant of length ``a`` turns ``J`` only when
``a >= sigma / (|J| tan 15 deg)``, with ``sigma`` the 0.05 ps noise limit, and central
differences are taken otherwise; an iteration counts as reducing ``|h|`` when
``|h_new| <= max(|h| / 2, sigma)``, and central differences are taken afresh after one that
does not. The corrector stops below 0.2 ps within 8 iterations. A secant ``J`` lags the curve:
on a circle both it and the chord turn by about half the turn between the true tangents. So a
turn past 15 degrees on the carried ``J``, or on twice the chord's angle plus what the points'
distance off the curve can hide, is judged again on central differences at the new point
before the step is halved. The step lies between 0.5 and 100 ps,
grows by 1.5 after a quick corrector and halves after a failure or a turn over 15 degrees. A
trace that leaves the box from ``(s0 - 50, t0 - 50)`` to ``(S, T)``, reaches 200 points or
has spent 2000 evaluations when its next step would start ends as incomplete, and its cell is
left out of the library. The limit is checked before each step, so the last step can take a
trace a few evaluations past 2000.

Where the step check picks a step shorter than 50 ps, the contour is traced at a 50 ps trace
step and each of its points is then corrected at the checked step. The trace runs as above on
the endpoints bisected at the trace step. Each point is then corrected by the
same corrector at the checked step, starting from the gradient that the trace had at that point
(or at the point before, for the last one). Each point after the first starts moved as the point
before it moved, since the two readings differ smoothly along the contour, and starts again from
its traced place if it does not converge from there, so a correction often takes one
evaluation. Every written point therefore meets the 0.2 ps stop
rule at the checked step, which is also the step that playback uses. When an endpoint moves by
more than 2 ps between the two steps, the trace would start or end away from the asymptotes of
the checked step, so the contour is traced again at the checked step. The same happens when the
trace at the trace step is incomplete or a correction does not converge. Each result records
the trace step, the evaluations made at it and the reason for any second trace.

On hd dfxtp_1 at ss_125C_1v60, D falling, clock 1.5 ns and data 0.5 ns (checked step 3.125 ps),
the worker took 322 s of CPU with a 50 ps trace step, and a worker for independent pairs at the
same point (step check, endpoints and noise probes, no contour) took 78 s. Endpoints included,
the contour worker made 534 evaluations at 50 ps and 238 at 3.125 ps, where the same point
traced at 3.125 ps alone took 526. One
transient of that point in ``ngspice -b`` took 0.34 s at 50 ps and 2.06 s at 3.125 ps. The
corrected contour lay within 0.75 ps of the one traced at 3.125 ps over their common extent.
These runs were made on 2026-12-20 with the code of this section, and the 3.125 ps trace with
the code before it.

Evaluations are cached under ``build/cache`` by the SHA-256 of the reading code, deck,
netlist, models and altered values. The reading code is every source under ``src/measure``,
``src/spice``, ``src/stimulus`` and ``src/deck``, hashed when the program is built, so a
build that reads waveforms differently never takes an older build's readings. Job results,
libraries and playback reports are made again whenever the ``zoset`` binary changes (make
keeps its SHA-256 in ``build/zoset.sha256``), and make deletes the target of a step that
fails, so a failed playback is run again by the next ``make check``.

Pairs and files
---------------

================  ================================================  ============================
Rule              Pair                                              Library
================  ================================================  ============================
min-window        traced point with the least ``s + t``, lower      tt_025C_1v60, ss_125C_1v60
                  setup on a tie
independent       ``(s0, t0)``, as the kit's tables                 tt_025C_1v80 only
================  ================================================  ============================

The independent pair fails when both offsets are at their minimum at once, so it is never
delivered, and ``signoff/hdll.toml`` tells signoff so with ``[models] differs``. Delay tables
use the kit's 7 by 7 grid. Every cell centre is simulated as well, and a cell whose bilinear
interpolation misses its centre by more than half the arc bound (2.5% or 1 ps) gains the
centre's slew and load as grid lines. The RESET_B to Q clear arc has Q's fall tables only,
on the same grid with the same refinement. With D high a 20 ps clock edge stores a 1, the
clock then stays high or returns low, and D stays high or falls, so that RESET_B falls at the
table's slew in each of the four states of CLK and D. The delay runs from RESET_B's 50% point
to Q's. The arc is written as one ``clear`` group without a ``when``, as the hd kit writes it,
and signoff takes each of its entries as that of the slowest state. Every entry is therefore
the largest delay of the four states and, on its own, the largest transition, because the
slowest state changes over the grid. For hdll at tt_025C_1v80 and the job's 50 ps step, the
clock-high states give a 255.98 ps transition at 0.122474 ns and 0.0798992 pF against
243.33 ps with the clock low, while at the smallest slew and load the clock-low states are
slower (42.02 against 40.55 ps). The delays file counts how many entries each state gave,
and the arc's step check covers all four states.

Pin capacitance is charge over swing at the kit's middle slew, for both edges of every
input. The clock's second edge is the return of the reference edge at the same slew, not the
fast edge of the initialising pulse.

Header values and grids come from the kit inventory, and the area from the kit LEF. Libraries are ``zoset_sky130_fd_sc_LIB__CORNER.lib``, and the contours of
each cell at the delivered corners go into a CSV of the same name with the cell added
(``zoset_sky130_fd_sc_hd__tt_025C_1v60.dfxtp_1.csv``). Each row of the CSV gives the binding
criterion's value in the column of its unit, ``value_ns`` for the pushout (the output time
minus its target, in ns) and ``value_swing`` for a disturbance (a share of the swing).

Checks
------

``zoset playback`` re-simulates, in a fresh process without the cache, every written pair,
every contour point and the midpoint of every segment, and in the kit library ``(s0, T)`` and
``(S, t0)``. Each must reach the target within max(5% of the target, 2 ps) with no glitch.
It is an accuracy gate and fails ``make check``. ``signoff run`` does the rest: reading by
OpenSTA and Yosys, function, delays and slews against fresh runs on and between grid points,
rough constraint and capacitance checks, and the comparison with the kit's tables.

Rules for parts not built yet
-----------------------------

These rules hold for parts that are not built yet, and each part stands on
``signoff/pending`` until it is.

* The off-grid check runs the method at the centre of every grid cell of each constraint
  table, four per 3 by 3 table, including the cells with one fast and one slow slew. It is
  not enough to check the last interval, because most designs use slews in the first one.
  A centre whose interpolated value misses the direct one by more than max(5%, 2 ps) gains
  its slews as grid lines, and the check repeats until every centre passes.
* Where the disturbance binds (latch holds and the clock gate's disabling edge), ``tq``
  stays near ``tq_nom`` or does not exist, so playback cannot judge those points by the
  pushout target. It finds the hold where the disturbance crosses 0.10 by bisection in the
  fresh run and bounds its distance from the written point on both sides. The CI sample
  gains one latch and one clock-gate table point.
* The SCE envelope of sdfxtp_1 takes, at each setup, the larger hold of the two side states.
  Below a contour's setup asymptote its hold counts as infinite, and past its traced end it
  is the end's hold, so a setup covered by one contour only is never picked. The written pair
  is played back in both side states.

Runs
----

A job is one library, corner and cell. It runs as one worker for each clock slew of the
constraint grid and data edge (6 for a 3 by 3 table), each with its own run folder and one model
load for its three table points, which still write a result file each, and one worker for the
delay tables (DR-20). A job list is a plain file: ``sets/sample.jobs`` is the CI sample
and ``sets/full.jobs`` every cell built so far in both libraries. ``zoset points`` writes the
grid points of each of its jobs into ``build/jobs/SET.mk``, which the Makefile includes, and
``make -j`` expands them into workers, libraries and playback runs. Results land in
``build/results/LIBRARY/CORNER`` whatever the set, so ``make full`` after ``make sample``
repeats no worker. Playback runs once per grid point. The longest worker is one row of three
table points and shrinks no further as cores are added.

``make full`` builds the libraries of the full set, and they are committed under ``liberty/``.
CI characterises only the sample afresh, and signs off the committed full set as it is. The
sample is hd dfxtp_1 and hdll dfrtp_2, each at the three corners of its library, so every
configuration's sample is signed off whole. Before the cost work hdll dfrtp_2 at ss_125C_1v60
ran in the full run only, because ``make check`` at commit cdda6a0 took 52 minutes on 8 cores
without it. The Benchmark report gives the core-minutes of the last full run and of each step
of the last ``make check``, the split of one job by purpose before and after the cost work, and
the targets with their runs.
