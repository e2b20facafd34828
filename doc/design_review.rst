Design review
=============

This table keeps every finding of the design review of the prodera plan, the
cases that a second review of the plan added, and the findings that came up
while the first slice was built. Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it.
A row whose part is not built yet names its pending row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - CI far over its time budget when a deck holds many copies of a cell.
     - high
     - One copy of the cell a deck; points measured in turn, each with a fresh
       draw. The CI sample is the typical corner only.
     - ``decks/cell.sp`` holds one ``xdut``. The measured cost is in
       ``reports/budget.md``; the budget row stands in ``signoff/pending``
       while it is not met.
   * - 2
     - A bilinear sigma surface cannot fit delay sigma.
     - high
     - Variance fitted as a quadratic in transition and load.
     - ``tests/fit.test`` (kit-shaped inv_1 case accepted); the cell reports
       of ``make`` give each table's chi-square.
   * - 3
     - The seed-to-seed sigma check fails a correct library.
     - high
     - Independent draws a grid point, 5 by 5 and 3 by 3 sigma grids pooled by
       the variance fit.
     - ``lib/prodera/char.tcl`` (one ``setseed`` and ``mc_source`` a point);
       the seed check of ``make check`` on every delay and transition table
       of the CI sample, and ``make seed-check`` on every table, with the
       predicted chance of a false fail in ``reports/typ_1p20V_25C/``
       (``bin/prodera seed-check`` at commit 67da1ed: 4 of 4 tables of
       sg13g2_inv_1 and 7 of 12 of sg13g2_dfrbp_1 within the bound, the
       misses in row B13); ``tests/seed.test``.
   * - 4
     - A fixed 0.1 % acceptance rejects correct fits when there are many.
     - high
     - Test level 0.001/F, F the number of fits in the run.
     - ``tests/fit.test`` (cases just over and just under the limit);
       ``bin/prodera fit`` counts F from the cells of the run; every fit of
       the cell reports of ``make reports`` at typ_1p20V_25C was accepted.
   * - 5
     - Constraint interpolation error inside the kit's first interval.
     - high
     - 0.0966, 0.174 and 0.3294 ns added on both axes, then the midpoint rule.
     - ``prodera::char::nominal_constraint``; the off-grid gate of ``make
       check`` (direct searches at three points off the index, each value
       within 5 % or 2 ps).
   * - 6
     - Negative setup and hold never found; zero variance in the fit.
     - high
     - Signed search bracketed from the nominal result, widened until it
       straddles; a sample that does not straddle fails its arc.
     - ``tests/search.test`` (negative hold, no straddle);
       ``tests/fit.test`` (zero variance raises).
   * - 7
     - No output edge for the latch and clock-gate criteria.
     - high
     - Per-kind criteria; a failed measurement fails only its own arc.
     - ``tests/criteria.test`` (the latch and clock-gate criteria, rows B14
       and B15); sg13g2_dlhrq_1 is in the release library
       (``reports/release-typ_1p20V_25C.txt``); sg13g2_slgcp_1 waits on its
       runs at unique names (``prodera:liberty:sg13g2_slgcp_1/*/present``).
       A failed table leaves its arc out and the cell's other arcs in:
       ``tests/liberty.test``.
   * - 8
     - ``write_path_spice`` decks do not run as planned.
     - high
     - Exported file used only as a netlist, wrapped in prodera's template.
     - Release 3 not built: ``prodera-plan:release3/counter``.
   * - 9
     - A rise and fall sigma swap on inv_1 cannot be caught by the path sum.
     - high
     - Per-stage sigma check; the swap is planted on dfrbp_1 CLK to Q.
     - Release 2 not built: ``prodera-plan:fault/swap-rise-fall``.
   * - 10
     - A per-depth margin check is too weak.
     - high
     - Margin pooled over the eight depths of a launch edge.
     - Release 2 not built: ``prodera-plan:release2/playback``.
   * - 11
     - The kit's Liberty files have no ``voltage_map`` or ``pg_pin``.
     - medium
     - Both come from prodera's corner table and the header comment says so.
     - ``tests/liberty.test``; ``signoff`` check liberty.
   * - 12
     - The cache survives a kit change.
     - medium
     - Key over every file ngspice opens, nested too, the OSDI binaries,
       ``PDK_ROOT``, ``ngspice -v`` and the runner code.
     - ``tests/cache.test`` (a changed ``delvto_mm`` in a kit copy and a
       changed OSDI file each give another key).
   * - 13
     - ngspice keeps every plot.
     - medium
     - ``destroy all`` after each point and only the measured nodes saved.
     - ``prodera::measure`` (every run ends with ``destroy all``; the session
       saves only ports and input source currents).
   * - 14
     - Regression singular at one operating point.
     - medium
     - The regression sweep runs all 75 operating points in CI.
     - Release 3 not built: ``prodera-plan:release3/regression``.
   * - 20
     - The committed index saves little (review finding 20): a build at
       sg13g2_dfrbp_1's committed index (12 by 12 and 12 by 15 points) with
       a full search at each of its 324 grid points and five-run checks of
       its 872 midpoints would repeat about 80 % of the 65.1 job-minutes of
       the refinement.
     - high
     - ``make refine`` writes ``cells/index/CELL.CORNER.tcl`` with every
       grid value and the refinement's traces at the sigma grid. A build
       probes each grid point's committed value and one nominal tolerance
       below it, which give the committed value back in two runs where it
       holds, and searches in full only where they do not straddle; a
       confirmed sigma-grid point keeps the refinement's trace for the
       draws, since a trace of the two probes alone cost 9.81 runs a draw
       against 9.22 (commit 294caa9). The issue asked for probes half a
       tolerance below and above the committed value. That value is the
       least passing separation, with the limit somewhere in the tolerance
       below it, so those probes would return the upper one, 0.25 ps above
       the committed value, wherever they straddle; in the traces of the
       refinement of sg13g2_dfrbp_1 the lower one would also pass, and send
       the point to a full search, at 19 of the 648 grid values. Midpoints
       are checked by two probes; ``make check`` checks 360 of the 872 of
       sg13g2_dfrbp_1 (the first and last intervals of both axes and one in
       four of the rest), ``make release`` the rest. A midpoint that does
       not straddle is searched in full, as in the refinement, and stops the
       build only when its value lies outside the midpoint rule by more than
       the search tolerance. Each checked midpoint keeps a reference run of
       its own: a reference interpolated from the grid, as the issue asked,
       is off by up to 1.7 ps bilinear (230 of the 385 midpoints of pair 0
       more than 0.1 ps off, 304 of 487 of pair 1, against the direct
       references of the refinement) and by up to 0.31 ps with a cubic along
       the clock axis. With it, the midpoint checks at the fresh index of
       sg13g2_dfrbp_1 stopped at 37 of the 582 midpoints they reached (all
       of pair 0, the listed ones of pair 1), all hold midpoints whose checks
       with a direct reference had passed in the refinement.
     - ``tests/index.test`` (index-grid-1: two probes give the committed
       value back; index-grid-2: a value moved by three tolerances gets a
       full search; index-grid-3: the refinement's trace kept;
       index-reference-1: interpolated references against direct runs at
       four midpoints, a listed miss; index-stale-1: a row removed stops the
       midpoint check and asks for ``make refine``; the reader and the
       list). The build of the four cells with every midpoint at commit
       294caa9 (README, How the tables are made); the nominal constraint
       tables of sg13g2_dfrbp_1 in ``reports/budget.md``.
   * - 21
     - ``make check`` cannot fit 60 minutes on two cores (review finding
       21): seed set A at its budget, seed set B of the delay and transition
       tables, inv_1 and the nominal delay tables and the constraint tables
       already come to about 58 minutes on two cores before the gate, the
       tests and signoff.
     - high
     - Seed set B leaves ``make check``. ``make seed-check`` runs it on every
       table before a release and its reports are committed; the Liberty
       writer refuses a cell without one and leaves out every sigma table
       that stands in ``signoff/pending`` as a seed miss. CI's ``rebuilt``
       check holds the CI sample within 1 % or 0.5 ps of the committed
       library. ``make TIMED=...`` times every recipe command, and
       ``bin/prodera budget`` sums them into the parts of ``make check``.
     - ``make check`` from an empty cache on two cores (``taskset -c 0,1``,
       otherwise idle) at commit a68783e: 35:24 and 68.6 job-minutes, seed
       set A 55.1, the nominal constraint tables at the committed index 7.5
       (``reports/budget.md``); ``tests/budget.test`` (budget-parts-1 to 3),
       ``tests/written.test`` (written-9 to 11)
   * - 22
     - Nothing tests sigma between the sigma-grid points (review finding
       22): two variance forms that both pass their chi-square at the grid
       points can differ by a third between them (29.2 against 39.1 ps on
       hold_rising rise_constraint at 1.263 ns), and the seed check fits
       both seed sets with the same form.
     - high
     - Every fit is evaluated at each point of the index, and a fitted
       variance that is zero or negative there fails the table (a
       transition table then goes point by point). The slope form of the
       transition tables was adopted after ``make offgrid`` held it to
       1,000 direct samples at 0.6408 ns, 0.0648 pF of sg13g2_dfrbp_1, off
       the sigma grid on both axes (rise_transition -0.2 %,
       fall_transition +1.1 %). The same runs found two written inverter
       tables far off between grid points (row B28). The CLK to Q bench of
       ``signoff`` moved to that point; the setup bench stays at its grid
       centre while its table is left out (``prodera-plan:check/setup-bench``).
     - ``tests/fit.test`` (fit-index-1; fit-slope-1 and fit-relative-1: a
       known surface recovered off the grid), ``tests/model.test``
       (model-form-1 to 4), ``tests/hand.test`` (hand-offgrid-1 to 3),
       ``tests/bench.test`` (bench-between-1, 2);
       ``reports/typ_1p20V_25C/offgrid-sigma.md``
   * - 23
     - A 2 % bound a table still fails correct libraries (review finding
       23): about 240 tables at 2 % each leave about five correct tables
       listed as misses.
     - medium
     - Each seed check report prints the sum of the predicted chances, the
       expected number of false misses. A table that passes with a chance
       over 2 % must stand in ``signoff/pending`` as
       ``prodera-plan:chance/CELL/ARC/TABLE`` and the check fails until it
       does. With the slope form every transition table of sg13g2_dfrbp_1,
       sg13g2_dfrbp_2 and sg13g2_dlhrq_1 predicts 0.0 %; what stands there
       now is the two point-by-point transition tables (49.9 and 54.1 %),
       the constraint tables (row B29) and eight delay tables of the
       release cells with the full quadratic delay form (2.2 to 5.0 %).
     - ``tests/seed.test`` (seed-over-1 to 3, seed-expected-1),
       ``tests/written.test`` (written-14, 15); the seed check reports under
       ``reports/typ_1p20V_25C/``
   * - R2-1
     - Clock-gate hold search accepts a clock pulse that is cut short
       (second review, case 1): an enabled gate whose GATE falls before the
       latch closes starts GCLK within 10 % of its delay and then drops it.
     - high
     - An enabled pulse must stay at or above 90 % of the supply from its
       rise until CLK falls, and the setup and hold runs cover the whole high
       phase; built and simulated as row B14.
     - Row B14 (``reports/clock-gate-pulse.md``, ``tests/criteria.test``)
   * - B1
     - Transition sigma does not fit the quadratic variance form. For
       sg13g2_inv_1 at typ_1p20V_25C, seed set A, the rise and fall transition
       fits gave chi-square 242 and 422 against a limit of 52.2 at 19 degrees
       of freedom. The sample sigma is near 2.5 % of the transition where the
       output is slow against the input and near 0.7 % where it is fast, with
       a sharp ridge between.
     - high
     - The slope form: the variance is (dT/dl)^2 (a + b l + c l^2) +
       d (t dT/dt)^2, with the slopes taken from the nominal table itself,
       weighted by the fourth moment where a point's kurtosis departs from
       3. Its chi-square accepts every transition table of sg13g2_dfrbp_1,
       sg13g2_dfrbp_2 and sg13g2_dlhrq_1 in both seed sets; the design's
       three forms (relative sigma in log axes, variance in log axes, the
       delay form on the relative sigma) are each rejected on some of them
       (``reports/typ_1p20V_25C/sigma-forms.md``). The combinational tables
       whose output follows a slow input still miss: sg13g2_inv_1 fall
       (168.3 against 55.4) and sg13g2_slgcp_1 fall (88.1 against 58.8) stay
       point by point, and seed set B rejects sg13g2_inv_1 rise (58.6 against
       55.4); ``prodera-plan:fit/transition`` stands for them.
     - ``tests/fit.test`` (fit-surface-1 to 4, fit-slope-1 to 3,
       fit-spread-1 to 3), ``tests/model.test`` (model-form-1 to 4);
       ``reports/typ_1p20V_25C/sigma-forms.md``
   * - B2
     - A mean table of nominal plus mean shift fails the arcs check of
       ``signoff``, which compares with a nominal run. For sg13g2_inv_1
       cell_fall the fitted shift reached 8.9 ps, about 9 % of the delay at the
       slowest transition and lightest load, where the mismatch moves the
       switching point along a slow ramp and skews the delay.
     - high
     - ``cell_*``, ``*_transition`` and ``*_constraint`` tables hold the
       nominal run; the shift goes into Liberty's ``ocv_mean_shift_*`` groups.
     - ``tests/liberty.test``; ``signoff`` check arcs.
   * - B3
     - A ``problems`` pattern with ``\b``, which Tcl reads as a backspace,
       let ngspice error lines through, so a deck with an unknown subcircuit
       started without an error.
     - high
     - Word boundary written as ``\y``.
     - ``tests/ngspice.test`` (error lines void a run; an unknown subcircuit
       stops the start).
   * - B4
     - OpenSTA 3.1.0 looks for constraint sigma under the misspelt names
       ``ocv_sigma_rise_constraiint`` and ``ocv_sigma_fall_constraiint``, so
       it does not use the Liberty groups ``ocv_sigma_rise_constraint`` and
       ``ocv_sigma_fall_constraint`` that prodera writes, and it reads them
       without a warning.
     - low
     - None in prodera: the Liberty names stay as the format defines them.
     - Seen in the strings of the installed ``sta`` binary; no test.
   * - B5
     - Hold by the glitch rule alone lands where the flip-flop is close to
       metastable. For sg13g2_dfrbp_1, D falling at 0.0186 ns and CLK at
       0.0186 ns, the last passing separation was -54.6 ps, where the clock to
       Q delay was 350 ps against 181 ps with D far after the edge. The margin
       of that rule is also flat on the passing side and absent on the
       failing side, so the search bisected and returned values on a 0.5 ps
       grid that tripped the midpoint rule.
     - high
     - Hold also bounds the clock-to-output delay at 1.1 times the reference
       delay, as setup does, and keeps the settle and 10 % stray rule. The
       delay margin is smooth on both sides, so the search interpolates. The
       same point now gives a hold of about -22 ps.
     - ``tests/measure.test`` (hold just inside and just past 1.1 times the
       reference, both output senses)
   * - B6
     - Setup and hold variance does not fit a + b·tc² + c·td². For
       sg13g2_dfrbp_1 at typ_1p20V_25C, seed set A, the setup and hold
       rise_constraint fits gave chi-square 31.7 and 33.7 against a limit of
       27.9 at 6 degrees of freedom; with a tc·td term they gave 28.1 and 29.8
       against 25.7 at 5. The sample sigma grows nearly in proportion to each
       transition (setup rise at td 0.0186 ns: 3.1, 9.8 and 33.4 ps at tc
       0.0186, 0.516 and 2.507 ns), so the variance has linear terms.
     - high
     - The constraint variance is fitted with the full quadratic of the delay
       form on the 3 by 3 grid, which leaves 3 degrees of freedom. All four
       tables then pass: chi-square 2.6, 1.9, 2.4 and 5.6 against 21.1.
     - ``tests/fit.test`` (a surface with a cross term comes back);
       ``reports/typ_1p20V_25C/sg13g2_dfrbp_1.A.md``
   * - B7
     - The midpoint rule on the constraint index is far more costly than the
       plan's budget allows: each point is a search of several runs, and the
       dfrbp_1 pairs needed three rounds and 529 and 621 points to reach
       indexes of 12 by 12 and 12 by 14, about 25 minutes a pair on one core.
       A cache key that held the run folder's path also kept a deck from
       hitting the cache in another folder.
     - medium
     - Searches start from the interpolation or extrapolation of their
       neighbours and take their first stride from the margin; the key names
       the deck by its text only. The budget itself stands open.
     - ``tests/char.test`` (search starts), ``tests/cache.test`` (same deck
       in two folders); ``reports/budget.md``

   * - B8
     - The Monte Carlo and the nominal constraint index of sg13g2_dfrbp_1 set
       the cost of every build. At commit b53341d one sample took 81.3 s on
       one core, about 72 s of it in 18 setup and hold draws of about 13
       runs each, the two constraint refinements took 41.1 job-minutes with
       one 21.9-minute job, and ``make check`` took 1:37:01 on two cores.
     - high
     - A draw's search starts at the nominal threshold, places its second
       probe by the nominal margin slope and later ones by the shape of the
       nominal margin, and aims its probes just below and just above the
       estimated zero. Midpoints of the constraint index are checked by two
       probes. The refinement runs in ten stages of two jobs.
     - ``reports/draws.md`` (40 draws, both searches); ``make check`` (8 of
       those draws); ``reports/budget.md`` (``bin/prodera budget`` on the
       ``make check`` of commit 20e9ab5: 11.41 runs a draw against 5 to 7,
       65.1 job-minutes for the constraint index against 16, 2:48:29 on two
       cores to a stop at the seed check; the three stand open in
       ``signoff/pending``)
   * - B9
     - A search returned the zero of its margin interpolated in its last
       bracket, which lies on the failing side by up to the tolerance where
       the passing margin is steeper than the failing one.
     - medium
     - A search returns its least passing probe, aimed a tenth of a
       tolerance above the estimated zero.
     - ``tests/search.test`` (search-least-1 to 4, kinked margins in both
       orders, and the draw search cases)
   * - B10
     - ngspice 45 can stop a transient with "Timestep too small" at its very
       end after the whole window was simulated (sg13g2_dfrbp_1, hold of
       pair 1, clock and data at 1.263 ns, window 3.08992 ns), which failed a
       whole nominal refinement job.
     - medium
     - Such a run is repeated once with the window 1 ps longer; a second
       failure stands, and so does any other error.
     - ``tests/measure.test`` (measure-simulate-1 to 3)
   * - B11
     - The tables loaded every output of a case alike. For sg13g2_dfrbp_1 at
       typ_1p20V_25C, CLK to Q with Q_N at the table load was 6 to 16 ps
       faster than with Q_N unloaded, so the library was optimistic for the
       common case of an unused Q_N, and signoff's between-grid CLK to Q
       items read 3.1 ps above the table.
     - high
     - Each output is measured with the other outputs at the first load of
       the index. The Monte Carlo runs keep one shared load and take their
       mean shift against a nominal run loaded the same way.
     - ``reports/loads.md`` (``bin/prodera loads`` at commit 5e5069f);
       ``tests/loads.test`` (the hand check of one Q delay with Q_N at 1 fF and at the table load);
       ``signoff`` check arcs
   * - B12
     - Runs started from an operating point with only the storage nodes
       held. After a real clock edge net9, the floating node between XN5 and
       XN6 of sg13g2_dfrbp_1, sits near -0.2 V, against +0.045 V from that
       operating point, and direct searches from a clocked state found holds
       2.9 to 21.5 ps later than the library, the worst at the slowest data
       transition.
     - high
     - Every run of a sequential cell holds every node of the netlist at
       its voltage 1 ns after a nominal conditioning clock pulse. The gap is
       the latest start of a study of 1, 3 and 10 ns against the DC start.
       Conditioning a draw on its own mismatch moved one of 40 draws by
       1.553 ps, more than the 1 ps sample tolerance; that item stands open
       as ``prodera-plan:check/draw-conditioning``.
     - ``reports/conditioning.md``, ``reports/conditioning-draws.md``;
       ``tests/start.test`` (node list, wrong end state); the off-grid gate
       of ``make check``, whose runs hold the preceding clock cycle
       themselves
   * - B13
     - The seed check holds every entry to 20 % of seed set B's value, but a
       transition sigma is taken point by point from 100 samples, where two
       correct values differ by more than 20 % at a point about 4.7 % of the
       time. On a 5 by 5 grid a correct transition table then fails about
       half the time (49.9 to 55.5 % predicted in the CI sample's reports),
       while a fitted delay table fails at most 1.7 %. Three of the eight
       delay and transition tables of sg13g2_dfrbp_1 missed, all transition
       tables, at worst ratios 0.789 to 1.223. The check of every table
       found two more, the setup_rising and hold_rising rise_constraint
       tables (1.264 and 1.325, predicted 14.7 and 15.8 %), each at the grid
       point 0.51636, 0.0186 ns of its own table, where seed set A's sample
       sigma is 24 and 29 % above seed set B's, with no outlying draw. The
       two tables belong to different setup and hold pairs, so they do not
       share draws.
     - medium
     - The slope form of row B1 brings every fitted transition table's
       predicted chance to 0.0 % (the three transition misses of
       sg13g2_dfrbp_1 pass with it); the tables it does not fit stay
       point by point (``prodera-plan:fit/transition``) and the constraint
       tables keep theirs (row B29). A table that misses loses its
       ``ocv_sigma`` group alone and stands in ``signoff/pending`` by name
       with its ratio; before, a failed table took its whole arc out.
     - ``reports/typ_1p20V_25C/*.seed.md`` (``make seed-check``);
       ``tests/seed.test`` (the predicted chance by hand);
       ``tests/liberty.test`` (liberty-text-5, liberty-sta-3)
   * - B14
     - Second review, case 1: a clock-gate hold search that tests only the
       rise of the gated clock accepts an enabling pulse cut short in the
       high phase, when GATE falls before the gate's latch has closed and
       GCLK drops after rising in time; a window that ends soon after the
       crossing does not even simulate the drop. For sg13g2_slgcp_1 at
       typ_1p20V_25C the rise alone gave holds 3.27 ps (GATE) and 4.43 ps
       (SCE) smaller than the full rule at 0.3294 ns on both axes, and the
       same value at the four corners of the constraint index, where the
       delay bound binds first.
     - high
     - An enabled clock gate must also keep GCLK at or above 90 % of the
       supply from its rise until the clock starts to fall, and every
       clock-gate run simulates the whole high phase (the clock stays high
       0.5 ns between its ramps). A disabled gate must keep GCLK at or
       below 10 % of the supply over the same phase.
     - ``reports/clock-gate-pulse.md`` (``bin/prodera pulse`` at commit
       0c23137, both rules at five points); ``tests/criteria.test``
       (criteria-gate-3, a pulse in time that drops below 90 %;
       criteria-gate-6 and 7, a gated clock that stays low)
   * - B15
     - The latch hold and the disabled clock gate first gave a margin in
       volts (10 % of the supply less the output's excursion). That margin
       saturates on both sides: near 0.12 V wherever the output barely
       moves and near -1.08 V once it flips. The refinement's searches,
       placed by a neighbour's margin shape, then crept by about 0.4 ps a
       probe and failed after 24 probes (sg13g2_dlhrq_1 and sg13g2_slgcp_1,
       first stage of the first build). The enabled clock gate's margin, the
       time left to its delay bound, is flat too, since the gated clock's
       delay does not move while the enable settles before the clock edge,
       and its failing runs give none. Its Monte Carlo draws first stopped
       on a nominal trace without a failing margin, and then crept by 0.77
       ps a probe and failed after 16 probes (3 of the first 80 samples of
       seed set A).
     - medium
     - The latch hold and both clock-gate criteria give no margin; their
       searches stride out and bisect. A Monte Carlo draw whose nominal
       trace has no passing and failing probe with a margin around the
       threshold does the same from the nominal threshold.
     - ``tests/search.test`` (search-draw-13 to 17); ``tests/criteria.test``
       (criteria-latch-8 to 11, criteria-gate-1 and 2); samples 2 to 4 of
       seed set A of sg13g2_slgcp_1, which had failed, ran without a
       failure after the change
   * - B16
     - A cell with two constraint arcs of one timing type (sg13g2_slgcp_1:
       GATE and SCE setup_rising and hold_rising) gets both pins' results
       under one name, since a constraint's results are named by timing
       type and edge alone. Their Monte Carlo values overwrote each other at
       shared grid points, and the model took both pins' tables from one
       pair: the fit report of the release build gave identical GATE and
       SCE rows.
     - high
     - Every result name, start key and gate record carries the constrained
       pin and any ``when`` (row B18). sg13g2_slgcp_1 was characterised
       again at commit ad9f35c and joined the release library.
     - ``reports/typ_1p20V_25C/sg13g2_slgcp_1.A.md`` (GATE and SCE rows now
       differ); ``tests/names.test`` and ``tests/gate.test`` (row B18);
       ``reports/release-typ_1p20V_25C.txt`` (97 of 97 arc items)
   * - B17
     - The cache key left out the cell description and the job's inputs. In
       a copy, ``history {D 0}`` of clk_q_rise in the description of
       sg13g2_dfrbp_1 changed to ``history {D 1}`` left the key of the
       nominal conditioning job unchanged, so make served the old results
       and every later job keyed on them.
     - high
     - The key also covers ``cells/CELL.tcl``, any committed index of the
       cell under ``cells/index/``, the job's own arguments and the code of
       the ``prodera::char`` package with every prodera package it requires,
       read from its ``package require`` lines.
     - ``tests/cache.test`` (cache-key-7 to 11: an edited history, edited
       levels, other arguments, an added index, a missing description;
       cache-code-1 and 2)
   * - B18
     - Start voltages and constraint results were keyed
       ``constraint.TYPE.EDGE`` and ``c.TYPE.EDGE``, without the pin.
       ``::prodera::char::cases`` on sg13g2_sdfbbp_1 returned each of its
       four constraint keys three times and SCE's won, so D and SCD would
       start from SCE's conditioned voltages. In the gate, SCD setup_rising
       ran with ``SCE 0`` from SCE's case over the arc's own ``SCE 1``, so D
       was selected and the SCD search measured nothing.
     - high
     - Every such name carries the constrained pin and any ``when``
       (``::prodera::measure::arc_name``); a setup and a hold pair only
       with the same ``when``; an arc's own levels win over the steady
       levels of its conditioning cycle.
     - ``tests/names.test`` (every key of every cell in ``cells/`` built,
       none repeated; SCD setup starts with its own SCE level);
       ``tests/model.test``, ``tests/start.test`` (the names of
       sg13g2_dfrbp_1)
   * - B19
     - The gate keyed a record by ``c.TYPE.EDGE data clock``. On a synthetic
       sg13g2_slgcp_1 library with every GATE direct value 50 ps off its
       table, the gate reported 0 failed of 24, since GATE was never judged.
     - high
     - The gate's records are built once by ``::prodera::proof::gate_keys``
       with the pin in each name.
     - ``tests/gate.test`` (gate-keys-1 and 2: GATE or SCE values 50 ps off
       fail 12 of 24; gate-keys-3: 24 distinct records)
   * - B20
     - The seed check and the Liberty writer accepted empty lists. With both
       models of sg13g2_inv_1 saved with ``tables {}``, the seed check
       printed "0 of 0 tables within the bound" and passed, and the writer
       wrote the cell with no timing group. A missing seed-check record
       counted as no misses.
     - high
     - The seed check fails on a model with no table, on a compared table
       missing on either side and when it compares nothing; the writer
       refuses a cell with no timing group; a missing or garbled record
       stops the writer.
     - ``tests/seed.test`` (seed-check-4 to 8, seed-compare-10);
       ``tests/liberty.test`` (liberty-text-6 to 8); ``tests/written.test``
       (written-9 to 13)
   * - B21
     - A pending row with no reason was accepted: ``\s+`` matched a line
       end, so a bare key line followed by a blank line and a comment
       returned the comment as its reason.
     - medium
     - A row needs its reason on the key's line; a bare key is an error.
     - ``tests/written.test`` (written-6 to 8)
   * - B22
     - The off-grid gate of the release cells left no record, since
       ``build/gate/`` is not committed, so the README's 12 of 12 for
       sg13g2_dfrbp_2 and sg13g2_dlhrq_1 had nothing to check it by.
     - medium
     - ``make release`` runs the gate of every release cell outside the CI
       sample, fails on a miss and writes each record with its command and
       commit under ``reports/CORNER/``.
     - ``reports/typ_1p20V_25C/sg13g2_dfrbp_2.gate.txt`` and
       ``reports/typ_1p20V_25C/sg13g2_dlhrq_1.gate.txt`` (``bin/prodera
       gate`` on the committed release library, at the commit each names)
   * - B23
     - The release configuration ended FAIL, not OPEN: signoff 1.6c only
       notes a declared corner without a library, fails no item for it, and
       then flags the rows ``prodera:liberty:slow_1p08V_125C/present`` and
       ``prodera:liberty:fast_1p32V_m40C/present`` as covering nothing.
     - medium
     - The corners stand as ``prodera-plan:corner/CORNER`` with a reason
       that starts with ``tool:``, and ``make release`` fails on its own
       while a declared corner has no library (``bin/prodera corners``).
     - ``tests/bench.test`` (bench-corners-1 to 6: every corner built, a
       corner without a lib, a lib not built, a garbled line, a missing
       include, the release configuration's three corners);
       ``signoff run signoff/prodera.toml --only liberty`` on the committed
       release library, whose liberty check ends OPEN on the two cells not
       built
   * - B24
     - Claims that the files contradicted. The README's hold rule left out
       the clock-to-output bound that ``judge`` applies. The pending reason
       of the setup_rising rise_constraint miss said that the same draws
       gave the hold_rising miss, while pair 0 is setup_rising rise with
       hold_rising fall and hold_rising rise is drawn in pair 1. Rows 7 and
       R2-1 of this table still called the latch and the clock gate not
       built. The seed report of sg13g2_dfrbp_1 names commit 67da1ed as
       changed in its tree.
     - low
     - The README, the pending reason and rows 7, R2-1 and B13 corrected.
       The seed report is left as generated; the commit after it, ff65cbe,
       changed only the README, the committed library and the two seed
       reports, none of which the seed check reads, so its figures stand
       for the code of 67da1ed. It is made again by the release's seed
       check.
     - The files themselves; no test
   * - B25
     - Review finding 24: the comparison of the sample search with the full
       one in CI could not fail on a biased search. A search that lands at
       the top of its 1 ps bracket for draws above the nominal threshold
       and at the bottom for draws below keeps every pair within the
       tolerance and raises the 1.87 ps sigma of hold fall at 0.0186 ns to
       2.29 ps.
     - high
     - ``make check`` also searches the 10 draws of hold fall at the
       smallest transitions (samples 0 to 9 of seed set A) both ways and
       fails unless their two sigmas agree within 3 %
       (``::prodera::draws::agree``, written once for the check and the
       report).
     - ``tests/draws.test`` (draws-agree-7: a bias of that kind planted in
       a copy of 10 records passes every pair and moves the sigma from
       1.870 to 2.357 ps, which the rule fails; draws-agree-1 to 4 just
       inside and past 3 % in both directions; draws-agree-8 to 16 missing
       and garbled draws)
   * - B26
     - The cost finding of the review of commit 6a2df55: one sample of
       sg13g2_dfrbp_1 took 240 runs, 671 simulated ns and 229,160
       transient iterations, 65 % of them in setup and hold probes, and a
       constraint draw 10.6 runs. Reference and hold runs went on well
       past their decided verdicts, and a draw's search started at the
       nominal threshold, tens of ps from a slow draw's own.
     - high
     - Every run ends once its verdict is decided, a conditioned cell's
       nodes share one holding gate, and each draw's search starts at a
       threshold predicted from the crossings of its reference run, fitted
       on the calibration samples 10 to 19 of seed set A. Runs, simulated
       ns and transient iterations of every job are recorded in
       ``cost.txt``. The budgets stand open while they are missed
       (``prodera-plan:budget/sample``, ``prodera-plan:budget/draw``).
     - ``tests/replay.test`` (54 recorded runs of commit 83dba71 again with
       the same verdicts and crossings within 0.01 ps);
       ``tests/predict.test``, ``tests/search.test`` (search-first-1 to
       8); ``tests/budget.test``, ``tests/ngspice.test`` (the iteration
       count against a separate ``ngspice -b`` run); ``reports/budget.md``
       and ``reports/draws.md``
   * - B27
     - The scan flip-flop's SCE setup and hold are sensitised with one data
       polarity for each SCE edge (D 0 and SCD 1 while SCE rises). The
       sign-off simulates the other polarity too: sg13g2_sdfbbp_1 SCE
       hold_rising rise_constraint at CLK 96.6 ps and SCE 703 ps gives
       -266.7 ps in the table, while the cell with D 1 and SCD 0 still fails
       at -253.4 ps, 13.3 ps optimistic.
     - high
     - None yet: the cell is left out of the release library and stands in
       ``signoff/pending``. Each SCE arc needs both polarities and the larger
       of the two values.
     - ``signoff run signoff/prodera.toml --only arcs`` on a library with the
       cell at commit 300b2a5 (146 of 147 items)

   * - B28
     - A point-by-point sigma is wrong between the grid points where the
       surface turns sharply: at 1.5741 ns, 0.144 pF the written
       sg13g2_inv_1 fall_transition sigma was 11.911 ps against 4.150 ps
       from 1,000 direct samples (+187 %), since the variance interpolated
       across the turn of the output ramp takes the larger sigma of the
       points past it. The slope form of rise_transition is closer but
       still +21.8 % (9.289 against 7.625 ps). Both tables had been written,
       the fall table after passing the seed check, which compares the two
       seed sets with the same interpolation.
     - high
     - A table whose written sigma misses a direct run off the sigma grid
       loses its ``ocv_sigma`` group and stands in ``signoff/pending`` as
       ``prodera-plan:offgrid/CELL/ARC/TABLE`` with its error; ``make
       offgrid`` fails while a miss is not listed. The clock gate's
       point-by-point fall_transition held at its point (1.8852 ns,
       0.0038 pF, -3.4 %).
     - ``reports/typ_1p20V_25C/offgrid-sigma.md`` (``make offgrid``);
       ``tests/hand.test`` (hand-offgrid-1 to 3)
   * - B29
     - No setup and hold sigma form brings the predicted chance of a false
       seed-check fail under 2 %. The full quadratic on 3 by 3 points gives
       11 to 17 %. The squares form (a + b x^2 + c y^2) is rejected on
       3 of the 12 constraint tables of seed set A and gives 1 to 4.7 %
       where accepted, and on the design's 4 by 4 grid the full quadratic
       would still give 4.1 to 7.7 % and squares 0.4 to 3.5 %.
     - medium
     - None yet: the 4 by 4 grid would cost 78 % more constraint draws
       without meeting the 2 % either, and would take ``make check`` past
       its 45 minutes on two cores. The constraint tables keep the full
       quadratic and stand in ``signoff/pending`` with their chances
       (``prodera-plan:fit/constraint-grid``).
     - ``reports/typ_1p20V_25C/sigma-forms.md`` (``bin/prodera forms``)
   * - B30
     - A constraint draw can end without a value where its margin moves
       little: 3 of the 100 draws of seed set B of sg13g2_dlhrq_1 at the
       slowest data and the fastest clock transition (2.5074 and 0.0186 ns)
       ended with the search's bracket still wider than the 1 ps sample
       tolerance after its 16 evaluations (sample 33: 0.4143 to 0.4170 ns).
       Seed set A's draws there all ended.
     - medium
     - None yet: no value is made up for the draws, so seed set B leaves
       the two tables of that pair out and both stand in
       ``signoff/pending`` as seed misses, written without their sigma.
     - ``reports/typ_1p20V_25C/sg13g2_dlhrq_1.seed.md`` (seed set B run
       with the job code of commit e0d78eb)
   * - B31
     - The Liberty writer trusted a seed report's existence, not its
       content. A pending key one character wrong wrote the sigma of a
       table that had missed its seed check (sg13g2_dfrbp_1 hold_rising
       rise_constraint, 52 of 180 entries past the bound), and a report
       holding only its header line let every sigma through.
     - high
     - Each row of a seed report gives one table its pending key and its
       verdict (pass, past the bound, no value, fit failed). The writer
       parses the committed report and fails on a report without a verdict
       for a table of the model, on a verdict for a table the model does
       not hold, on a table that does not pass and whose exact key is not
       in ``signoff/pending`` (naming the key it expected), and on a seed
       row whose table passes. A listed miss leaves out that table's
       Monte Carlo groups alone.
     - ``tests/written.test`` (written-1 to 4, 11, 12 and 16 to 20: a
       mistyped key, a key without its ``when``, a header-only report, a
       missing verdict, an unknown verdict and a garbled row, a stale row,
       a verdict for a table the model lacks, a listed miss that leaves
       out only its table); written-24 and 25 (the seed check's own report
       read back, a stale row failing the seed check)
   * - B32
     - Committed seed reports recorded failed checks: those of
       sg13g2_dfrbp_2, sg13g2_dlhrq_1 and sg13g2_slgcp_1 ended in ``FAIL
       ... is not on signoff/pending`` lines, so they had been copied
       outside ``make seed-check``, which copies a report only when the
       check passes.
     - medium
     - Every seed report is written again by ``make seed-check`` from the
       samples of this landing, and the writer reads only the verdict
       table of a report, which a copied failing report no longer passes
       (B31).
     - ``reports/typ_1p20V_25C/CELL.seed.md`` of the five release cells
   * - B33
     - A failed table dropped out without an error: a failed sample point
       or fit was recorded in the model, ``bin/prodera fit`` exited 0 and
       the writer left the whole arc out. Three draws without a value, as
       in seed set B of sg13g2_dlhrq_1, would have removed a timing group
       with nothing failing.
     - high
     - ``bin/prodera fit`` writes no model and fails while a failed table's
       key is not in ``signoff/pending``, and the writer fails on such a
       table too. A listed failed table keeps its nominal table without
       its Monte Carlo groups, the arc's other tables keep theirs.
     - ``tests/written.test`` (written-21 to 23, on a synthetic sample
       record of sg13g2_inv_1 with three draws taken out,
       ``tests/cases/sample_record.tcl``)
   * - B34
     - The cache key missed the kit's Liberty header, whose thresholds,
       slew derate and first transition and load shape every ``meas``
       command.
     - medium
     - The key of every job covers the kit Liberty file of the job's
       corner.
     - ``tests/cache.test`` (cache-key-13: a threshold edited in a copy of
       the typical file changes the key, one in another corner's file
       does not)
   * - B35
     - Machine paths and inputs that could not be had again:
       ``reports/budget.md`` and its two logs named temporary folders of one
       machine, and the run folders the budget was read from are not in the
       repository.
     - medium
     - ``bin/prodera budget`` takes its inputs inside the project only and
       names them relative to it, copies its three logs beside the report
       and says that the run folders are not kept. ``make budget`` runs
       the whole measurement.
     - ``tests/budget.test`` (budget-report-2 and 3);
       ``tests/provenance.test`` (provenance-files-1 scans ``reports/``,
       ``liberty/``, ``cells/`` and ``doc/`` for absolute paths)
   * - B36
     - Generated files named a commit marked as changed in its tree: the
       indexes of sg13g2_dfrbp_2, sg13g2_dlhrq_1 and sg13g2_slgcp_1 (written
       at 62187b6) and three study reports (written at 5e5069f). Writing a
       report after its statistics in one tree would have marked it too.
     - low
     - A generated file names the commit of its code (``bin/``, ``lib/``,
       ``decks/``, the cell descriptions) and marks it changed only where
       that code or the inputs the generator read differ from it, never
       for its own outputs. The three indexes were written again by ``make
       refine`` at commit 2e4d2a4, equal in every value, and the three
       study reports by ``make studies``.
     - ``tests/provenance.test`` (provenance-commit-1 to 5 in a scratch
       repository; provenance-files-2 scans the committed files)
   * - B37
     - The README gave figures that the reports contradicted: 13.3 to
       17.2 % as the chance of every constraint table checked, where the
       reports showed 12.1 to 19.4 %, and eight delay tables over 2 %
       where the reports and the pending list held seven.
     - low
     - The README is a short user guide whose figures stand in one table,
       each with the report it is quoted from; the method and the checks
       moved to ``doc/method.md`` and ``doc/verification.md``.
     - ``tests/readme.test`` (every figure found in the report it names)
   * - B38
     - The predicted chance that a correct table fails the seed check was
       taken at the sigma-grid points alone and called an upper bound,
       while the check compares every entry. The review's synthetic run on
       sg13g2_dfrbp_1's 12 by 12 constraint index failed 26.6 % of correct
       tables against 16.2 % predicted. The point-by-point standard error
       also left out each point's kurtosis.
     - high
     - The chance is simulated through the product's fit and comparison:
       2,000 trials a table with a fixed seed, each drawing both seed sets'
       sample variances from a gamma distribution at each grid point's
       kurtosis, fitting both and comparing every entry. It is printed with
       its standard error beside the grid-point product, and the 2 % rule
       uses it. The point-by-point standard error and that of the direct
       runs off the grid keep the kurtosis as the fits do.
     - ``tests/seed.test`` (seed-simulate-1: independent points against
       the exact product by integration; seed-simulate-2: the synthetic
       12 by 12 case against 2,000 sample sets through the fit and the
       check; seed-simulate-3 and 4, seed-gamma-1 and 2, seed-error-1)
   * - B39
     - Every refit of a sigma form needed the Monte Carlo samples of a
       build cache, which a new machine does not have.
     - medium
     - ``bin/prodera fit`` writes the per-point statistics of every table
       (sample count, mean shift, sample variance, sample kurtosis and the
       nominal value, with the nominal tables on the full index) to
       ``build/char/CORNER/CELL.SET.stats``; ``make seed-check`` commits
       them under ``reports/CORNER/``, ``bin/prodera refit`` fits from them,
       and the seed report records the SHA-256 of their values, which the
       writer holds the committed files to.
     - ``tests/model.test`` (model-statistics-1: a refit from the file
       equal to the fit from the samples in every value; 2 to 4: garbled,
       short, unknown and missing lines and files, the hash);
       ``tests/written.test`` (written-26 to 28)
   * - B40
     - A mean shift was written where its sigma was left out:
       sg13g2_dlhrq_1 setup_falling had both ``ocv_sigma_*_constraint``
       tables left out for their seed misses, yet both
       ``ocv_mean_shift_*_constraint`` tables were written from the same
       samples. Nothing compared a written mean shift with anything.
     - medium
     - The writer writes an ``ocv_mean_shift`` group only with the
       ``ocv_sigma`` group of the same arc, edge and kind, and the reverse.
       The seed check holds every entry of seed set A's mean shift to seed
       set B's within three standard errors of the difference of two
       sample means, and its simulated chance covers both rules; ``make
       offgrid`` holds the written shift to the direct mean at each of its
       points; the hand check of ``make check`` recomputes one shift by
       awk.
     - ``tests/written.test`` (written-1, 16, 17, 22: a left-out sigma takes
       its shift along); ``tests/liberty.test`` (liberty-text-5);
       ``tests/seed.test`` (seed-shift-1 to 4: just past and inside the
       bound in both orders, each seed set's own sigma and count, garbled
       and missing shifts); ``tests/hand.test`` (hand-shift-1 to 4,
       hand-offgrid-4 and 5); ``reports/typ_1p20V_25C/offgrid-sigma.md``;
       the five seed reports, in which no mean shift missed
   * - B41
     - A written mean shift disagreed with direct Monte Carlo: at a point off
       the grid of sg13g2_dlhrq_1 setup_falling fall_constraint, 1,000
       direct samples gave -1.67 +- 0.09 ps where the library wrote
       +0.42 ps.
     - medium
     - None yet for the cause. Both setup_falling tables of the latch miss
       their seed check, so neither shift is written now (B40). The
       direct setup and hold runs off the sigma grid are not built
       (``prodera-plan:check/offgrid-constraints``), so the bias has not
       been measured again here, and the search tolerance (1 ps in a sample, 0.5 ps
       nominal) accounts for about 0.25 ps of it at most.
     - ``prodera-plan:check/latch-mean-shift``

   * - B42
     - The documents left out what the tables describe. The README did not
       say that the runs use the kit's schematic cell netlists without
       layout parasitics, so that a user could take the tables for the
       laid-out cells. The method document did not give the state of the
       other inputs in a pin capacitance run, and it called the window
       one ramp where the run integrates well past the ramp's end. The
       pending row of the direct setup and hold runs off the grid did not
       say that runs outside the project had found two written sigmas
       just over the bound.
     - low
     - The README's first paragraph names the schematic netlists and says
       that the tables are not checked against the laid-out cells. The
       method document gives the integration window and says that the
       value holds for the one state of the pin's ``capacitance`` case.
       The pending row names the two tables.
     - None. Documents only; no table changed and nothing was run.
