Design
======

Zoset writes setup and hold tables by tracing, at every table point, the contour of (setup,
hold) pairs that push the clock-to-Q time out by exactly 10%. It follows the Euler-Newton
method of Srivastava and Roychowdhury, "Interdependent Latch Setup/Hold Time Characterization
via Euler-Newton Curve Tracing on State-Transition Equations" (DAC 2007): a Moore-Penrose
Newton step puts one point on the curve and an Euler step along its tangent predicts the next.
One pair from the contour goes into Liberty and the whole contour goes into a CSV beside it.

The built cells are hdll dfrtp_2, hd dfxtp_1 and hd dfrtp_2. Each has its D pin traced against
CLK rising, and dfrtp_2 also has its RESET_B to Q clear arc. They run at the delivered corners
tt_025C_1v60 and ss_125C_1v60 and at the kit-comparison corner tt_025C_1v80. The other cells
of the plan stand on ``signoff/pending``.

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
because ngspice's device loop runs OpenMP threads otherwise). Before any deck is read, the
instance runs the commands of the kit's own ngspice init (sky130A's
``libs.tech/ngspice/spinit``), which select the kit's compatibility mode
(``ngbehavior=hsa``), the mode signoff's direct runs use too. The mode matters at a bin
boundary: the hdll pfets are drawn at l = 0.18 um, where ``phighvt_model.47`` (lmin 0.18 um)
meets ``phighvt_model.48`` (lmax 0.18 um). The kit's mode takes .47 by the rule
lmin <= L < lmax, while ngspice's default mode takes .48, whose drain current at
ss_125C_1v60 and w = 0.42 um is 2.1% lower (26.53 against 27.10 uA, with gate and drain at
0 V and source at 1.6 V, from the deck of ``SessionModelBin.BoundaryLengthTakesTheKitsBin``
run to an operating point with ``ngspice -b`` in each mode). The worker then loads the models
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
reference edge. The storing pulse ends 0.5 ns before the earliest data edge. A settle check at
each job's fastest slews runs the setup endpoint (to 0.01 ps) and ``tq_nom`` again with twice
that gap, at the 1 ps reference step, and records both moves against 0.1 ps (DR-30). A Liberty transition ``T`` is applied as a straight full-swing ramp of
``T * derate / 0.6``, with the slew derate and the 20/80 thresholds of the library's own kit
header. hdll derates by 0.75, so 1.5 ns becomes a 1.875 ns ramp, and hd by 1, so 1.5 ns
becomes 2.5 ns. When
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
run to an operating point with ``ngspice -b``, which printed the notice at ss (-40, 25 and
125 C) and ff (-40 and 125 C) and not at tt (25 and 125 C), sf or fs (125 C). These runs were
committed as figures at 5f0538f, and the commit they ran at is not recorded.

Accuracy settings are ``reltol = 1e-5`` and ``trtol = 1``, and the maximum step starts at
50 ps. Each constraint worker checks the step at each of its table points against runs at a
1 ps step. The held-large offset is searched at the step being checked and read once at 1 ps. A
held-large reading must lie within 0.2 ps of its 1 ps run, and so must the readings at
three points of the contour where ``tq`` is at its target: the setup endpoint, the hold
endpoint and the point where setup equals hold. A step that passes these must also keep the
reading noise within 0.05 ps over six points 0.01 ps apart, 2 ps past the setup endpoint. The
step halves until all of this holds, and past the fifth halving (1.5625 ps) the 1 ps step
itself is taken. The 1 ps reference is not converged: ``make reference-check`` read the check's
points of one table point per job and data edge (clock 1.5 ns, data 0.01 ns) of hd dfxtp_1 and
hdll dfrtp_2 at the three corners of each library (the CI sample at commit 31a41f2)
at 1, 0.5 and 0.25 ps, and the 1 ps runs lay up to 0.265 ps from the 0.25 ps ones, past the
0.05 ps a converged reference may move, while the 0.5 ps runs lay within 0.045 ps (the
Benchmark report, at commit 31a41f2). A 0.5 ps reference was tried at commit 97a40be, before
ngspice ran in the kit's mode, and given up: at hdll dfrtp_2 ss_125C_1v60, D rising, clock
0.5 ns, data 0.01 ns, its run of the setup-endpoint probe failed in ngspice ("timestep too
small", at the start of the data's return ramp) and failed again at 0.25 ps, which stopped
``make -j 8 full`` on a clean clone. In the kit's mode that table point's worker completes
with a 0.5 ps reference (two evaluations rerun at half the step, in a scratch copy of commit
31a41f2), but no whole set has run with it. The reference stays at 1 ps and stands on
``signoff/pending`` with these figures. A worker for independent pairs
(the kit-comparison corner) reads no contour, so it checks the held-large reading and the two
endpoints only. The contour points matter because
the held-large reading barely moves with the step (see Time step on the contour below). The
noise probe is part of the check because a step can pass the accuracy probes and still read
noisily. hd dfrtp_2 at tt_025C_1v80, D rising, both slews 0.5 ns, passed them at 50 ps within
0.16 ps and read 0.058 ps of noise there, so ``make SET=full`` at commit cdda6a0 stopped on it.
With the code of commit b6f7147 the check takes 6.25 ps at that point, where the noise is
0.0015 ps (25 and 12.5 ps missed the accuracy probes). The worker's noise gate takes the
spread that the step check read at the step it chose, 2 ps past the setup endpoint it bisected, and stops above 0.05 ps; only a check
that fell to the reference step, which reads no spread, has the spread read again there. The
worker records the spread near the hold asymptote without gating on it. Playback runs each table point at the step its characterisation chose. Each delay worker halves
its step from 50 ps until its sharpest point lies within a quarter of the arc bound of a 1 ps run,
and past five halvings takes the 1 ps step. A clear or preset arc checks its own sharpest point
the same way, in each of its states.

The looser ``reltol = 1e-4`` misses the noise limit. At tt_025C_1v60 and the first table point
(both slews 0.01 ns) it gave 0.086 ps with D rising and 0.20 ps with D falling, after the step
check had halved the step to 25 ps. With ``reltol = 1e-5`` the same points give 0.000013 ps and
0.0017 ps at a 50 ps step. These figures come from the command below and the same with
``constraints-fall``, run at commit bf7fb23. The 1e-4 pair ran in a copy of the
tree whose constraint deck sets ``reltol=1e-4`` in its ``.options`` line.

.. code-block:: text

   zoset characterise --library sky130_fd_sc_hdll --corner tt_025C_1v60 --cell dfrtp_2 \
       --rule independent --part constraints-rise --points 0.01:0.01

Time step on the contour
~~~~~~~~~~~~~~~~~~~~~~~~

A 50 ps maximum step reads ``tq`` early where both data edges lie near the clock edge, while
the held-large reading barely moves. In the ``make sample`` whose libraries were committed at
12ca83b (the commit it ran at is not recorded), hdll dfrtp_2 at tt_025C_1v60, clock 1.5 ns,
data 0.5 ns and D rising read 0.12 ps off its 1 ps run at held-large offsets, 0.085 ps off at
the setup endpoint and 1.43 ps off at the point where setup equals hold, so the check halved
the step to 3.125 ps, where the three contour points read within 0.05 ps.

The steps chosen over the 108 table points and edges of hd dfxtp_1 and hdll dfrtp_2 at the
three corners of each library (72 delivered contours and 36 kit endpoint pairs, 36 at each
corner) in ``make -j 8 full`` at commit 31a41f2 were:

==============  ====  ====  =====  =====  ======  ========  ====
Corner          50    25    12.5   6.25   3.125   1.5625    1
==============  ====  ====  =====  =====  ======  ========  ====
tt_025C_1v60    2     1     6      10     10      4         3
ss_125C_1v60          3     6      11     12      1         3
tt_025C_1v80    6     3     5      8      8       4         2
==============  ====  ====  =====  =====  ======  ========  ====

Every point that runs at the 1 ps reference step has D falling, where no halving down to
1.5625 ps read within 0.2 ps of the 1 ps run. The counts are those of the Benchmark report's
Time step of each table point, for those six jobs, and the same report gives
the cost per evaluation at each step.

Measurement and tracing
-----------------------

For each table point the held-large offset starts at the data ramp plus half the clock ramp
plus 0.5 ns (DR-29) and doubles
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
These runs were made with the code committed at 799d462, and the 3.125 ps trace with that of
the commit before it (0ab305d). They compare the two steps on the code of that time, and
today's cost is in the Benchmark report.

Evaluations are cached under ``build/cache`` by the SHA-256 of the reading code, the
commands of the kit's ngspice init, deck, netlist, models and altered values. The reading
code is every source under ``src/measure``, ``src/spice``, ``src/stimulus`` and
``src/deck``, hashed when the program is built, so a
build that reads waveforms differently never takes an older build's readings. Job results,
libraries and playback reports are made again whenever the ``zoset`` binary changes (make
keeps its SHA-256 in ``build/zoset.sha256``), and make deletes the target of a step that
fails, so a failed playback is run again by the next ``make check``.

Pairs and files
---------------

================  ================================================  ============================
Rule              Pair                                              Library
================  ================================================  ============================
stable-window     the contour's point on the diagonal through its   tt_025C_1v60, ss_125C_1v60
                  asymptote corner ``(s0, t0)``
independent       ``(s0, t0)``, as the kit's tables                 tt_025C_1v80 only
================  ================================================  ============================

The stable-window pair lies on the line ``s - s0 = t - t0``. The search starts where that line
crosses the traced polyline and takes secant steps of the binding criterion along the line
until ``|f|`` is below the corrector's 0.2 ps and the next secant step would move the pair by
less than 0.25 ps (or twice the reading noise over the slope, where that is larger). The first
slope comes from the traced gradients at both ends of the crossing segment. The pair is
therefore a measured point of the contour and does not depend on where the trace put its
points. Each table point's result records the pair's criterion value and how far its
``s + t`` lies above the least ``s + t`` of the traced points (the window excess). A contour
that is incomplete or ends before the diagonal gets no pair, so its table point is not
written and the cell is left out of that library with the reason.

The window excess of the written pairs in ``make -j 8 full`` at commit 31a41f2, from
``scripts/pairs.py``, is given below in ps over the 18 pairs of each job. A negative excess
means the solved pair lies up to the corrector's tolerance inside the traced points. Two
``make -j 8 sample`` runs at commit f7c9672, each in its own clean clone from an empty cache,
wrote every pair of the sample at the same place (largest move 0.000 ps).

=======  =============  =======  ========  ======  =======
Library  Corner         Cell     Smallest  Median  Largest
=======  =============  =======  ========  ======  =======
hdll     tt_025C_1v60   dfrtp_2  -1.563    1.391   16.415
hdll     ss_125C_1v60   dfrtp_2  -0.804    2.666   15.898
hd       tt_025C_1v60   dfxtp_1  -1.257    1.496   13.446
hd       ss_125C_1v60   dfxtp_1  -1.093    2.612   15.198
hd       tt_025C_1v60   dfrtp_2  -0.926    2.873   23.047
hd       ss_125C_1v60   dfrtp_2  -1.441    3.233   17.997
=======  =============  =======  ========  ======  =======

The point of least ``s + t`` is not used, because many contours are nearly flat in ``s + t``
around it. Two CI runs at commit af0c2b9, whose readings differed by 1e-12 to 1e-10 ps, wrote
setups of 1.293 and 1.275 ns there at one table point of hd dfxtp_1 (case HD-5 of the Design
review). The diagonal crosses the contour at its knee, across the curve and not along it, so
the pair moves about as far as the contour does.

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
slowest state changes over the grid. For hdll at tt_025C_1v80 and the job's 50 ps step, with
the code of commit 799d462, the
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
minus its target, in ns) and ``value_swing`` for a disturbance (a share of the swing). The
picked row alone fills ``window_excess_ns``.

Checks
------

``zoset playback`` re-simulates, in a fresh process without the cache, every written pair,
every contour point and the midpoint of every segment, and in the kit library ``(s0, T)`` and
``(S, t0)``. Each must reach the target within max(5% of the target, 2 ps) with no glitch.
It is an accuracy gate and fails ``make check``. ``signoff run`` does the rest: reading by
OpenSTA and Yosys, function, delays and slews against fresh runs on and between grid points,
rough constraint and capacitance checks, and the comparison with the kit's tables.

The unit tests also run under the address and undefined-behaviour sanitizers (``make
sanitize``, run by ``make check``). libngspice is not built with them, and LeakSanitizer
reports its own allocations as leaks. In ``scripts/unit.sh build/sanitize/zoset_tests
unit-sanitize`` at commit b874938, every reported leak was allocated by calloc inside
libngspice.so under a deck's source command: 8125 bytes in 119 allocations, of which 8113 bytes
in 113 came from the deck whose models are missing and 12 bytes in 6 from the ConstraintDeck
bench. ``make check`` therefore suppresses only leaks with a libngspice frame in their
allocation stack, and a leak in our own code still fails the step.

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
* Each SCE edge of sdfxtp_1 is traced in both side states (D and SCD at opposite levels). The
  stable-window corner is then the larger ``s0`` and the larger ``t0`` of the two contours,
  each contour is solved on the diagonal through that corner, and the crossing that lies
  further out is written. A contour whose traced points all lie beyond the diagonal meets it
  on its setup asymptote, before its first point, and that bound must lie inside the other
  crossing or no pair is written. The nearer crossing, or a corner taken from the smaller ``s0``,
  would give a pair that fails in the other side state. The written pair is played back in
  both side states.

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

``make full`` builds the libraries of the full set, nine jobs of hdll dfrtp_2, hd dfxtp_1 and
hd dfrtp_2. They are committed under ``liberty/``, with the contour files under ``contours/``
and the library of the left-out hd cells under ``liberty/left-out/``. CI characterises one
delivered job afresh, the sample: hdll dfrtp_2 at ss_125C_1v60 on the kit's whole 3 by 3 grid,
with its delay tables and playback. Its library is signed off with ``[[rebuilt]]`` against the
committed sample library, and the committed tt_025C_1v60 library stands for the corner that the
sample does not build. The configurations without a sample job (hdll-kit, hd and hd-kit) print
that reason in place of a sample verdict.

Every committed library is signed off as it is, the left-out one with signoff's reference check
alone. The stale-cell check (``scripts/stale.py``) holds each committed library and contour file
to the files its jobs read. A cell is current while none of ``src/``, ``CMakeLists.txt``, the
Makefile, ``decks/``, its own description, ``cells/plan.txt``, the locked limits and, for hd,
``magic/`` differs between the commit in the file's run line and the checkout. A stale cell
fails ``make check`` unless ``signoff/pending`` lists it as ``zoset:run:stale:LIBRARY/CORNER/CELL``
with that commit. A full run still runs every job of its set. Re-running only the stale cells
and writing each library from their results and the committed cell groups of the others is not
built yet.

=================================  ============  ==================
Run                                Core-minutes  Minutes on 8 cores
=================================  ============  ==================
``make -j 8 full`` at b6f7147      650.8         83.8
``make -j 8 full`` at 4ecc81a      482.4         63.8
``make check`` at e23eb55          296.2         40.0
``make check`` at 94c866c          304.7         41.4
``make -j 8 sample`` at f7c9672    242.5         64.9 (1)
``make -j 8 full`` at f7c9672      322.2         42.7 (2)
``make check`` at 29a6f97          360.3         48.7
``make -j 8 full`` at 31a41f2      315.3         41.9 (3)
``make -j 6 full`` at 4070567      205.6         34.8 (4)
``make check`` at da44064          34.7          7.8 (5)
``make check`` at da44064          34.6          18.8 on 2 cores (5)
=================================  ============  ==================

(1) Two clean clones ran ``make -j 8 sample`` side by side, so the minutes are those of 16
workers on 8 cores. (2) After the sample in the same clone, so it ran only the jobs and the
playback that the sample had not. The two together are the full set's 564.7 core-minutes at
that commit. (3) From an empty cache in a clean clone, with a second full run, of commit
7bc9ac3, beside it at nice 19, which took the cores that the first left idle. (4) On six
cores, beside a ``make check`` pinned to the other two. (5) The one-job sample, on clean clones:
elapsed minutes from the first step to the last, on 8 cores and under ``taskset -c 0,1``.

The minutes of the earlier ``make check`` rows add up its steps in sequence, with the unit steps
counted in the sample's time because they run beside it. The Benchmark report gives the full run at 31a41f2,
with the split of one job by purpose before and after the cost work and the targets with their
runs. No full run in the table meets its budget of 180 core-minutes, which stands on
``signoff/pending``. ``make check`` with the one-job sample meets its budget of 90 core-minutes
and 30 minutes, and ends within 60 minutes on 2 cores.
