# prodera verification

Seed set A writes every `ocv_mean_shift` and `ocv_sigma` table, and each check holds some part of the library against a run that does not share its seeds, its search or its code path. The cheap checks run in `make check` on the CI sample (sg13g2_inv_1 and sg13g2_dfrbp_1). The expensive ones run before a release, and their reports are committed with the library. The Liberty writer trusts only what those committed reports and `signoff/pending` say, so a table that failed a check is either listed with its reason or stops the build.

## Seed check

`make -j8 seed-check` runs seed set B (100 samples from seed base 50000001) on every table of every cell and corner. For each cell it fits seed set B, whose transition tables take the forms that seed set A adopted, runs `bin/prodera seed-check CORNER CELL all`, and copies the report and the sample statistics of both seed sets to `reports/CORNER/`, where you commit them with the library. Two rules hold every entry of the index of each table:

| quantity | seed set A must lie within |
|---|---|
| sigma | 20 % of seed set B's fitted value or 0.5 ps, whichever is larger |
| mean shift | three standard errors of the difference of two sample means, 3 sqrt(sigmaA^2 / nA + sigmaB^2 / nB), with each seed set's fitted sigma at the entry and its sample count |

The report has one row a table. Each row gives the table's pending key in backticks, `prodera-plan:seed/CELL/RELATED-PIN-TYPE[-when-WHEN]/TABLE` (for example `prodera-plan:seed/sg13g2_dfrbp_1/CLK-D-setup_rising/rise_constraint`), and one of these verdicts:

| verdict | meaning |
|---|---|
| pass | every entry of the sigma and of the mean shift lies within its bound |
| past the bound | at least one entry of either lies outside its bound |
| no value | a sample or nominal value is missing, in either seed set |
| fit failed | the variance fit of either seed set was rejected |

The row also gives, for the sigma and for the mean shift, the entries past the bound and the worst entry with both seed sets' values, and the chance that a correct table fails the check. That chance is simulated through the product's own fit and comparison, 2,000 trials a table from a fixed seed. Each trial draws both seed sets' sample variance at every point of the sigma grid from a gamma distribution, whose mean is the mean of the two fitted variances there and whose variance is that of a sample variance of n samples at the point's sample kurtosis k, variance^2 (2 / (n - 1) + (k - 3) / n). It draws each point's sample mean from the normal distribution of a mean of n samples about the mean of the two fitted shifts. It then fits both seed sets as `bin/prodera fit` does and holds every entry of the index to both rules. The chance is printed with its standard error, beside the product over the sigma-grid points of each point's chance to pass the sigma rule. That product leaves out the entries between the grid points, where a fitted surface errs more, and is no bound. The report ends with the sum of the simulated chances, the expected number of false misses of the cell.

The check fails when a table does not pass and its key does not stand in `signoff/pending`, and when a seed row of the pending list belongs to a table that passes. A correct table should fail with a chance of at most 2 %. A table that passes with a simulated chance over 2 % must therefore stand in `signoff/pending` as `prodera-plan:chance/...` with its chance, and the check fails until it does. Its sigma is written. The chances of the committed reports stand in their rows, and the pending list repeats each one over 2 %.

The seed report also names the statistics file of each seed set, `reports/CORNER/CELL.A.stats` and `CELL.B.stats`, with the SHA-256 of its values. `bin/prodera fit` writes these files under `build/char/CORNER/`: for every table the nominal table on its full index and, at each point of its sigma grid, the sample count, the mean shift, the sample variance, the sample kurtosis and the nominal value the shift was taken against, or the reason the table has none. Every fit runs from them, so `bin/prodera refit CELL CORNER SET RUNCELLS...` gives the same model from the committed files without a Monte Carlo run, and so do `make forms` and a seed check run after it. The hash covers the values alone, not the comment lines with the generator and its commit.

## Pending keys

A row of `signoff/pending` is a key followed by its reason on the same line. A key without a reason on its line is refused.

| key | stands for | in the library |
|---|---|---|
| `prodera-plan:seed/CELL/ARC/TABLE` | a table whose seed check verdict is past the bound, no value or fit failed | `ocv_sigma` and `ocv_mean_shift` groups left out |
| `prodera-plan:chance/CELL/ARC/TABLE` | a table that passed with a simulated chance of a false fail over 2 % | written |
| `prodera-plan:offgrid/CELL/ARC/TABLE` | a table whose sigma or mean shift missed a direct run off the sigma grid | `ocv_sigma` and `ocv_mean_shift` groups left out |

ARC reads RELATED-PIN-TYPE, with `-when-WHEN` for an arc that has a `when` condition.

## Liberty writer

`bin/prodera liberty`, `bin/prodera merge` and `bin/prodera merge-release` parse the committed seed report of each cell and corner. The writer fails, naming every fault in one message, in these cases:

- the cell has no committed seed report at that corner
- the report names no statistics file of seed set A or B, or the committed file is missing, or its values differ from those the report checked
- the report has no verdict for a table of the model, or for a table that the model failed
- the report has a row for a table that the model does not hold
- a table's verdict is not pass and its exact key does not stand in `signoff/pending` (the message names the key it expected)
- a seed row of the pending list belongs to a table that passes
- a table failed in the model of seed set A (no value or fit failed) and its key is not listed
- the cell has no timing group

A listed miss, or a table listed under `prodera-plan:offgrid/`, loses its `ocv_sigma` and `ocv_mean_shift` groups. Its nominal table stands, and so do the other tables of the arc. An `ocv_mean_shift` group is never written without its `ocv_sigma` group, nor the reverse. A listed table that failed in the model of seed set A keeps its nominal table without either group. The header comment of the library names each left-out group with the reason from its pending row.

`bin/prodera fit` applies the same rule to the model. It fails and writes no model file when a table fails (no value or fit failed) and its key does not stand in `signoff/pending`.

## Direct runs off the sigma grid

A chi-square at the grid points cannot tell apart two forms that both pass through them, and the seed check fits both seed sets with the same form. `make offgrid` therefore runs 1,000 direct samples at points off the sigma grid, each sample from its own seed starting at base 90000001, and one nominal run at each point with every output at the same load, as the samples are loaded. It writes `reports/typ_1p20V_25C/offgrid-sigma.md` and fails while a table that misses does not stand in `signoff/pending` as `prodera-plan:offgrid/...`. Each table's fitted sigma must lie within 20 % or 0.5 ps of the direct sigma, and its written mean shift within three standard errors of the difference of the two means, 3 sqrt(s^2 / 1000 + sigma^2 / 100), of the direct mean less that nominal value. The standard errors printed for the direct sigma keep the samples' kurtosis, as the fits do.

| cell | point | why there |
|---|---|---|
| sg13g2_dfrbp_1 | CLK to Q and Q_N at 0.6408 ns, 0.0648 pF | the point of the CLK to Q sigma bench |
| sg13g2_inv_1 | A to Y, both edges, at 1.5741 ns, 0.144 pF | the output ramp turns there from following its input to following its load |
| sg13g2_slgcp_1 | CLK to GCLK fall at 1.8852 ns, 0.0038 pF | the same turn, at the second load |

The report names the commit of its run, and each miss stands in `signoff/pending` with its figures.

## Off-grid constraint gate

`bin/prodera gate` holds the written setup and hold to direct nominal searches at three points off the constraint index in both axes (0.03 and 0.04 ns in the first interval, 0.8 and 0.25 ns inside, 2.2 and 2.3 ns in the last interval), setup and hold, rise and fall. Each run of these searches simulates the preceding clock cycle itself instead of starting from held voltages. The interpolated Liberty value must lie within 5 % or 2 ps of the direct value. `make check` runs the gate on sg13g2_dfrbp_1. `make release` runs it on every release cell and writes each record to `reports/CORNER/CELL.gate.txt`, to be committed with the library, since the release library is not rebuilt in CI.

## Search comparison

A faster search is accepted only against the full one. `make draws-report` searches 40 draws of sg13g2_dfrbp_1 (samples 0 to 9 of seed set A, which are not calibration samples, setup and hold at the smallest and the largest transitions) both with the sample search and with a full search at a 0.1 ps tolerance. It writes `reports/draws.md` with every draw's difference and the sigma of each point's 10 draws by either search. The two sigmas of a point must agree within 3 %. In the report of commit 4d83212 they agree within 1.28 %.

`make check` searches 8 of these draws both ways again and fails when a pair differs by more than the sample tolerance. It also searches the 10 draws of hold fall at the smallest transitions both ways and fails unless their two sigmas agree within 3 %. A search that errs toward each draw's deviation keeps every pair within the tolerance and still moves sigma. A planted bias of that kind in `tests/draws.test` moves the 1.870 ps sigma to 2.357 ps.

## Hand checks

`make check` recomputes three figures that `signoff` does not simulate again, each by a calculation of its own that does not go through the model or the Liberty writer.

| check | rule |
|---|---|
| sample sigma of sg13g2_dfrbp_1 CLK to Q, rise and fall, at the first point of the sigma grid | recomputed by awk from the raw results lines, it must equal the model's within one part in a million, and the written sigma must lie within 20 % of it |
| mean shift of sg13g2_dfrbp_1 CLK to Q, rise and fall, at the same point | the mean of the raw sample lines less the nominal value of the shared loading, recomputed by awk, must equal the statistics file's within one part in a million, which a sign error or a factor of 2 would not; the written shift must equal the model's fitted shift to six digits and lie within three standard errors of a mean of the recomputed one |
| pin capacitance of sg13g2_inv_1 A | must lie between half and all of the gate capacitance of its two transistors, computed from their sizes, the kit's oxide thickness and overlap length |

The 20 % rule on sigma catches the other edge's sigma (2.0 ps against 3.9 ps for the rise there, in the run of `make check` at commit 2bf77c6) and a factor of 2.

## Sign-off benches

`signoff` runs two Monte Carlo benches of its own on the kit's mismatch section with its own seeds, each starting sg13g2_dfrbp_1 from a clocked cycle in the run itself. Both sit off the sigma grids, where an error of the fitted form would show, at the index entries halfway between the centre of the sigma grid and the next grid entry on either axis. Each sample sigma must lie within 20 % or 0.5 ps of the written sigma there. `make benches` writes both decks under `benches/` and both sign-off configurations with their bounds from the written library.

| bench | samples | where it runs |
|---|---|---|
| CLK to Q rise at 0.6408 ns, 0.0648 pF | 300 | `make check` and the release |
| D setup rise on the grid of the first setup and hold pair, each sample searched by bisection with the project's criterion | 100 | `signoff/prodera.toml`, since it took about 7.5 minutes on two cores against the 5 that CI allows it |

While the setup_rising rise_constraint sigma of sg13g2_dfrbp_1 is left out, `make benches` writes the CI configuration and fails before the release one for want of the setup bench's bound. `signoff/prodera.toml` keeps that bench at the centre of its grid with the bounds written from the library of commit 7262a87 (`prodera-plan:check/setup-bench`).

## The `rebuilt` check

Seed set B costs as much as seed set A a point, and `make check` has to fit 60 minutes on two cores, so seed set B is not part of `make check`. Between releases, the `rebuilt` check of `signoff/prodera-ci.toml` holds every figure of the CI sample's library, sigma included, within 1 % or 0.5 ps of the committed library `liberty/prodera_typ_1p20V_25C.lib`, whose tables passed the seed check or stand in `signoff/pending`. A single constraint point's 100-sample sigma has a 7.1 % standard error, so a check of a few points alone would fail a correct table too often. Constraint sigma is checked in CI instead by the search comparison and by the `rebuilt` check.

## Where each check runs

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

`make release` also fails while a corner that `signoff/prodera.toml` declares has no library (`bin/prodera corners`), because signoff 1.6c only notes such a corner and fails no item for it.

## Empty inputs

The checks that read lists fail on an empty or missing one. The seed check fails when a model has no table, when a compared table is missing on either side, when nothing is compared or when a result has no chance. The Liberty writer refuses a cell with no timing group and a cell without a committed seed report, and a seed report without a verdict.

## Runs behind the committed libraries

Every sample of both committed libraries was run again from an empty cache with the job code of commit 2e4d2a4: `make refine` of sg13g2_dfrbp_2, sg13g2_dlhrq_1 and sg13g2_slgcp_1, whose committed indexes it gave back equal in every value, then seed sets A and B of the five release cells. `make seed-check` at commit 4ea15bb wrote the seed reports and statistics of all five, whose verdicts, ratios and worst entries are those of the seed checks before, and found no mean shift past its bound. The libraries written from them at commit 4d10186 equal the ones committed before in every value but two kinds. Each table whose sigma is left out lost its mean shift too, and eight nominal constraint values of sg13g2_slgcp_1 are 0.5 ps lower, as the build at the committed index searched them (see the method document).

`make ci-report` at commit 027eac2 signed the CI sample off with SIGNOFF PASS (`reports/signoff-ci-typ_1p20V_25C.txt`). `make release-report` at the same commit passed every models item of the five release cells and every off-grid gate value (`reports/release-typ_1p20V_25C.txt`, `reports/typ_1p20V_25C/CELL.gate.txt`). Its liberty check is OPEN on sg13g2_sdfbbp_1 alone, which stands in `signoff/pending`, and the run reads PARTIAL because `--only` leaves the other checks out. `make forms` fitted both seed sets of four cells again from the committed statistics and wrote `reports/typ_1p20V_25C/sigma-forms.md` with the same figures as before. Seed set B of the setup and hold tables of sg13g2_sdfbbp_1, which is not in the release library, is not run yet (`prodera-plan:seed/sg13g2_sdfbbp_1/constraints`), and its committed seed report is that of commit 300b2a5, in the format of that commit.
