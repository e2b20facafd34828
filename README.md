# prodera

prodera measures how local mismatch and global process corners spread the delay of IHP SG13G2 register-to-register paths. It characterises the kit's standard cells in ngspice and writes Liberty files that OpenSTA and Yosys read: nominal NLDM tables with LVF `ocv_mean_shift_*` and `ocv_sigma_*` tables beside them. Every number it writes comes from its own ngspice runs of the kit's transistor netlists. The kit's shipped Liberty files serve only as a reference that the sign-off compares against.

The method follows the thesis on aging-aware critical-path prediction. As in its chapter I, B.1 (Process Variation), global variation is represented by the kit's process corners and local random variation by the kit's mismatch model. As in its chapter III, B.1.3 (Critical Path Aging as a sum of Individual gates), a path delay is the sum of its stage delays, which the later releases build on.

## What you need

| tool | use |
|---|---|
| Tcl 8.6 with tcllib | prodera itself (`bin/prodera`, `lib/prodera/`) |
| ngspice 45 | every simulation, one thread a run |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | device models, mismatch parameters, cell netlists, LEF and the Liberty headers |
| OpenSTA (`sta`) and Yosys | read the written Liberty files |
| GNU make, coreutils (`stdbuf`, `sha256sum`) | job control and the result cache |
| `signoff` | the project's sign-off command; it simulates the written models again |

`signoff` is a required tool. A run is signed off only when the last line that `signoff run` prints reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands on the pending list, and it is not a sign-off.

## Running it

To build the library of every characterised cell at every built corner, run:

```
make -j8
```

The result is two libraries a corner, merged from the single-cell files in `build/liberty/CORNER/`: `build/liberty/prodera_CORNER.lib` holds the CI sample (sg13g2_inv_1 and sg13g2_dfrbp_1), which `make check` builds and signs off, and `build/liberty/release/prodera_CORNER.lib` holds every characterised cell, which the release configuration `signoff/prodera.toml` signs off (`make release`). Each cell also gets a short report in `build/char/CORNER/CELL.A.md` with the chi-square of each sigma fit, the largest standard error of the fitted sigma and the largest mean shift.

The setup and hold tables are measured at the committed constraint index of each cell and corner, `cells/index/CELL.CORNER.tcl`. When a change to a cell description or to the measurement code moves setup or hold, the build stops at a midpoint and asks for a new index. Refine it and commit the files it writes with:

```
make -j8 refine
```

Before a release, run seed set B on every table and commit the reports it writes under `reports/CORNER/`:

```
make -j8 seed-check
```

To run the tests, build the CI sample from scratch and sign it off, run:

```
make check
```

This runs the unit tests (`tclsh tests/all.tcl`, whose last line reads `N passed, N failed`), builds the CI sample, prints the pending list and runs `signoff run signoff/prodera-ci.toml`. The build reuses what `build/cache` holds for exactly the same runs, so a clean clone builds everything. CI runs the same through `.ci/run`, which installs the Debian packages it needs first. A failing test case that is kept in the suite on purpose is listed with its reason in `tests/misses`; the tests print it and do not count it as a failure.

You can also call the steps one at a time:

| command | does |
|---|---|
| `bin/prodera kit` | prints the kit folder, the corner table and the mismatch parameters with their values |
| `bin/prodera nominal conditioning CELL CORNER` | the start voltages of every case of a sequential cell, from nominal conditioning runs |
| `bin/prodera nominal delay CELL CORNER` | nominal delay and transition tables on a refined index, and pin capacitances |
| `bin/prodera nominal constraint CELL CORNER PAIR PART SLICE` | one slice of one part of a setup and hold pair at its committed index: `grid` searches the grid points from their committed values, `midpoints` checks the listed midpoints, `rest` the others (`make release`) |
| `bin/prodera nominal constraint CELL CORNER PAIR` | nominal setup and hold of one pair at its committed index, gathered from its grid and listed midpoints |
| `bin/prodera refine constraint CELL CORNER PAIR [STAGE SLICE]` | the refinement of a pair's constraint index, or one slice of one of its stages (`make refine`) |
| `bin/prodera index CORNER CELL` | writes the committed index `cells/index/CELL.CORNER.tcl` from the refinement of every pair (`make refine`) |
| `bin/prodera sample CELL CORNER SET FIRST COUNT` | Monte Carlo samples of seed set A or B |
| `bin/prodera fit CELL CORNER SET KINDS RUNCELLS...` | sample statistics, variance fits and the cell report |
| `bin/prodera liberty CELL CORNER`, `bin/prodera merge CORNER CELL...` and `bin/prodera merge-release CORNER CELL...` | the single-cell Liberty files, the CI sample's library and the release library |
| `bin/prodera study CORNER CELL...` | the time-step convergence study in `reports/convergence.md` |
| `bin/prodera draws report CORNER CELL` | sample and full searches of 40 draws in `reports/draws.md` (`make draws-report`) |
| `bin/prodera draws check CORNER CELL` | the same for 8 of those draws, each pair held within the sample tolerance (part of `make check`) |
| `bin/prodera watch FILE COMMAND...` | runs a command and writes the peak of resident memory summed over its processes |
| `bin/prodera budget CORNER TIMELOG MEMLOG TIMES RUNS CELL...` | the costs in `reports/budget.md`, in runs, simulated ns and transient iterations of each job kind, and the job-minutes of each part of `make check` |
| `bin/prodera starts CORNER CELL` | the study of the start state in `reports/conditioning.md` |
| `bin/prodera loads CORNER CELL` | sigma with the outputs loaded alike and apart in `reports/loads.md` |
| `bin/prodera pulse CORNER CELL` | enabled clock-gate setup and hold by the full criterion and by the rise alone in `reports/clock-gate-pulse.md` |
| `bin/prodera draw-starts CORNER CELL` | draws searched from nominal and from their own conditioning in `reports/conditioning-draws.md` |
| `bin/prodera gate CORNER CELL LIBERTY [RECORD]` | the off-grid constraint gate (part of `make check`; `make release` keeps the records of the release cells under `reports/`) |
| `bin/prodera corners CONFIG` | fails while a corner that a sign-off configuration declares has no library (part of `make release`) |
| `bin/prodera seed-check CORNER CELL KINDS` | seed set A's sigma held to seed set B, on the delay tables or on all tables |
| `bin/prodera hand CORNER LIBERTY` | the hand checks of a sample sigma and a pin capacitance (part of `make check`) |
| `bin/prodera benches CORNER` | the benches and sign-off configurations (`make benches`) |

prodera characterises the `ihp-sg13g2` kit only. The Makefile sets `PDK=ihp-sg13g2`; any other value stops every command with a message that names it.

## Cells and corners

| cell | arcs written |
|---|---|
| sg13g2_inv_1 | A to Y (combinational); the `ocv_sigma` tables of rise_transition and fall_transition are left out, since both miss a direct run of 1,000 samples off the sigma grid and seed set B rejects the rise table's form (see below) |
| sg13g2_dfrbp_1 | CLK to Q and Q_N (rising_edge), D setup_rising and hold_rising; the `ocv_sigma` tables of D setup_rising and hold_rising rise_constraint are left out, since they missed the seed check (see below) |
| sg13g2_dfrbp_2 | as sg13g2_dfrbp_1, with the same two `ocv_sigma` tables left out (release library only) |
| sg13g2_dlhrq_1 | GATE to Q (rising_edge), D to Q (combinational, GATE high), D setup_falling and hold_falling; the `ocv_sigma` tables of all four setup and hold tables are left out, since they missed the seed check (release library only) |
| sg13g2_slgcp_1 | CLK to GCLK (combinational, positive_unate), GATE and SCE setup_rising and hold_rising, with the `statetable` and `clock_gating_integrated_cell : "latch_posedge_precontrol"`; the `ocv_sigma` tables of GATE hold_rising rise_constraint, SCE setup_rising rise_constraint and SCE hold_rising fall_constraint are left out, since they missed the seed check (release library only) |

Every other `ocv_sigma` table is written. Those written with a predicted chance over 2 % that a correct table fails the seed check stand in `signoff/pending` as `prodera-plan:chance/CELL/ARC/TABLE` with their chance: the clock gate's fall_transition (taken point by point), the setup and hold fall_constraint tables of sg13g2_dfrbp_1 and sg13g2_dfrbp_2, the five setup and hold tables of sg13g2_slgcp_1 that passed, and eight delay tables of sg13g2_dfrbp_2 and sg13g2_dlhrq_1. The inverter's fall_transition stands there with its chance too, though its sigma is left out for the direct run it missed.

Only the typical corner, typ_1p20V_25C (mos_tt, 1.20 V, 25 C), is built so far. sg13g2_slgcp_1 and sg13g2_sdfbbp_1 have two or three constrained pins of one timing type, so every result name, start key and gate record carries the constrained pin and any `when` (`c.GATE.setup_rising.rise`, `c.SCD.hold_rising.fall`); before that, the GATE and SCE results of the clock gate overwrote each other. sg13g2_sdfbbp_1 (CLK to Q and Q_N in both scan modes, written with `when` and `sdf_cond` on SCE, and the setup and hold of D, SCD and SCE) was characterised at commit ad9f35c but is left out of the release library: the sign-off's own simulation of its SCE hold at one point fails 13.3 ps above the table, because the cell description sensitises each SCE edge with one data polarity only, while the table must hold the worse of both (see `signoff/pending`). The clear, preset, recovery, removal and min_pulse_width arcs, the scan flip-flop's `test_cell` group and the other cells and corners of the specification stand in `signoff/pending` with their reasons.

The committed library `liberty/prodera_typ_1p20V_25C.lib` was written at commit fc08150 (its values as written at commit a2bcf91; only the reasons in its header comment changed) from the samples that `make -j8 seed-check-typ_1p20V_25C-sg13g2_dfrbp_1 seed-check-typ_1p20V_25C-sg13g2_inv_1` took at commit 3fda059: seed set A came from the cache of the CI run of commit 5115dbc, whose job code is the same, and seed set B was run afresh. Its nominal tables, mean shifts and delay sigma are those of the library written at commit ad9f35c; its transition sigma is the slope form's (see below), and the sigma of the delay, setup and hold tables moved by the fourth-moment weights alone. `signoff run signoff/prodera-ci.toml -v` on it in that tree at commit a2bcf91 ended with SIGNOFF PASS and found these figures:

| figure | value |
|---|---|
| median error of delays and slews against the kit's tables | 3.8 % |
| median error of setup and hold against the kit's tables, not judged | 6.9 % |
| delay and slew items within 5 % or 2 ps of ngspice | 24 of 24 |
| setup and hold items that hold when simulated again | 4 of 4 |
| pin capacitance items against charge over swing in ngspice | 4 of 4 |
| sigma of sg13g2_dfrbp_1 CLK to Q rise at 0.6408 ns, 0.0648 pF, off the sigma grid, from 300 samples of signoff's own, against 10.611 ps written | 11.746 ps (8.488 to 12.733 allowed) |

The committed release library `liberty/release/prodera_typ_1p20V_25C.lib` holds five cells, all characterised with the code of commit ad9f35c from an empty cache (sg13g2_inv_1 and sg13g2_dfrbp_1 by the build of the CI sample above, sg13g2_dfrbp_2 and sg13g2_dlhrq_1 by `make -j6` of their single-cell libraries in the same tree, sg13g2_slgcp_1 and sg13g2_sdfbbp_1 in a second tree of that commit whose Makefile also listed them), and written and merged at commit 3e1718d. The fits of sg13g2_slgcp_1 and sg13g2_sdfbbp_1 were judged at the acceptance level of six cells and those of sg13g2_dfrbp_2 and sg13g2_dlhrq_1 at that of four, since the cells of a build set the level, and `make` with the present cell list would judge them all at that of five. Against the release library of commit 6a2df55 no sigma entry of sg13g2_dfrbp_2 moved by more than 0.045 ps and no nominal value by more than 0.347 ps, and sg13g2_dlhrq_1 is the same in every value. `signoff run signoff/prodera.toml --only liberty,reference,arcs,logic -v` on it at commit 3e1718d, and again on the library written at commit 874386c at commit 51c8ed4 (`reports/release-typ_1p20V_25C.txt`, the recipe of `make release-report` run on the committed library), passed every item of the five cells: 97 of 97 arc items, the logic of every output, a median error of delays and slews against the kit's tables of 2.9 % (constraints 10.6 %, not judged). Its liberty check fails on sg13g2_sdfbbp_1 alone, which stands in `signoff/pending`, so `signoff run signoff/prodera.toml --only liberty` reports the check OPEN (and the run PARTIAL, since `--only` leaves the other checks out). signoff 1.6c only notes a declared corner that has no library and fails no item for it, so the slow and fast corners stand in `signoff/pending` as `prodera-plan:corner/CORNER`, and `make release` stops on its own (`bin/prodera corners signoff/prodera.toml`) while a declared corner has no library. Its sigma tables were fitted again at commit 3fda059 from the same samples (the slope form of the transition tables and the fourth-moment weights) and the library written at commit 874386c, which puts back the CLK to Q_N rise_transition sigma of sg13g2_dfrbp_2 and the GATE to Q rise_transition sigma of sg13g2_dlhrq_1 that had missed the seed check, and leaves out the sigma of the setup and hold tables of both cells that missed their first seed check of setup and hold (see below). The off-grid gate of the release cells was run at commit 3e1718d on the committed release library and held 12 of 12 values of sg13g2_dfrbp_2 and of sg13g2_dlhrq_1 and 24 of 24 of sg13g2_slgcp_1 within 5 % or 2 ps; its records are `reports/typ_1p20V_25C/CELL.gate.txt`, each naming its command and commit. The seed check of their delay and transition tables, on the fits of commit 3fda059, passed 8 of 8 tables of sg13g2_dfrbp_2 and of sg13g2_dlhrq_1 and 4 of 4 of sg13g2_slgcp_1.

The cell reports in `reports/typ_1p20V_25C/` give each table's fit, and `reports/convergence.md` the time-step study.

## How the tables are made

Thresholds, units and operating conditions are read from the header of the kit's Liberty file of the same corner and written back unchanged: delays at 50 % of the supply, transitions from 20 to 80 %, time in ns and capacitance in pF. The kit's files have no `voltage_map`, so prodera writes `voltage_map (VDD, ...)` from its own corner table. The input source is a straight ramp whose 20 to 80 % time equals the table's transition.

The delay index starts from the kit's seven transitions and seven loads. Points are added until bilinear interpolation at every interval midpoint and cell centre agrees with a direct run within 2.5 % or 1 ps. Setup and hold start from the kit's four-point constraint index with 0.0966, 0.174 and 0.3294 ns added, and are refined by the same rule in `make refine`, which writes each cell and corner's refined index with its grid values to `cells/index/CELL.CORNER.tcl`. That file is committed and is an input of every other build (see below). A setup time is the least signed data-to-clock separation at which the new value is captured and the clock-to-output delay exceeds its value at a 2 ns separation by no more than 10 %. A hold time is the least separation after the clock edge at which the old value survives, the clock-to-output delay exceeds its value at a 2 ns separation by no more than 10 %, and the output strays by no more than 10 % of the supply once it has settled. Without the delay bound a search runs into near-metastable captures, and a review run of the specification's hold definition found holds 18 to 62 ps lower that way.

A latch's setup and hold are taken against the closing edge of its enable (sg13g2_dlhrq_1: GATE falling). Its Q already follows D while the latch is transparent, so a setup run passes when Q crosses 50 % toward the new value no later than 1.1 times its data-to-output delay at a 2 ns separation, counted from the data edge, and Q still lies within 10 % of the supply of the new value's rail 1 ns after GATE falls. A hold run passes while Q, which shows the stored value, strays from its rail by no more than 10 % of the supply. A clock gate's setup and hold are taken against the rising clock (sg13g2_slgcp_1: GATE and SCE against CLK), and every run simulates the whole high phase: the clock stays at its rail for 0.5 ns between its ramps and the run lasts until the clock starts to fall. An enabled gate passes when the gated clock crosses 50 % no later than 1.1 times its delay at a 2 ns separation and stays at or above 90 % of the supply from its first crossing of 90 % until the clock starts to fall, so that a pulse cut short in the high phase fails (`reports/clock-gate-pulse.md` shows where that rule moves the hold). A disabled gate passes while the gated clock stays at or below 10 % of the supply from the start of the clock's rise to the start of its fall; it needs no reference run. The latch hold and both clock-gate criteria give the search no margin, since the output either barely moves or flips whole and the gated clock's delay does not move while the enable settles, so their searches stride out and bisect.

Every setup and hold value is the least passing separation that a search tried, with a failing one at most the search tolerance below it (0.5 ps nominal, 1 ps in a Monte Carlo sample), so a value never lies on the failing side. A search estimates the zero of its margin (the time left to 1.1 times the reference delay) and aims each probe either half a tolerance below the estimate, where it should fail, or a tenth of a tolerance above it, where it should pass and close the bracket. The constraint refinement checks a midpoint by two probes, at the interpolated value plus and minus the refinement bound. A pass at the upper probe and a fail at the lower one prove the midpoint within the bound, and only a midpoint that does not straddle gets a full search. The refinement of each setup and hold pair runs in ten stages (the grid points or the midpoint checks of one round each), every stage in two jobs, so that no job runs long.

Every build but `make refine` measures the nominal setup and hold tables afresh at the committed index. A grid point's committed value is the least passing separation that the refinement found, so the limit lies within one nominal tolerance below it: the build probes the committed value, which must pass, and the value one tolerance below, which must fail, and these two runs give the committed value back. Where they do not, a full search goes on from both probes, and the point counts as a full search in the results (`constraint.full`). The midpoints are then checked by their two probes against the new grid, each with a reference run of its own, so a midpoint costs five runs. A reference interpolated from the grid would save one of them, but bilinear interpolation puts it up to 1.7 ps off the direct run (230 of the 385 midpoints of pair 0 of sg13g2_dfrbp_1 more than 0.1 ps off), and near a slow-data hold, where the margin moves only 0.12 ps a ps of separation, that moves the limit by about nine times as much. `make check` checks a fixed list: every midpoint in the first or the last interval of either axis and one in four of the others, in order of data and clock transition (163 of the 385 midpoints of a 12 by 12 index). `make release` checks the rest, and `make refine` checks them all. A midpoint that does not straddle its two probes gets a full search, as in the refinement, because the bound of the two probes is taken from the estimate and is a little tighter than the midpoint rule on the direct value (sg13g2_dfrbp_1 hold_rising fall_constraint at 1.0763 and 2.5074 ns lies 1.241 ps below the grid's estimate, right at the probes' bound, so its lower probe passes, while the rule allows 1.303 ps). A direct value outside the midpoint rule by more than the nominal search tolerance stops the build with the midpoint's name and asks for `make refine`, since the cell or the code no longer matches the committed index. The tolerance is added because two searches of one point may return values up to a tolerance apart and the refinement judged its own searches: without it, nine midpoints that the refinement had passed at the edge of the rule (eight of sg13g2_dlhrq_1, one of sg13g2_slgcp_1) stopped the build less than 0.01 ps outside it, each searched value lying exactly at its lower probe. Each pair is measured in two grid jobs, two midpoint jobs and a job that gathers them.

The committed indexes of sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhrq_1 and sg13g2_slgcp_1 at typ_1p20V_25C were refined by `make` with the code of commit 25fa07c, whose refinement jobs are those of `make refine` under their earlier name, and written by `bin/prodera index` at commit 529554e. Their indexes are those of the committed libraries. A build of all four with the code of commit 294caa9, every midpoint checked (the listed ones and the rest), gave back every grid value of sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dlhrq_1 from its two probes. Eight grid values of sg13g2_slgcp_1 went to a full search, which found each 0.5 ps below its committed value, because the clock gate's criterion is not monotonic that close to its limit: at GATE setup_rising rise, 0.0576 and 0.88968 ns, the refinement's probe at 75.85 ps failed, while the build's probe at 75.76 ps passes. Of the 9,046 quantity checks at midpoints, 13 did not straddle their two probes and were searched in full (one of sg13g2_dfrbp_1, one of sg13g2_dfrbp_2, nine of sg13g2_dlhrq_1, two of sg13g2_slgcp_1), and every one met the midpoint rule within the search tolerance.

A Monte Carlo draw of a setup and hold pair is one reference run at a 2 ns separation and the two searches that share it. The reference run of a flip-flop also records when every node of the cell first crosses 50 % after the start of the data ramp and after the start of the clock ramp. Samples 10 to 19 of seed set A are the calibration samples: their searches start at the nominal threshold, and every other draw of the point, in seed set A or B, starts at a threshold predicted from its own crossings. The prediction is a least-squares fit of the calibration draws' threshold shifts to one crossing, or to one crossing after the data edge and one after the clock edge, whichever model has the least leave-one-out residual (the mean shift alone is a model too). The first probe goes to the predicted threshold, and a probe without a margin strides by twice the residual. Later probes are placed by the nominal margin slope and by the shape of the nominal margin, taken as shifted by the draw, and every search still ends only on a passing and a failing probe at most the sample tolerance apart. The prediction places probes only, so a poor one costs runs and never a value. `make draws-report` searches 40 draws of sg13g2_dfrbp_1 (samples 0 to 9 of seed set A, which are not calibration samples, setup and hold at the smallest and the largest transitions) both this way and by a full search at a 0.1 ps tolerance, and writes `reports/draws.md` with every draw's difference and the sigma of each point's 10 draws by either search. The two sigmas of a point must agree within 3 %. `make check` searches 8 of these draws both ways again and fails when a pair differs by more than the sample tolerance. It also searches the 10 draws of hold fall at the smallest transitions both ways and fails unless their two sigmas agree within 3 %, because a search that errs toward each draw's deviation keeps every pair within the tolerance and still moves sigma (a planted bias of that kind in `tests/draws.test` moves the 1.870 ps sigma to 2.357 ps).

Every run ends once its verdict is decided. A setup probe ends 0.1 ns after the clock's 50 % point plus 1.1 times the reference delay, a hold probe 0.1 ns after the later of that time and the end of the data ramp, and the reference run of a draw 0.1 ns after the clock's 50 % point plus 1.43 times the point's nominal reference delay. The nodes of a conditioned cell are held through the operating point by one shared gate. `tests/replay.test` runs 54 recorded runs of sg13g2_dfrbp_1 (delay runs, reference runs, and the last passing and failing probes of setup and hold searches at five constraint points) again and fails unless every verdict is the same and every crossing moves by less than 0.01 ps. The record, `tests/cases/replay.txt`, was written by `tests/cases/replay_record.tcl` with the code of commit 83dba71, before the windows and the shared gate.

`make check` also holds the written setup and hold to direct nominal searches at three points off the constraint index in both axes (0.03 and 0.04 ns in the first interval, 0.8 and 0.25 ns inside, 2.2 and 2.3 ns in the last interval), setup and hold, rise and fall. Each run of these searches holds the preceding clock cycle itself instead of starting from held voltages. The interpolated Liberty value must lie within 5 % or 2 ps of the direct value, and a miss fails `make check`.

A flip-flop in a design is clocked every cycle, and its floating stack nodes carry the charge that the last clock edge left (net9 of sg13g2_dfrbp_1 sits near -0.2 V after a clock edge, while an operating point with only the storage nodes held puts it near +0.05 V). Every run of a sequential cell therefore starts from the state of a clocked cell. A nominal conditioning run, one a case and corner, pulses the clock for 0.5 ns with the case's old data (`history` in the cell description), switches the inputs to the case's start levels 0.2 ns after the clock falls, and runs on for a gap of 1 ns after the pulse ends, all edges at the first index transition. The voltage of every node of the cell's netlist but the supplies and the inputs at the end of that gap is held through the operating point of every run of the case, nominal and Monte Carlo, and let go 6 ps into the transient. A conditioning run that does not end in the case's state stops the job. The gap comes from `reports/conditioning.md`, which searches setup and hold at the corners and the centre of the constraint index from the DC start and from gaps of 1, 3 and 10 ns; the 1 ns gap gives the latest value at every point. `reports/conditioning-draws.md` searches 40 Monte Carlo draws both from the nominal start voltages and from a conditioning run with each draw's own mismatch. 39 of them move by 0.4 ps or less, but one slow-data hold moves by 1.55 ps, more than the sample tolerance of 1 ps, so that item stands on the pending list.

Each output is measured with the other outputs at the first load of the index (1 fF), because a timer looks a pin's delay up from that pin's load alone. The Monte Carlo runs load all outputs of a case alike, so that one run measures them all, and their mean shift is taken against a nominal run loaded the same way. `reports/loads.md` shows, on the same draws, that this loading changes no output's sigma by 3 % or more.

Sigma comes from 100 Monte Carlo samples of the corner's mismatch section (`mos_tt_mismatch`), with a fresh mismatch draw for every measured point. The delay and transition sigma grid is 5 by 5 points of the refined index, the setup and hold grid 3 by 3. Each point's sample variance is weighted by the inverse of its sampling variance, 2 sigma^4/(n - 1) by normal theory, plus (k - 3) sigma^4/n where the point's sample kurtosis k departs from 3 by more than twice its normal-theory standard error sqrt(24/n), since a heavy tail spreads the sample variance wider. The variance of delay, setup and hold tables is fitted with a full quadratic in the two transitions, or transition and load. The variance of a transition table is fitted with the slope form, (dT/dl)^2 (a + b l + c l^2) + d (t dT/dt)^2, whose slopes are those of the nominal transition table T itself: the driver's mismatch moves the part of the output ramp that the load sets, in proportion to the load and the cell's own capacitance, and the gain's mismatch the part that the input ramp t sets. A fit is accepted below the chi-square point of level 0.001 divided by the number of fits in the run, and only while its variance is positive at every point of the index. A rejected delay, setup or hold fit takes its table out of the library. A rejected transition fit leaves the table point by point, its variance interpolated bilinearly between the grid points, and seed set B takes the form that seed set A took, so that the seed check holds one form to both. Each cell report lists the chi-square of every form tried on every table: for transition tables the design's three (relative sigma in log axes, variance in log axes, the delay form on the relative sigma), for setup and hold tables the three-term form a + b x^2 + c y^2. `bin/prodera forms` gathers them for both seed sets of sg13g2_inv_1, sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dlhrq_1 in `reports/typ_1p20V_25C/sigma-forms.md`, with the predicted chance of a false seed-check fail of each setup and hold form on 3 by 3 and 4 by 4 grids. The slope form is accepted on every transition table of the flip-flops and the latch in both seed sets; the design's three forms are each rejected on some of them. It is rejected on the combinational tables whose output follows a slow input (sg13g2_inv_1 fall, chi-square 168.3 against 55.4, and in seed set B rise, 58.6; sg13g2_slgcp_1 fall, 88.1 against 58.8), which stay point by point. No setup and hold form brings the predicted chance under 2 %, not even on the design's 4 by 4 grid, so the full quadratic on 3 by 3 points stays (`prodera-plan:fit/constraint-grid`).

A new form is adopted only after 1,000 direct samples at a point off the sigma grid agree with it within 20 % or 0.5 ps, since a chi-square at the grid points cannot tell apart two forms that both pass through them. `make offgrid` runs them (each sample from its own seed, from base 90000001, which no seed set shares) and writes `reports/typ_1p20V_25C/offgrid-sigma.md`; it fails while a table that misses does not stand in `signoff/pending` as `prodera-plan:offgrid/CELL/ARC/TABLE`, and the Liberty writer leaves out the sigma of every table listed so. At 0.6408 ns, 0.0648 pF of sg13g2_dfrbp_1 the slope form lies within 1.1 % of the direct sigma of both transition tables and the delay form within 10.7 % of both delay tables. At 1.5741 ns, 0.144 pF of sg13g2_inv_1 the slope form of rise_transition is 21.8 % high and the point-by-point fall_transition 187 % high (11.911 against 4.150 ps): interpolated across the turn of the output ramp, the variance takes the larger sigma of the points past it. The clock gate's point-by-point fall_transition held at its point (-3.4 %).

## How the tables are proved

Seed set A writes the library, and seed set B (100 samples from seed base 50000001, so that no seed is shared) is its second run. The seed check holds every entry of each compared `ocv_sigma` table of seed set A to seed set B's fitted value, within 20 % of seed set B's value or 0.5 ps, whichever is larger, and prints for each table its worst entry, the ratio there and the predicted chance that a correct table fails. That chance is taken at the points of the sigma grid from the standard errors of both fits; it is an upper bound for a fitted table and about one half for a table taken point by point, so that such a table that misses is as likely a chance event as a wrong one. A table that misses is written without its `ocv_sigma` group, its nominal table and mean shift standing, and the check fails unless it stands in `signoff/pending` as `prodera-plan:seed/CELL/ARC/TABLE`. The Liberty writer leaves out the sigma of every table on that list, in every build. The design asks that a correct table fail the check with a chance of at most 2 %, so a table that passes with a predicted chance over 2 % must stand in `signoff/pending` as `prodera-plan:chance/CELL/ARC/TABLE` with its chance, and the check fails until it does; its sigma is written. Each report also prints the sum of the chances over its tables, the expected number of false misses (0.67 for the 12 tables of sg13g2_dfrbp_1 at commit 3fda059, 2.73 before the slope form). Every transition table with the slope form predicts 0.0 %; the two point-by-point transition tables (49.9 and 54.1 %), every constraint table checked so far (full quadratic on 3 by 3 points, 13.3 to 17.2 %) and eight delay tables of the release cells (2.2 to 5.0 %) lie over 2 %.

Seed set B is not part of `make check`. Before a release, `make seed-check` runs it on every table of every cell and corner built and writes `reports/CORNER/CELL.seed.md`, which is committed with the library; the writer refuses a cell that has no such report. Between releases, the `rebuilt` check of `make check` holds every figure of the CI sample's library, sigma included, within 1 % or 0.5 ps of the committed library, whose tables passed the seed check or stand in `signoff/pending`. Seed set B costs as much as seed set A a point, and `make check` has to fit 60 minutes on two cores. The checks run where this table says:

| check | `make check` (CI) | release |
|---|---|---|
| unit tests (`tests/all.tcl`) | yes | |
| seed set B on every sigma table | no | `make seed-check`, every cell and corner |
| committed library rebuilt within 1 % or 0.5 ps (`rebuilt` of `signoff/prodera-ci.toml`) | the CI sample | |
| midpoints of the committed constraint index | the listed ones | the rest at `make release`, all at `make refine` |
| setup and hold at three off-grid points held to direct searches (the gate) | sg13g2_dfrbp_1 | every release cell at `make release`, records under `reports/` |
| sample searches held to full searches (8 draws, and the sigma of 10) | sg13g2_dfrbp_1 | |
| hand checks of a sample sigma and a pin capacitance | yes | |
| 1,000 direct samples at points off the sigma grid (`make offgrid`) | no, about 3 minutes of one core | when a form changes, report committed |
| CLK to Q sigma bench, 300 samples of `signoff`'s own | yes | yes |
| D setup sigma bench, 100 samples of `signoff`'s own | no, about 7.5 minutes on two cores | `signoff/prodera.toml` |
| `signoff` models checks (liberty, reference, arcs, logic) | the CI sample | every cell in `signoff/prodera.toml` |

A single constraint point's 100-sample sigma has a 7.1 % standard error, so a check of a few points alone would fail a correct table too often. Constraint sigma is covered in CI instead by the comparison of the sample search with the full one and by the committed library that the `rebuilt` check holds.

The release cells are built the same way. Seed set B of the setup and hold tables of sg13g2_dfrbp_2 and sg13g2_dlhrq_1 was run with the job code of commit e0d78eb, and that of sg13g2_slgcp_1 with the job code of commit 267f6cf, each against seed set A of commit ad9f35c. Their seed checks of every table (`reports/typ_1p20V_25C/CELL.seed.md`) missed the same two rise_constraint tables as sg13g2_dfrbp_1 on sg13g2_dfrbp_2; all four setup and hold tables of sg13g2_dlhrq_1, two past the bound and two that seed set B could not give, since 3 of its draws at the slowest data and fastest clock transition ended without a value, the search's bracket still wider than the sample tolerance after its 16 evaluations; and three of the eight of sg13g2_slgcp_1 (GATE hold_rising rise_constraint, SCE setup_rising rise_constraint and SCE hold_rising fall_constraint, ratios 1.242, 0.782 and 1.251). Each stands in `signoff/pending` and is written without its sigma. Seed set B of the setup and hold tables of sg13g2_sdfbbp_1, which is not in the release library, is not run yet. `make release` holds every release cell's setup and hold to direct searches at the three off-grid points of the CI sample's gate and fails on a miss, writing each record to `reports/CORNER/CELL.gate.txt` to be committed with the library. It then fails while a corner that `signoff/prodera.toml` declares has no library, and runs `signoff/prodera.toml`. The release library is not rebuilt in CI, so its cells' gate belongs to the release that writes it. `make release-report` runs the models checks of that configuration and keeps their log in `reports/release-CORNER.txt`.

`signoff` runs two independent Monte Carlo benches on the kit's mismatch section with its own seeds, each starting sg13g2_dfrbp_1 from a clocked cycle in the run itself. Both sit off the sigma grids, where a fit's error of form would show: each at the index entries halfway between the centre of its sigma grid and the next grid entry on either axis. CLK to Q rise at 0.6408 ns, 0.0648 pF, 300 samples, runs in `make check`; D setup rise on the setup and hold grid of the first pair, 100 samples, each searched by bisection with the project's criterion, runs in the release configuration `signoff/prodera.toml`, since it took about 7.5 minutes on two cores against the 5 that CI allows it. While the setup_rising rise_constraint sigma stands left out by the seed check, `make benches` writes the CI configuration and fails before the release one for want of the setup bench's bound, and `signoff/prodera.toml` keeps that bench at the centre of its grid with the bounds written before (`prodera-plan:check/setup-bench`). Each sample sigma must lie within 20 % or 0.5 ps of the written sigma there. `make benches` writes both decks under `benches/` and both sign-off configurations with their bounds from the written library.

`make check` also recomputes two figures that `signoff` does not simulate again, each by a calculation of its own that does not go through the model or the Liberty writer (the hand checks). The sample sigma of sg13g2_dfrbp_1 CLK to Q, rise and fall, at the first point of the sigma grid is recomputed by awk from the raw results lines; it must equal the model's within one part in a million, and the written sigma must lie within 20 % of it, which the other edge's sigma (2.0 ps against 3.9 ps for the rise there, in the run of `make check` at commit 2bf77c6) or a factor of 2 would not. The pin capacitance of sg13g2_inv_1 A must lie between half and all of the gate capacitance of its two transistors computed from their sizes, the kit's oxide thickness and overlap length.

Results are cached in `build/cache/`, keyed by the SHA-256 of the deck, every file that ngspice opens for it, the kit's OSDI binaries, `PDK_ROOT`, the output of `ngspice -v`, the cell description `cells/CELL.tcl`, any committed index of the cell under `cells/index/`, the job's own arguments and the code of the `prodera::char` package with every prodera package it requires, so that a change to the kit, the cell or the code runs again. The control commands of a job (levels, histories, edges, criteria, searches) come from the cell description and the code, not from the deck, which is why the deck alone is not enough.

Every job also writes `cost.txt` in its run folder and stores it in the cache: its transient runs, their simulated ns, its transient Newton iterations (ngspice's `rusage traniter`, read before and after every transient, since `reset` and `mc_source` restart the counter), its wall time and the time of the fixed calibration deck `decks/calibration.sp`, which the job runs at its start. Budgets are set in runs, simulated ns and iterations, because the same deck ran in 0.075 s or 0.125 s back to back on one pinned core; a wall time is read only against the calibration time of the same job. `bin/prodera budget` writes these figures for each job kind to `reports/budget.md`. In the build of the CI sample at commit ad9f35c (`make -j8 ci-sample` from an empty cache) one Monte Carlo sample of sg13g2_dfrbp_1 took 216 runs, 513 simulated ns and 186,556 transient iterations, against 240 runs, 671 ns and 229,160 iterations in the review run of commit 6a2df55 and a budget of 470 ns and 160,000 iterations, and a constraint draw took 9.22 runs against a budget of 8 (8.98 for the draws that start at a predicted threshold, 11.4 for the calibration draws). Both budgets stand in `signoff/pending` with what costs them.

`make check` from an empty cache, pinned to two cores (`taskset -c 0,1`) on an otherwise idle machine, took 35:24 at commit a68783e against the specification's 60 minutes, with a peak of 1.76 GiB summed over its processes. Run as `make check TIMED="/usr/bin/time -a -o FILE -f '%e %C'"`, make puts the timer before every recipe command, and `bin/prodera budget` sums the times into the parts of `make check` (`reports/budget.md`, whose logs are `reports/make-check-time.txt`, `reports/make-check-memory.txt` and `reports/make-check-times.txt`):

| part | job-minutes at commit a68783e | the design's estimate |
|---|---|---|
| sg13g2_dfrbp_1 seed set A | 55.1 | 80 |
| sg13g2_inv_1, both nominal delay tables and the conditioning runs | 3.7 | 10 |
| nominal constraint tables of sg13g2_dfrbp_1 at the committed index, the listed midpoints checked | 7.5 (budget 20) | 20 |
| off-grid gate, search comparison, hand checks, unit tests | 1.2 | 10 |
| `signoff run` with the 300-sample bench | 1.2 | 5 |
| fit, Liberty file and merge of sg13g2_dfrbp_1 | 0.0 | |
| total | 68.6 | 125 |

Before, every build repeated the refinement of the constraint index (65.1 job-minutes at commit 7bd70ba) and seed set B of the delay points (34.4 job-minutes at commit 20e9ab5).

The checks that read lists fail on an empty or missing one: the seed check fails when a model has no table, when a compared table is missing on either side, when nothing is compared or when a result has no chance, the Liberty writer refuses a cell with no timing group, a cell without a committed seed check report is not written, and a row of `signoff/pending` needs its reason on the same line as its key.

## Layout

| path | contents |
|---|---|
| `bin/prodera` | command line |
| `lib/prodera/` | Tcl packages: kit, deck, ngspice, cache, stats, fit, table, search, measure, char, model, liberty, draws, proof, lookup, seed, bench |
| `benches/` | the independent sigma benches, generated by `make benches` |
| `cells/` | one description a cell: ports, function, storage nodes, stimulus cases and arcs |
| `decks/cell.sp` | the ngspice deck template |
| `signoff/` | sign-off configuration, the locked limits files and the pending list |
| `liberty/` | committed Liberty sample, generated by `make` |
| `reports/` | committed short reports, each naming its generator |
| `doc/design_review.rst` | the design review table |
| `tests/` | tcltest files, `tests/cases/` for inputs written here |
