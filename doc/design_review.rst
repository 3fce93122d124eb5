Design review
=============

The table holds every failing case found by the reviews of the plan and of the built project
(DR and SR rows) and by the runs that built the hd library (HD rows), with its severity, its
fix or the reason it has none, and the test or run that covers it. A part that is not built
yet says so and stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - hdll dfrtp_2, tt_025C_1v80, data slew 1.5 ns (a 1.875 ns ramp) with setup plus hold of
       0.13 ns. One PWL with both edges had time points out of order, and ngspice only warned
       and moved the falling 50% point 0.81 ns late.
     - high
     - The driver computes the pulse: a trapezoid, or the triangle where overlapping ramps meet,
       so both 50% points and both slopes stay put (``stimulus::data_pulse``). Every evaluation
       reads both data 50% points back within 0.01 ps, and any warning fails it.
     - ``DataPulse.OverlapTriangleOfDesignReviewCase`` and the cases just past the overlap
       limit, ``ConstraintDeck.OverlappingRampsKeepTheirMiddles`` (ngspice, data slew 1.5 ns,
       s + t = 0.13 ns) and ``ConstraintDeck.OutOfOrderSourceFails``.
   * - DR-2
     - hdll dfrtp_2, tt_025C_1v80, both slews 0.01 ns. The independent pair (about 69 ps and
       -35 ps) played back together never holds the new value, so a delivered library with it
       would fail playback.
     - high
     - The independent pair goes only into the kit-comparison library at tt_025C_1v80, whose
       playback checks (s0, T) and (S, t0). Delivered libraries carry the stable-window pair.
     - ``signoff/hdll-kit.toml`` and the playback of ``make check``.
   * - DR-3
     - Latch holds and the clock gate's disabling edge have no pushout zero, so bisection and the
       corrector fail on 12 of the 39 jobs.
     - high
     - A disturbance criterion, traced where it binds, with a switch at the corner between the
       two. The disturbance is measured on every evaluation and checked on every contour point
       of dfrtp_2. The switch and the latch and clock-gate cells are not built yet.
     - Not built: ``zoset:solver:corner-switch`` and the latch and clock-gate rows of
       ``signoff/pending``.
   * - DR-4
     - Readings repeat only to about 0.2 ps, so stop rules finer than that never trigger.
     - high
     - Each job measures its reading noise first (six points 0.01 ps apart, spread about a
       fitted line) and stops above 0.05 ps. Differences are central over 2 ps, the corrector
       stops on \|f\| < 0.2 ps alone, the held-large settle test is 0.5 ps, and the trace
       ends 1 ps from the hold asymptote. The time step and reltol were chosen so the noise
       limit is met, and Design (section Simulation) gives the run that rules out
       reltol = 1e-4.
     - * ``ReadingNoise.GateJustInsideAndJustPast`` covers the noise stop just inside and
         just past 0.05 ps. ``ConstraintDeck.NoiseNearBothAsymptotes``
         measures the spread on real points (a listed miss near the hold asymptote), and every
         worker's results give the noise and the hold-side spread of its table point.
       * ``SolverCorrector.StepOnQuadraticSurface`` covers the central differences and
         ``SolverCorrector.MissingOrGarbledReading`` their 2 ps step.
       * ``SolverCorrector.StepOnQuadraticSurface``, ``SolverCorrector.IterationLimit`` and
         ``SolverCorrector.ConvergesFromPredictorStepsWithNoise`` cover the \|f\| stop, and
         ``SolverCorrector.ConvergesWithReadingNoise`` is a listed miss. No test shows yet that
         a short step with \|f\| above 0.2 ps does not stop the corrector.
       * ``HeldLarge.SettlesJustInsideHalfAPicosecond``,
         ``HeldLarge.JustPastHalfAPicosecondDoublesAgain`` and
         ``HeldLarge.FourthDoublingIsTheLast`` cover the 0.5 ps settle test and its four
         doublings.
       * ``SolverTracer.FollowsHyperbola`` covers the end 1 ps from the hold asymptote.
   * - DR-5
     - Flipping the tangent before orientation is undone; after orientation the trace climbs
       to the point limit, which was an error.
     - high
     - The tracer ends incomplete, never with an error, when it leaves the box
       (s0 - 50 ps, t0 - 50 ps) to (S, T) or reaches 200 points. An incomplete contour is
       never written into Liberty.
     - ``SolverTracer.LeavingTheBoxIsIncomplete``, ``SolverTracer.PointLimit`` and
       ``SolverTracer.NegatedTangentLeavesTheBox``. The tangent fault entry and the brute-force
       reference that catches it are not built yet (``zoset:fault:tangent-sign``).
   * - DR-6
     - Linear marching squares on a 25 ps grid puts the dfrtp_2 contour 6 to 12 ps off.
     - high
     - Brute force refines every sign change on a grid edge by bisection. Not built yet.
     - Not built: ``zoset:check:brute-force``.
   * - DR-7
     - The plan's first CI estimate counted only the traces. With playback, off-grid points, signoff
       runs and fault rebuilds that miss the cache, the sample came to about 246
       core-minutes, 123 minutes on 2 cores.
     - high
     - ``make check`` prints its own core-minutes per step. With a sample of hdll dfrtp_2 and
       hd dfxtp_1 at the three corners of each library it took 296.2 core-minutes at commit
       e23eb55, 304.7 at commit 94c866c and 360.3 at commit 29a6f97, above the 90 core-minute
       budget. With the one-job sample of DR-35 it took 34.7 core-minutes and 7.8 minutes on
       8 cores at commit da44064, and 34.6 core-minutes and 18.8 minutes under
       ``taskset -c 0,1``.
     - The step table that ``make check`` prints.
   * - DR-8
     - hd dfrtp_2, data slew 1.5 ns: a trace from (s0, T) to (S, t0) is at least 2.8 ns long.
     - high
     - The trace starts 1 ps from the setup asymptote and ends 1 ps from the hold asymptote,
       and held-large offsets start at the data ramp plus 0.5 ns.
     - ``SolverTracer.FollowsHyperbola`` (start 1 ps right of the setup asymptote, end within
       1 ps of the hold asymptote), and evaluations per contour at the 1.5 ns slew point in
       the Benchmark report.
   * - DR-9
     - The full-run count left out endpoints, off-grid runs and delay tables.
     - medium
     - Budgets are stated per item and in core-hours. ``make -j 8 full`` at commit 31a41f2 ran
       the nine jobs of the built cells in 315.3 core-minutes (41.9 minutes on 8 cores),
       above the 180 core-minute target, which stands on ``signoff/pending``
       (``zoset:budget:full``). Off-grid runs are not built yet.
     - The Full run and Where the time goes sections of the Benchmark report. Off-grid runs:
       not built (``zoset:check:off-grid``).
   * - DR-10
     - Committing every contour of a full run is 2 MB of CSV rewritten by every run.
     - medium
     - Only the CI sample's contours are committed, under ``contours/sample``.
     - The repository layout and ``.gitignore``.
   * - DR-11
     - A select pin stores either level, but only one side state was traced.
     - medium
     - Each SCE edge is traced storing each level, and the pair is taken from both contours
       as SR-3 gives it. sdfxtp_1 is not built yet.
     - Not built: ``zoset:cell:sky130_fd_sc_hdll/sdfxtp_1``.
   * - DR-12
     - hdll dfrtp_2, tt_025C_1v80, 0.5 fF, clock ramp 12.5 ps: ngspice printed "Timestep too
       small" and "aborted" after ``alter`` and carried on, and a reader that only looked for
       "error" returned a setup of -200 ps.
     - high
     - An evaluation counts only when the transient reached its stop time with no error,
       warning, "aborted" or "too small" text and no controlled exit. It is then rerun once at
       half the maximum step, and a second failure stops the job. The one accepted line is
       BSIM4's notice of a negative Eta0 in the ss and ff cards, matched as a whole line at
       every corner. The time step is chosen by comparing a reading with a 1 ps run.
     - ``ConstraintDeck.AbortStimulusGivesReadingOrSimulatorError`` replays the stimulus,
       ``ConstraintDeck.OverdrivenSourceAbortsTransient`` forces an abort, and
       ``SessionLines`` covers the trigger words and the Eta0 notice with its near misses.
       ``BenchRerun.FirstTransientFailsAndTheRerunReads`` covers the rerun at half the step
       (the reading is returned and counted as a rerun), and
       ``BenchRerun.BothTransientsFailNamingThePoint`` and
       ``BenchRerun.FailedTransientStopsTheEndpointSearch`` cover the second failure, on a
       bench whose transients are made to fail.
   * - DR-13
     - hdll dfrtp_2, tt_025C_1v60, clock 1.5 ns, data 0.5 ns, D rise. The step check read only
       held-large offsets, where the 50 ps maximum step moved ``tq`` by 0.19 ps against a 1 ps
       step. On the contour the same step put Q up to 2.1 ps early and moved the traced hold by
       up to 0.6 ps, against the corrector's 0.2 ps stop rule.
     - high
     - Each worker checks the step at its own table point, at held-large offsets and at three
       contour points with ``tq`` at its target: both endpoints and the point where setup
       equals hold. The step halves from 50 ps until all four read within 0.2 ps of 1 ps
       runs, and past five halvings the 1 ps step itself is taken. The setup endpoint alone
       would not have caught this case: in the ``make sample`` whose libraries were committed
       at 12ca83b it read 0.085 ps off at 50 ps, while the point where setup equals hold read
       1.43 ps off, and the step became 3.125 ps.
     - ``StepCheck`` (just inside and just past 0.2 ps at each probe and at held large, the
       last halving and past it), and the step of every table point in the Benchmark report.
       The same ``make sample`` moved the traced contours by up to 1.72 ps against the 50 ps
       contours committed at 82b5c35.
   * - DR-18
     - ``signoff run signoff/hdll.toml -D set=full`` reads the netlists in ``build/netlists``,
       which ``make sample`` writes only for the sample's cells, so on a clean clone the
       full-set runs would fail on a missing netlist.
     - high
     - ``make netlists`` writes the netlist of every cell of a set (conversion for hdll,
       Magic extraction for hd, seconds each), and CI runs it for the full set before any
       signoff run.
     - The ``netlists`` step of ``make check`` on a clean clone, and the full-set signoff runs
       after it.
   * - DR-19
     - One worker per data edge ran all nine table points, so the longest worker (3,066
       evaluations in 9.6 min in the CI run of the first landing that its review read, whose
       commit is not recorded) set a serial floor that more cores could not lower, and a
       smaller step would have pushed it past 60 minutes.
     - medium
     - A constraint worker runs the three table points of one clock slew and data edge, with
       its own run folder and one model load (DR-20), so the longest worker is one such row.
       Playback runs once per grid point and takes each point's step from its results. The
       CI budget is restated from the measured run in the Benchmark report.
     - The core-minutes and wall minutes per step that ``make check`` prints.
   * - DR-20
     - The CI sample has 108 constraint workers, each with its own model load (9.8 s in
       ``make benchmark`` at commit 32f97b6) and step check (20.8 to 50.3 s a table point, as
       the third review of the plan measured them), and neither was in the 92 core-minute
       total.
     - high
     - Every worker writes the evaluations and CPU seconds it spent by purpose into its
       results, and ``make benchmark`` gives the split of one job before and after the cost
       work (``scripts/split.py``). The three table points of one clock slew share a worker
       and its model load. The step check is not shared between table points: the report
       counts, from each point's own check, the rows where the point of the fastest data
       slew has the finest step, and where that does not hold in every row a shared check
       would be coarser than some point's own (the ``zoset:cost:shared-step-check`` row).
     - The Where the time goes and A shared step check tables of the Benchmark report, the
       core-minutes that CI prints per step, and ``tests/split_test.sh``.
   * - DR-21
     - A windowed fine step made of breakpoints costs more than it saves and gives an error
       that repeats with the data edges.
     - high
     - Measured and not kept. ``zoset bench --window`` runs hd dfxtp_1 at ss_125C_1v60, D
       falling, both slews 1.5 ns, on ``decks/constraint-window.sp`` with a breakpoint every
       checked step from the earlier of the clock and data edges to the target time and the
       50 ps step outside, over 17 points an eighth of a breakpoint period apart. It was
       cheaper a reading, but its readings moved from the fixed step's by up to about 2 ps
       and by more than 0.2 ps from one point to the next over the period, past the step
       check's 0.2 ps. A window from the clock's start only did no better: 0.20 ps periodic
       and 1.8 ps largest in ``zoset bench --window`` at commit 24d5e5b, 4.4 times cheaper a
       reading.
     - The Windowed fine step table of the Benchmark report.
   * - DR-22
     - Disturbance readings fall outside a window or stop anchored on the output's crossing:
       on a latch's hold branch the returning data edge comes after Q's crossing.
     - high
     - The stop is fixed from the stimulus, anchored on the reference edge with a window for
       the target time, the settling and the excursion, never on Q's crossing. No window is
       used (DR-21). The step check of a disturbance point in units of the swing (0.002) is
       not built yet, since no built cell binds on the disturbance; it waits for the
       latches and stands on ``signoff/pending``.
     - ``ConstraintDeck.PulseArrivingAfterTheStopIsNotRun``; the disturbance step check is
       the ``zoset:check:disturbance-step`` row.
   * - DR-23
     - With 0.4 ps of reading spread near the hold asymptote, Broyden secants turn ``J`` on
       noise, the step halves again and again and the trace runs into the 200-point limit.
     - medium
     - ``J`` is carried by Broyden's update, and a secant turns it only when
       ``a >= sigma / (|J| tan 15 deg)``; a reduction counts when
       ``|f_new| <= max(|f| / 2, sigma)``; a turn is judged again on central differences at
       the new point before the step halves.
     - ``SolverTracer.NoisyHoldTailFinishesComplete`` (0.4 ps of noise on the hold tail of the
       hyperbola, complete), ``SolverTracer.RightAngleTakesFreshDifferences`` (a 90 degree
       turn between two points takes central differences), and the ``TracerLimits`` turn
       cases just inside and just past 15 degrees.
   * - DR-24
     - A stop at Q's crossing ends before D returns on the setup branch, the read-back of
       both data 50% points fails twice and the job ends.
     - medium
     - The stop is computed from the stimulus before the run, a return after it is not
       simulated and must not be read back, and reaching the stop is still what makes an
       evaluation count. A pulse that would arrive after the stop is not run and reads as
       carrying nothing. With the code of commit 24d5e5b, which ran such a pulse, a bracket
       probe at setup -4.23 ns of hd dfxtp_1 at ss_125C_1v60 failed its read-back twice and
       stopped ``zoset bench --window``.
     - ``StimulusReadBack.StopBeforeTheReturningEdge`` (just before and just after the stop,
       with and without a second point), ``DataPulse.ReturnAfterStopKeepsItsPoints`` and
       ``ConstraintDeck.PulseArrivingAfterTheStopIsNotRun``.
   * - SR-1
     - The off-grid check looked only at the centre of the last interval, (1.0, 1.0) ns, while
       most designs use slews in the first interval. Endpoints of hdll dfrtp_2 at
       tt_025C_1v80, run at four centres with ``zoset characterise --points
       0.255:0.255,1:1,0.255:1,1:0.255`` with the code of the inventory change (commit
       c5d13ff) and compared with bilinear interpolation of the kit-comparison library
       committed there, passed at (1.0, 1.0) but missed max(5%, 2 ps) at
       (0.255, 0.255) by 12.5 ps on a 156 ps D-fall setup and 4.7 ps on a 76 ps D-rise setup,
       and at the mixed centres by up to 9.7 ps.
     - high
     - The check runs at the centre of every grid cell, mixed ones included, and adds grid
       lines until every centre passes (Design, section Rules for parts not built yet). Not
       built yet.
     - Not built: ``zoset:check:off-grid``, which gives the figures.
   * - SR-2
     - Where the disturbance binds (dlxtn_1 hold, the clock gate's disabling edge), ``tq``
       stays near ``tq_nom`` or does not exist, so a pushout target of 1.1 ``tq_nom`` fails
       correct points, and "g below 0.10" alone passes a hold 100 ps too large.
     - high
     - Playback finds the hold of the 0.10 crossing by bisection in the fresh run and bounds
       its distance from the point on both sides, and the CI sample gains a latch and a
       clock-gate table point (Design, section Rules for parts not built yet). Not built yet,
       because no latch or clock gate is built.
     - Not built: ``zoset:check:playback-disturbance``.
   * - SR-3
     - The SCE envelope took the larger hold where both contours have a point, so at a setup
       below one contour's asymptote it took the other's hold alone, a pair that fails when
       storing the other level.
     - high
     - The pair is solved on the diagonal through the corner of the larger ``s0`` and the
       larger ``t0`` of the two side states, at the crossing that lies further out, and it is
       played back in both side states (Design, section Rules for parts not built yet). Not
       built yet.
     - Not built: ``zoset:cell:sky130_fd_sc_hdll/sdfxtp_1``.
   * - SR-4
     - hdll pfets at l = 0.18 um took the lower model bin outside the kit's ngspice mode, so
       hdll ss_125C_1v60 D-fall pairs missed playback in that mode.
     - high
     - The session runs the kit's ngspice init first.
     - ``SessionModelBin.BoundaryLengthTakesTheKitsBin``.
   * - HD-1
     - Both hd cells miss the kit's 10% constraint median at tt_025C_1v80 (dfxtp_1 11.05%,
       dfrtp_2 14.58%, from ``make -j 8 full`` at commit b6f7147 and signoff's reference
       check, as the Kit agreement notes give them). Left out of the kit-comparison library,
       they leave it with no cell, and signoff judges a library with
       no cell, or a corner with no lib, as errors in every check and in the locked goal.
     - high
     - A left-out cell is listed in ``sets/left-out`` and goes into a library of its own,
       which playback reads and which is never delivered. A configuration whose library
       would hold no cell has no set file, and ``scripts/left_out.py`` then checks that every
       cell of it is left out and prints why in place of a verdict. The medians of the
       sample's left-out cell come from signoff's reference check alone
       (``--only reference``, verdict PARTIAL), and each cell stands on
       ``signoff/pending`` with its median. The cause is the next piece of work.
     - ``tests/left_out_test.sh`` (every cell left out, one kept, another library left out,
       no job, and missing or garbled inputs) and the hd-kit lines of ``make check``.
   * - HD-2
     - hd dfxtp_1 at ss_125C_1v60, D falling, clock 1.5 ns, data 0.5 ns: the contour runs
       from setup 77 ps to 1488 ps in 54 points and took 526 evaluations at the checked
       3.125 ps step, about 2 s each, with the code of commit 0ab305d, so the hd sample alone would have taken most of the CI
       budget.
     - high
     - The contour is traced at a 50 ps trace step, on endpoints bisected there, and each
       point is then corrected at the checked step, starting from the gradient that the
       trace had at it. When an endpoint moves by more than 2 ps between the two steps, or
       the trace or a correction fails, the contour is traced again at the checked step.
       Playback still reads every point and midpoint at the checked step.
     - ``TraceStep`` and ``Polish`` (an endpoint move 0.15 ps either side of 2 ps, a failed
       trace traced again, a point without a value, endpoints from the bracket against the
       full search) and the playback of every point in CI.
   * - HD-3
     - The clear arc RESET_B to Q carries no ``when``, so its tables must be those of the
       slowest state of CLK and D. Measured in one state (CLK and D high) with the code of
       commit 0ab305d, the fall transition of hdll dfrtp_2 at 0.122 ns and 0.080 pF was 5% below the slowest state,
       at the edge of signoff's 5% arc bound.
     - medium
     - The clear and preset readings cover the four states of CLK and D and take the
       largest delay and the largest transition of each entry.
     - The clear-arc cases of the unit tests and signoff's arcs check on every library.
   * - HD-4
     - ``make -j 8 full`` at commit b6f7147 took 650.8 core-minutes (83.8 minutes on 8 cores)
       for its nine jobs, and ``make check`` at commit cdda6a0 took 52 minutes on 8 cores
       with hdll dfrtp_2 at ss_125C_1v60 left out of the sample. With that job in the sample,
       CI would not have finished within its 60 minutes on 8 cores.
     - high
     - The cost work (DR-20 to DR-24) cut the job of hdll dfrtp_2 at ss_125C_1v60 from 74.7
       core-minutes to 53.6 at commit 4ecc81a. It took 36.1 in ``make -j 8 full`` at commit
       31a41f2 (the Benchmark report, Where the time goes), and the sample holds that job
       again. ``make check`` took 40.0 minutes on 8 cores for its steps in sequence
       at commit e23eb55 and 41.4 at commit 94c866c.
     - The core-minutes and wall minutes per step that ``make check`` prints, and the Targets
       of the Benchmark report.
   * - HD-5
     - Two CI runs of the same commit (af0c2b9) built hd sample libraries that differed at
       4 entries at ss_125C_1v60 and 2 at tt_025C_1v60 (a setup of 1.293 against 1.275 ns),
       so signoff's rebuilt check failed. Magic wrote the capacitors of each extraction in
       another order, the readings then differed by 1e-12 to 1e-10 ps, the traced points moved,
       and the pick of least ``s + t`` moved along a nearly flat valley of the contour.
     - high
     - ``magic/extract.tcl`` sorts and numbers the transistors and capacitors, so every
       extraction writes the same bytes. The delivered pair is the stable-window pair
       (Design, section Pairs and files), which is solved on a line across the contour and
       so does not slide along the valley.
     - ``tests/extract_test.sh`` (two extractions equal, a missing cell refused), a step of
       ``make check``, and the rebuilt check of the hd sample.
   * - HD-6
     - ``make SET=full`` of the hd kit-comparison job of dfrtp_2 at commit cdda6a0 stopped on
       its table point D rising, both slews 0.5 ns: the step check kept 50 ps, whose readings
       were 0.16 ps off the 1 ps runs, and the reading noise near the setup endpoint was then
       0.058 ps against 0.05 ps. Which change since ``make full`` at commit 799d462 moved this
       point was not isolated.
     - high
     - The step check takes the reading noise near the setup endpoint as one of its
       conditions, and halves the step while it is above 0.05 ps. With the code of commit
       b6f7147 that point runs at 6.25 ps with 0.0015 ps of noise. The job's own noise gate
       stays.
     - ``StepCheck.NoiseJustInsideKeepsTheStep``, ``StepCheck.NoiseJustPastHalvesTheStep``,
       ``StepCheck.NoiseThatStaysTakesTheReferenceAndTheJobStops`` and
       ``StepCheck.NoiseProbeWithoutCrossingFails``, and ``make -j 8 full`` at commits b6f7147
       and 4ecc81a, which ran that job through.
   * - DR-25
     - hd dfxtp_1 at ss_125C_1v60, D rising, both slews 0.5 ns. The diagonal met the traced
       polyline on a 98.7 ps segment whose chord lay 0.85 ps off the curve, and the same
       curve sampled with the step lengths shifted along it moved a pair taken from the
       polyline by 1.41 ps in setup and hold.
     - medium
     - The pair is solved on the diagonal itself by secant steps of the binding criterion from
       the polyline crossing, so it carries a measured value and does not depend on where the
       trace put its points (``solver::stable_window``).
     - ``Gradients/StableWindowMoves.PairMovesUnderOnePicosecond`` (an analytic contour traced
       with two step schedules, its crossing segment moved normal to itself, and ``s0`` and
       ``t0`` moved in opposite senses, at two gradients).
   * - DR-26
     - hdll dfrtp_2's D-falling contour at 0.01 ns slews as one side state (``s0`` 167.9,
       ``t0`` -36.0 ps) and the same contour 160 ps later in setup as the other. The right pair
       is (365.8, 1.9) ps. The nearer crossing (337.4, -26.6) fails the later state, and a
       corner from the smaller ``s0`` gives (205.8, 1.9), which fails at any hold.
     - high
     - The corner takes the larger ``s0`` and the larger ``t0`` of the states, and the pair is
       the crossing furthest out. A state whose traced points all lie beyond the diagonal
       meets it on its setup asymptote, and that bound must lie inside the chosen crossing.
     - ``StableWindow.ScanEnvelopeTakesTheLargerCornerAndTheCrossingFurtherOut`` (the case
       above, with either state listed first) and
       ``StableWindow.ScanEnvelopeMovedInHoldTakesTheLargerHoldCorner`` (the same contour moved
       in hold, where a corner from the smaller ``t0`` would be wrong). The scan cell itself is
       not built yet.
   * - DR-27
     - A random draw of small moves never moved the old least-window pick past 1 ps at 39 of
       54 table points, yet two points of nearly equal window, moved in opposite senses, make
       it jump by several ps.
     - low
     - The stability cases use constructed worst-case moves. The same moves are applied to the
       least-window pick on the committed contour of hd dfxtp_1 at ss_125C_1v60, D falling,
       both slews 0.01 ns (commit 94c866c). There its two least windows lie 0.84 ps apart, so
       normal moves of 0.2 ps do not move it past 1 ps, while the step schedule shifted by
       half a step moves it 2.42 ps. The stable pair moves under 1 ps under every move.
     - ``StableWindow.SameMovesFailTheLeastWindowPickAndPassTheStablePair``.
   * - DR-29
     - At a 5 ns clock slew the held-large search started at the data ramp plus 0.5 ns, inside
       the lower half of the clock ramp, so the output did not capture and the job stopped.
     - medium
     - The search starts at the data ramp plus half the clock ramp plus 0.5 ns.
     - ``HeldLarge.SlowClockStartsPastHalfItsRamp``.
   * - DR-30
     - hd dfxtp_1 at ss_125C_1v60, both slews 0.01 ns, D falling: a bench that stored the old
       value from the operating point read the setup endpoint 11.6 ps away from one that stored
       it with a clock pulse, so the state's history can move the setup.
     - medium
     - A settle check at each job's fastest slews, both data edges, runs the setup endpoint (to
       0.01 ps) and ``tq_nom`` again with twice the 0.5 ns gap after the storing pulse, at the
       1 ps reference step, and records both moves against 0.1 ps. In ``make -j 8 full`` at
       commit 31a41f2, 15 of 18 edges passed. Three rising edges missed on ``tq_nom`` by 0.102
       to 0.128 ps (hd dfxtp_1 and dfrtp_2 at tt_025C_1v60, hdll dfrtp_2 at ss_125C_1v60).
       Longer gaps were tried at two of them with the quiet time changed in a scratch copy of
       commit f7c9672: each doubling from 0.5 to 8 ns moved ``tq_nom`` by 0.108 to 0.150 ps, so
       a longer quiet time does not bring the move under the limit, and the gap stays 0.5 ns.
       The misses stand on ``signoff/pending`` (``zoset:check:settle``).
     - ``SettleCheck.UsualGapAndItsDouble``, ``SettleCheck.TqJustInsideAndJustPast``,
       ``SettleCheck.SetupJustInsideAndJustPast`` and
       ``SettleCheck.NoCrossingWithTheLongerGapFails``, and the settle figures in every job's
       results.
   * - DR-32
     - A landing that changes only ``src/solver``, as the move from the least-window pick to
       the stable-window pair did (DR-25), changes no input of the reading-code digest, so a
       committed library made before it would keep its old pairs under a header that names the
       new rule.
     - high
     - A committed cell is current while no file its jobs read differs between the commit in
       its file's run line and the checkout. ``scripts/stale.py`` fails ``make check`` on a
       stale cell that ``signoff/pending`` does not list with that commit, and on a listed
       cell that is current. A full run that re-runs only the stale cells is not built yet
       (``zoset:run:incremental``).
     - ``tests/stale_test.sh`` (a change of each kind of input, of another cell's description
       and of ``magic/`` for an hdll cell, a stale cell listed with and without its commit, a
       listed current cell, uncommitted and untracked sources, a dirty or unknown run commit,
       no run line) and the stale cells step of ``make check``.
   * - DR-35
     - CI must end within 60 minutes on 2 cores. With a sample of six jobs (hd dfxtp_1 and
       hdll dfrtp_2 at three corners each), ``make check`` under ``taskset -c 0,1`` took 187
       minutes at commit 7bc9ac3, and at commit 4070567 it was stopped at 63 minutes with 17 of
       the sample's 54 playback reports written.
     - high
     - The sample is one delivered job, hdll dfrtp_2 at ss_125C_1v60 on the kit's whole 3 by 3
       grid with its delay tables and playback, signed off with ``[[rebuilt]]``. The other
       committed libraries are signed off as committed and held to their inputs by the
       stale-cell check (DR-32). The sanitizer build is compiled unoptimised.
     - ``.ci/run`` on a clean clone under ``taskset -c 0,1`` (the runs table of the Design
       notes, section Runs).
   * - SW-1
     - A scan flop's second side state can have every traced point beyond the diagonal through
       the larger corner (hdll dfrtp_2's contour moved 160 ps in hold as the other state). A
       rule that asked every state's polyline to cross would then refuse a good pair.
     - high
     - Such a state meets the diagonal on its setup asymptote, before its first traced point,
       and that bound is compared with the crossing of the other state.
     - ``StableWindow.ScanEnvelopeMovedInHoldTakesTheLargerHoldCorner``.
