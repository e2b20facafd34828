# prodera method

prodera is driven by make. Every recipe runs `bin/prodera` on one cell and one corner and, for Monte Carlo, on one seed set and one range of samples. Each job is one ngspice session with one thread in its own run folder `build/run/JOB/`, and `make -j N` runs N of them side by side. A cell is built in this order: nominal conditioning runs for the start state, nominal delay and transition tables on a refined index with the pin capacitances, nominal setup and hold at the committed constraint index, 100 Monte Carlo samples of seed set A, the variance and mean-shift fits, and the Liberty writer. The writer reads the model of seed set A, the committed seed check report and `signoff/pending`. The cells of a library are then merged under one header.

Results leave ngspice only as `name = value` lines, echoed after each measurement. A missing or unparsable value fails that point, and no value is ever substituted.

## Measurement definitions

Thresholds, units and operating conditions are read from the header of the kit's Liberty file of the same corner and written back unchanged. Delays are taken at 50 % of the supply and transitions from 20 to 80 %, time is in ns and capacitance in pF. The kit's files have no `voltage_map`, so prodera writes `voltage_map (VDD, ...)` from its own corner table. Every input source is a straight ramp whose 20 to 80 % time equals the table's transition.

| quantity | definition |
|---|---|
| delay | input crossing 50 % to output crossing 50 % |
| transition | output 20 to 80 % (or 80 to 20 %) time |
| setup | least signed data-to-clock separation at which the new value is captured and the clock-to-output delay exceeds its value at a 2 ns separation by no more than 10 % |
| hold | least separation after the clock edge at which the old value survives, the clock-to-output delay exceeds its value at a 2 ns separation by no more than 10 %, and the output strays by no more than 10 % of the supply once it has settled |
| latch setup | against the closing edge of the enable (sg13g2_dlhrq_1: GATE falling), Q crosses 50 % toward the new value no later than 1.1 times its data-to-output delay at a 2 ns separation, counted from the data edge, and still lies within 10 % of the supply of the new value's rail 1 ns after GATE falls |
| latch hold | against the same edge, Q (which shows the stored value) strays from its rail by no more than 10 % of the supply |
| clock gate, enabled | against the rising clock (sg13g2_slgcp_1: GATE and SCE against CLK), the gated clock crosses 50 % no later than 1.1 times its delay at a 2 ns separation and stays at or above 90 % of the supply from its first crossing of 90 % until the clock starts to fall |
| clock gate, disabled | the gated clock stays at or below 10 % of the supply from the start of the clock's rise to the start of its fall, with no reference run |
| pin capacitance | charge drawn through the pin's source at the first transition and load of the index, over the supply, rise and fall apart; `capacitance` is their mean. The charge is integrated from the start of the ramp until 0.5 ns plus half the ramp's length after its end, so that charge drawn after the input has settled is counted. The other inputs are held at the `levels`, and the storage nodes start in the `state`, that the cell description gives in the pin and edge's one `capacitance` case, so the written value holds for that state only |
| sigma | standard deviation over the Monte Carlo samples, n - 1 in the denominator |

The delay bound in setup and hold keeps a search out of near-metastable captures. A review run of the specification's hold definition, which has no such bound, found holds 18 to 62 ps lower. A clock-gate run simulates the whole high phase. The clock stays at its rail for 0.5 ns between its ramps and the run lasts until the clock starts to fall, so a gated pulse cut short in the high phase fails (`reports/clock-gate-pulse.md` shows where that rule moves the hold).

Every setup and hold value is the least passing separation that a search tried, with a failing one at most the search tolerance below it. The tolerance is 0.5 ps for nominal searches and 1 ps in a Monte Carlo sample, so a value never lies on the failing side. A search estimates the zero of its margin (the time left to 1.1 times the reference delay) and aims each probe either half a tolerance below the estimate, where it should fail, or a tenth of a tolerance above it, where it should pass and close the bracket. The latch hold and both clock-gate criteria give the search no margin, because the output either barely moves or flips whole and the gated clock's delay does not move while the enable settles. Their searches stride out and bisect.

## The index

The delay index starts from the kit's seven transitions and seven loads. Points are added until bilinear interpolation at every interval midpoint and cell centre agrees with a direct run within 2.5 % or 1 ps. Setup and hold start from the kit's four-point constraint index with 0.0966, 0.174 and 0.3294 ns added on both axes, and are refined by the same rule.

The constraint refinement checks a midpoint by two probes, at the interpolated value plus and minus the refinement bound. A pass at the upper probe and a fail at the lower one prove the midpoint within the bound, and only a midpoint that does not straddle gets a full search. The refinement of each setup and hold pair runs in ten stages (the grid points or the midpoint checks of one round each), each stage in two jobs, so that no job runs long.

### The committed constraint index

`make refine` writes the refined index of each cell and corner with its grid values to `cells/index/CELL.CORNER.tcl`. That file is committed and is an input of every other build. A grid point's committed value is the least passing separation that the refinement found, so the limit lies within one nominal tolerance below it. Every other build probes the committed value, which must pass, and the value one tolerance below, which must fail, and these two runs give the committed value back. Where they do not, a full search goes on from both probes, and the point counts as a full search in the results (`constraint.full`).

The midpoints are then checked by their two probes against the new grid, each with a reference run of its own, so a midpoint costs five runs. A reference interpolated from the grid would save one run, but bilinear interpolation puts it up to 1.7 ps off the direct run (230 of the 385 midpoints of pair 0 of sg13g2_dfrbp_1 more than 0.1 ps off). Near a slow-data hold, where the margin moves only 0.12 ps a ps of separation, that moves the limit by about nine times as much. `make check` checks a fixed list, which is every midpoint in the first or the last interval of either axis and one in four of the others, in order of data and clock transition (163 of the 385 midpoints of a 12 by 12 index). `make release` checks the rest, and `make refine` checks them all.

A midpoint that does not straddle its two probes gets a full search, because the bound of the two probes is taken from the estimate and is a little tighter than the midpoint rule on the direct value. For example, sg13g2_dfrbp_1 hold_rising fall_constraint at 1.0763 and 2.5074 ns lies 1.241 ps below the grid's estimate, right at the probes' bound, so its lower probe passes, while the rule allows 1.303 ps. A direct value outside the midpoint rule by more than the nominal search tolerance stops the build with the midpoint's name and asks for `make refine`, since the cell or the code no longer matches the committed index. The tolerance is added because two searches of one point may return values up to a tolerance apart and the refinement judged its own searches. Without it, nine midpoints that the refinement had passed at the edge of the rule (eight of sg13g2_dlhrq_1, one of sg13g2_slgcp_1) stopped the build less than 0.01 ps outside it, each searched value lying exactly at its lower probe. Each pair is measured in two grid jobs, two midpoint jobs and a job that gathers them.

The committed indexes of sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhrq_1 and sg13g2_slgcp_1 at typ_1p20V_25C were refined by `make` with the code of commit 25fa07c, whose refinement jobs are those of `make refine` under their earlier name, and written by `bin/prodera index` at commit 529554e. `make refine` of sg13g2_dfrbp_2, sg13g2_dlhrq_1 and sg13g2_slgcp_1 with the job code of commit 2e4d2a4 gave their indexes back equal in every value, and `bin/prodera index` wrote them again at that commit. They are the indexes of the committed libraries. A build of all four with the code of commit 294caa9, every midpoint checked, gave back every grid value of sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dlhrq_1 from its two probes. Eight grid values of sg13g2_slgcp_1 went to a full search, which found each 0.5 ps below its committed value, because the clock gate's criterion is not monotonic that close to its limit. At GATE setup_rising rise, 0.0576 and 0.88968 ns, the refinement's probe at 75.85 ps failed, while the build's probe at 75.76 ps passes. Of the 9,046 quantity checks at midpoints, 13 did not straddle their two probes and were searched in full (one of sg13g2_dfrbp_1, one of sg13g2_dfrbp_2, nine of sg13g2_dlhrq_1, two of sg13g2_slgcp_1), and every one met the midpoint rule within the search tolerance.

## Start state

A flip-flop in a design is clocked every cycle, and its floating stack nodes carry the charge that the last clock edge left. net9 of sg13g2_dfrbp_1 sits near -0.2 V after a clock edge, while an operating point with only the storage nodes held puts it near +0.05 V. Every run of a sequential cell therefore starts from the state of a clocked cell.

A nominal conditioning run, one a case and corner, pulses the clock for 0.5 ns with the case's old data (`history` in the cell description). It switches the inputs to the case's start levels 0.2 ns after the clock falls and runs on for a gap of 1 ns after the pulse ends, all edges at the first index transition. The voltage of every node of the cell's netlist except the supplies and the inputs at the end of that gap is held through the operating point of every run of the case, nominal and Monte Carlo, and let go 6 ps into the transient. A conditioning run that does not end in the case's state stops the job.

The gap comes from `reports/conditioning.md`, which searches setup and hold at the corners and the centre of the constraint index from the DC start and from gaps of 1, 3 and 10 ns. The 1 ns gap gives the latest value at every point. `reports/conditioning-draws.md` searches 40 Monte Carlo draws both from the nominal start voltages and from a conditioning run with each draw's own mismatch. In the run of `make studies` at commit 4d10186, 38 of them move by 0.882 ps or less, but two slow-data holds move by 1.355 and 1.091 ps, more than the sample tolerance of 1 ps, so `prodera-plan:check/draw-conditioning` stands on the pending list. Conditioning every draw would add two runs to each setup and hold draw and one to each delay point.

## Output loads

Each output is measured with the other outputs at the first load of the index (1 fF), because a timer looks a pin's delay up from that pin's load alone. The Monte Carlo runs load all outputs of a case alike, so that one run measures them all, and their mean shift is taken against a nominal run loaded the same way. `reports/loads.md` draws samples 0 to 99 of seed set A again at two points of the sigma grid of sg13g2_dfrbp_1 and measures them both ways. No output's sigma changes by 3 % or more there (0.37 % at most).

## Monte Carlo engine

Sigma comes from 100 Monte Carlo samples of the corner's mismatch section (`mos_tt` with `mos_tt_mismatch` at the typical corner), with a fresh mismatch draw for every measured point. A point of sample k draws from its own seed, base + 1000 k plus the point's number, so the split of a seed set into jobs of five samples does not change any result. Seed set A (base 1) writes the library. Seed set B (base 50000001) is its second run, and the direct runs of `make offgrid` start from base 90000001, so no seed is shared. The delay and transition sigma grid is 5 by 5 points of the refined index, and the setup and hold grid is 3 by 3.

### Constraint draws

A Monte Carlo draw of a setup and hold pair is one reference run at a 2 ns separation and the two searches that share it. The reference run of a flip-flop also records when every node of the cell first crosses 50 % after the start of the data ramp and after the start of the clock ramp.

Samples 10 to 19 of seed set A are the calibration samples. Their searches start at the nominal threshold, and they run before the other jobs. Every other draw of the point, in seed set A or B, starts at a threshold predicted from its own crossings. The prediction is a least-squares fit of the calibration draws' threshold shifts to one crossing, or to one crossing after the data edge and one after the clock edge, whichever model has the least leave-one-out residual (the mean shift alone is a model too). The first probe goes to the predicted threshold, and a probe without a margin strides by twice the residual. Later probes are placed by the nominal margin slope and by the shape of the nominal margin, taken as shifted by the draw. A search still ends only on a passing and a failing probe at most the sample tolerance apart, or without a value after 16 evaluations. The prediction places probes only, so a poor one costs runs and never changes a value.

### Transient windows

Every run ends once its verdict is decided:

| run | ends |
|---|---|
| setup probe | 0.1 ns after the clock's 50 % point plus 1.1 times the reference delay |
| hold probe | 0.1 ns after the later of that time and the end of the data ramp |
| reference run of a draw | 0.1 ns after the clock's 50 % point plus 1.43 times the point's nominal reference delay |

The held nodes of a conditioned cell are driven through the operating point by one shared gate. `tests/replay.test` runs 54 recorded runs of sg13g2_dfrbp_1 again (delay runs, reference runs, and the last passing and failing probes of setup and hold searches at five constraint points). It fails unless every verdict is the same and every crossing moves by less than 0.01 ps. The record, `tests/cases/replay.txt`, was written by `tests/cases/replay_record.tcl` with the code of commit 83dba71, before the windows and the shared gate.

## Sigma and mean-shift fits

Each point's sample variance is weighted by the inverse of its sampling variance. By normal theory that is 2 sigma^4/(n - 1), and (k - 3) sigma^4/n is added where the point's sample kurtosis k departs from 3 by more than twice its normal-theory standard error sqrt(24/n), because a heavy tail spreads the sample variance wider.

| table | variance form |
|---|---|
| delay (cell_rise, cell_fall) | full quadratic in input transition and load |
| setup and hold | full quadratic in the two transitions |
| transition | slope form (dT/dl)^2 (a + b l + c l^2) + d (t dT/dt)^2, point by point where it is rejected |

The slopes of the slope form are those of the nominal transition table T itself. The driver's mismatch moves the part of the output ramp that the load l sets, in proportion to the load and the cell's own capacitance, and the gain's mismatch moves the part that the input ramp t sets.

A fit is accepted below the chi-square point of level 0.001/F, where F is the number of fits in the run, and only while its variance is positive at every point of the index. The cells of a build set F, so a cell built alone and the same cell built with others are judged at different levels. A rejected delay, setup or hold fit takes the table's Monte Carlo groups out, and the table gets the verdict fit failed. A sample without a value at a grid point does the same with the verdict no value. `bin/prodera fit` fails and writes no model file while such a table's key does not stand in `signoff/pending` (see the verification document). A rejected transition fit leaves the table point by point, its variance interpolated bilinearly between the grid points. Seed set B takes the form that seed set A took, so that the seed check holds one form to both.

Each cell report also lists the chi-square of the other forms tried. For transition tables these are the design's three (relative sigma in log axes, variance in log axes, the delay form on the relative sigma), and for setup and hold tables the three-term form a + b x^2 + c y^2. `bin/prodera forms` gathers them for both seed sets of sg13g2_inv_1, sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dlhrq_1 in `reports/typ_1p20V_25C/sigma-forms.md`, with the chance of a false seed-check fail of each setup and hold form on 3 by 3 and 4 by 4 grids as the product over the grid points, which the seed check now simulates instead (see the verification document). The slope form is accepted on every transition table of the flip-flops and the latch in both seed sets, while the design's three forms are each rejected on some of them. The slope form is rejected on the combinational tables whose output follows a slow input (sg13g2_inv_1 fall, chi-square 168.3 against 55.4, and in seed set B rise, 58.6; sg13g2_slgcp_1 fall, 88.1 against 58.8), which stay point by point (`prodera-plan:fit/transition`). No setup and hold form brings that product under 2 %, not even on a 4 by 4 grid, so the full quadratic on 3 by 3 points stays (`prodera-plan:fit/constraint-grid`). A new form is adopted only after the direct runs of `make offgrid` agree with it.

The mean shift at each grid point is the Monte Carlo mean less the nominal run loaded as the samples were. It is fitted with the full quadratic in both axes of every table kind, each point weighted by n/s^2, the inverse variance of its sample mean, and no acceptance level is applied. The fitted shift and sigma are evaluated at every entry of the table's full index and written as `ocv_mean_shift_*` and `ocv_sigma_*` (`sigma_type : early_and_late`) on the nominal table's template.

## Cache

Results are cached in `build/cache/`, keyed by the SHA-256 of these parts:

- the rendered deck and every file that ngspice opens for it, nested `.lib` and `.include` files too
- the start-up file of the run folder and the kit's OSDI binaries that it loads
- `PDK_ROOT` and the output of `ngspice -v`
- the cell description `cells/CELL.tcl` and any committed index of the cell under `cells/index/`
- the kit's Liberty file of the corner, whose thresholds, slew derate and first index entries shape every measurement
- the job's own arguments
- the code of the `prodera::char` package with every prodera package it requires

The control commands of a job (levels, histories, edges, criteria, searches) come from the cell description and the code, not from the deck, which is why the deck alone is not enough. A refinement job writes the committed index and does not read it, so its key leaves the index out. A hit copies the stored results and runs nothing. A job that dies leaves no cache entry.

## Provenance of generated files

Every generated file names the commit of the code that wrote it, which is `bin/`, `lib/`, `decks/` and `cells/*.tcl`. It marks itself as written from a changed tree only when that code, or an input it read, differs from the commit. Its own outputs never mark it, so writing a model and then its seed report in one tree leaves the report clean. No committed file names a path that exists on one machine only. `tests/provenance.test` scans `reports/`, `liberty/`, `cells/` and `doc/` for both.

## Costs and budgets

Every job writes `cost.txt` in its run folder and stores it in the cache. It holds the job's transient runs, their simulated ns, its transient Newton iterations (ngspice's `rusage traniter`, read before and after every transient, since `reset` and `mc_source` restart the counter), its wall time and the time of the fixed calibration deck `decks/calibration.sp`, which the job runs at its start. Budgets are set in runs, simulated ns and iterations, because the same deck ran in 0.075 s or 0.125 s back to back on one pinned core. A wall time is read only against the calibration time of the same job.

`make budget` measures `make check` from an empty cache. Run it pinned to two cores on an otherwise idle machine (`taskset -c 0,1 make budget`). It puts a timer before every recipe command, samples the resident memory summed over all processes, and writes `reports/budget.md` with its three logs `reports/make-check-time.txt`, `reports/make-check-memory.txt` and `reports/make-check-times.txt`.

The committed `reports/budget.md` holds the run of `make budget` at commit 74984f9 on two cores from an empty cache, in which `make check` took 42:02 against the specification's 60 minutes, with a peak of 1.77 GiB summed over its processes. The machine ran the calibration deck in 0.385 s there, against 0.305 to 0.335 s in the run of commit a68783e that took 35:24, so the same work ran about 15 % slower. Its parts:

| part | job-minutes at commit 74984f9 | the design's estimate |
|---|---|---|
| sg13g2_dfrbp_1 seed set A | 61.7 | 80 |
| sg13g2_inv_1, both nominal delay tables and the conditioning runs | 4.2 | 10 |
| nominal constraint tables of sg13g2_dfrbp_1 at the committed index, the listed midpoints checked | 8.5 (budget 20) | 20 |
| off-grid gate, search comparison, hand checks, unit tests | 3.7 | 10 |
| `signoff run` with the 300-sample bench | 1.3 | 5 |
| fit, Liberty file and merge of sg13g2_dfrbp_1 | 0.0 | |
| total | 79.4 | 125 |

The unit tests grew from 0.6 to about 3 job-minutes, most of it the two simulated-chance tests of `tests/seed.test`, which each run 2,000 trials and one of them 2,000 synthetic sample sets through the fit and the check.

Two budgets are not met and stand in `signoff/pending`. In the build of the CI sample at commit ad9f35c (`make -j8 ci-sample` from an empty cache), and again in the runs of `make check` at commits a68783e and 74984f9, one Monte Carlo sample of sg13g2_dfrbp_1 took 216 runs, 513 simulated ns and 186,556 transient iterations against a budget of 470 ns and 160,000 iterations (`prodera-plan:budget/sample`). The review run of commit 6a2df55 had taken 240 runs, 671 ns and 229,160 iterations. A constraint draw took 9.22 runs against a budget of 8, 8.98 for the draws that start at a predicted threshold and 11.4 for the calibration draws (`prodera-plan:budget/draw`). Before the committed index, every build repeated the refinement of the constraint index (65.1 job-minutes at commit 7bd70ba) and seed set B of the delay points (34.4 job-minutes at commit 20e9ab5).

## Commands

You can call each step of the Makefile yourself:

| command | does |
|---|---|
| `bin/prodera kit` | prints the kit folder, the corner table and the mismatch parameters with their values |
| `bin/prodera nominal conditioning CELL CORNER` | the start voltages of every case of a sequential cell |
| `bin/prodera nominal delay CELL CORNER` | nominal delay and transition tables on a refined index, and pin capacitances |
| `bin/prodera nominal constraint CELL CORNER PAIR [PART SLICE]` | nominal setup and hold of one pair at its committed index, or one slice of one part (`grid`, `midpoints` or `rest`) |
| `bin/prodera refine constraint CELL CORNER PAIR [STAGE SLICE]` | the refinement of a pair's constraint index, or one slice of one stage |
| `bin/prodera index CORNER CELL` | writes `cells/index/CELL.CORNER.tcl` from the refinement of every pair |
| `bin/prodera sample CELL CORNER SET FIRST COUNT [KINDS]` | Monte Carlo samples of seed set A or B |
| `bin/prodera fit CELL CORNER SET KINDS RUNCELLS...` | sample statistics, variance and mean-shift fits and the cell report |
| `bin/prodera seed-check CORNER CELL KINDS` | seed set A's sigma held to seed set B, on the delay tables or on all tables |
| `bin/prodera liberty CELL CORNER` | the single-cell Liberty file |
| `bin/prodera merge CORNER CELL...`, `bin/prodera merge-release CORNER CELL...` | the CI sample's library and the release library |
| `bin/prodera gate CORNER CELL LIBERTY [RECORD]` | the off-grid constraint gate |
| `bin/prodera offgrid CORNER CELL CASE TRANSITION LOAD` | 1,000 direct samples at one point off the sigma grid |
| `bin/prodera draws report CORNER CELL`, `bin/prodera draws check CORNER CELL` | the search comparison, in full or as in `make check` |
| `bin/prodera hand CORNER LIBERTY` | the hand checks |
| `bin/prodera benches CORNER` | the sigma benches and the sign-off configurations (`make benches`) |
| `bin/prodera corners CONFIG` | fails while a corner that a sign-off configuration declares has no library |
| `bin/prodera forms CORNER CELL...` | `reports/CORNER/sigma-forms.md` |
| `bin/prodera study CORNER CELL...` | the time-step convergence study in `reports/convergence.md` |
| `bin/prodera starts`, `loads`, `pulse`, `draw-starts` (each `CORNER CELL`) | the studies in `reports/conditioning.md`, `reports/loads.md`, `reports/clock-gate-pulse.md` and `reports/conditioning-draws.md` (`make studies`) |
| `bin/prodera watch FILE COMMAND...` | runs a command and writes the peak of resident memory summed over its processes |
| `bin/prodera budget CORNER TIMELOG MEMLOG TIMES RUNS CELL...` | `reports/budget.md` (`make budget`) |

## Layout

| path | contents |
|---|---|
| `bin/prodera` | command line |
| `lib/prodera/` | Tcl packages |
| `cells/` | one description a cell (ports, function, storage nodes, stimulus cases and arcs) and the committed indexes under `cells/index/` |
| `decks/` | the ngspice deck template and the calibration deck |
| `benches/` | the independent sigma benches, written by `make benches` |
| `signoff/` | sign-off configurations, the locked limits files and the pending list |
| `liberty/` | the committed libraries |
| `reports/` | committed reports, each naming its generator and commit |
| `tests/` | tcltest files, with inputs under `tests/cases/` |
