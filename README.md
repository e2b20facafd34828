# prodera

prodera characterises IHP SG13G2 standard cells (`ihp-sg13g2`) in ngspice and writes Liberty files that OpenSTA and Yosys read. Each file holds the nominal NLDM tables of one process corner and, beside them, LVF `ocv_mean_shift_*` and `ocv_sigma_*` tables for local mismatch. Every number comes from prodera's own ngspice runs of the kit's schematic (pre-layout) cell netlists, which hold no parasitics of the cell layouts. The tables therefore describe the cells before layout, and they are not checked against the laid-out cells. The kit's shipped Liberty files serve only as the reference that the sign-off compares against.

The method follows the thesis on aging-aware critical-path prediction. Global variation is represented by the kit's process corners and local random variation by its mismatch model, as in chapter I, B.1 (Process Variation). A path delay is the sum of its stage delays, as in chapter III, B.1.3 (Critical Path Aging as a sum of Individual gates).

## What you need

| tool | use |
|---|---|
| Tcl 8.6 with tcllib | prodera itself (`bin/prodera`, `lib/prodera/`) |
| ngspice 45 | every simulation, one thread a run |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | device models, mismatch parameters, cell netlists, LEF and the Liberty headers |
| OpenSTA (`sta`) and Yosys | read the written Liberty files |
| GNU make, coreutils (`stdbuf`, `sha256sum`) | job control and the result cache |
| `signoff` | the project's sign-off command, which simulates the written models again |

`signoff` is a required tool. A run is signed off only when the last line that `signoff run` prints reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands on the pending list `signoff/pending`, and it is not a sign-off. The Makefile sets `PDK=ihp-sg13g2`, and any other kit stops every command.

## Building the libraries

```
make -j8
```

This builds two libraries a corner from the single-cell files in `build/liberty/CORNER/`. The CI sample `build/liberty/prodera_CORNER.lib` holds sg13g2_inv_1 and sg13g2_dfrbp_1, and the release library `build/liberty/release/prodera_CORNER.lib` holds every characterised cell. Each cell also gets a report, `build/char/CORNER/CELL.A.md`, with the chi-square of each sigma fit, the largest standard error of the fitted sigma and the largest mean shift. Results are cached in `build/cache/`, so a second build runs only what changed.

Besides the kit and the cell descriptions `cells/CELL.tcl`, the build reads three committed inputs. These are the constraint index `cells/index/CELL.CORNER.tcl`, the seed check report `reports/CORNER/CELL.seed.md` and the pending list. The Liberty writer stops when a table that failed a check is not on the pending list under its exact key, and the message names that key. Either fix the cause or add the row with its reason on the same line.

## Testing and signing off

```
make check
```

This runs the unit tests (`tclsh tests/all.tcl`, whose last line reads `N passed, N failed`), builds the CI sample, reusing only what `build/cache` holds for exactly the same runs, prints the pending list and runs `signoff run signoff/prodera-ci.toml`. CI runs the same through `.ci/run`, which installs the Debian packages first. A failing test kept in the suite on purpose is listed with its reason in `tests/misses`, and the tests print it without counting it. `make check` must fit in 60 minutes on two cores, and `make budget` measures it (see the method document).

## Releasing

| command | when | does |
|---|---|---|
| `make -j8 seed-check` | before every release | runs seed set B on every table of every cell and corner and copies each seed report `reports/CORNER/CELL.seed.md` and the sample statistics of both seed sets `reports/CORNER/CELL.A.stats` and `CELL.B.stats`, which you commit with the library |
| `make -j8 refine` | when the build stops at a midpoint | refines the constraint index and writes `cells/index/CELL.CORNER.tcl`, which you commit |
| `make offgrid` | when a sigma form changes | runs 1,000 direct samples at points off the sigma grid and writes `reports/CORNER/offgrid-sigma.md` |
| `make forms` | when a sigma form changes | fits every cell again from its committed statistics and writes `reports/CORNER/sigma-forms.md` |
| `make release` | at release | runs the off-grid gate of the release cells, stops while a declared corner has no library, then runs `signoff run signoff/prodera.toml` |
| `make release-report` and `make ci-report` | at release | keep the logs of the release models checks and of the CI sign-off in `reports/` |
| `make reports` | at release | copies the cell reports and both libraries to `reports/` and `liberty/` |
| `taskset -c 0,1 make budget` | from an empty cache | measures `make check` on two cores and writes `reports/budget.md` |

## What is covered

Only the typical corner, typ_1p20V_25C (mos_tt, 1.20 V, 25 C), is built. slow_1p08V_125C and fast_1p32V_m40C stand in `signoff/pending` as `prodera-plan:corner/CORNER`, because signoff 1.6c fails no item for a declared corner without a library, and `make release` stops on its own while one has none. The kit's 1.5 V corners are not planned in Releases 1 to 3.

| cell | library | arcs written | `ocv_sigma` and `ocv_mean_shift` tables left out |
|---|---|---|---|
| sg13g2_inv_1 | CI sample and release | A to Y (combinational) | rise_transition (seed set B rejects the slope form, and it misses a direct run off the sigma grid) and fall_transition (misses that direct run) |
| sg13g2_dfrbp_1 | CI sample and release | CLK to Q and Q_N (rising_edge), D setup_rising and hold_rising | setup_rising and hold_rising rise_constraint (seed check) |
| sg13g2_dfrbp_2 | release | as sg13g2_dfrbp_1 | as sg13g2_dfrbp_1 |
| sg13g2_dlhrq_1 | release | GATE to Q (rising_edge), D to Q (combinational, GATE high), D setup_falling and hold_falling | all four setup and hold tables (two past the bound, two without a value in seed set B) |
| sg13g2_slgcp_1 | release | CLK to GCLK (combinational, positive_unate), GATE and SCE setup_rising and hold_rising, with `clock_gating_integrated_cell : "latch_posedge_precontrol"` | GATE hold_rising rise_constraint, SCE setup_rising rise_constraint and SCE hold_rising fall_constraint (seed check) |
| sg13g2_sdfbbp_1 | none | characterised at commit ad9f35c, not written | the whole cell: `signoff` finds its SCE hold_rising table optimistic at one point, because the cell description sensitises each SCE edge with one data polarity only |

A table whose sigma is left out keeps its nominal table and loses its mean shift too. Each one stands in `signoff/pending` under `prodera-plan:seed/...` (seed check), `prodera-plan:offgrid/...` (direct run off the sigma grid) or `prodera:liberty:sg13g2_sdfbbp_1/...`, with the reason on its row. Tables that passed but whose simulated chance of a false seed-check fail is over 2 % are written and listed as `prodera-plan:chance/...`. Clear, preset, recovery, removal and min_pulse_width arcs and the scan flip-flop's `test_cell` group are not measured yet (`prodera-plan:arc/...`).

## Accuracy

Both committed libraries were written at commit 4d10186 from seed sets A and B run with the job code of commit 2e4d2a4, and every value is the one written before except the mean shifts of the tables whose sigma is left out, which go with it. `make ci-report`, `make release-report` (with the off-grid gate of the release cells) and `make forms` ran at commit 027eac2, `make seed-check` at commit 4ea15bb and `make offgrid` at commit 9a7a288. Each report names its own command and commit.

| figure | value | report |
|---|---|---|
| CI sample: median error of delays and slews against the kit's tables | 3.7605 % | `reports/signoff-ci-typ_1p20V_25C.txt` |
| CI sample: delay, slew, setup, hold and pin capacitance items simulated again by `signoff` | 32 of 32 items passed | `reports/signoff-ci-typ_1p20V_25C.txt` |
| CI sample: sigma of sg13g2_dfrbp_1 CLK to Q rise at 0.6408 ns, 0.0648 pF from 300 samples of `signoff`'s own, against 10.611 ps written | 11.74565 ps (at least 8.488, at most 12.733) | `reports/signoff-ci-typ_1p20V_25C.txt` |
| CI sample: sign-off verdict | SIGNOFF PASS prodera-ci | `reports/signoff-ci-typ_1p20V_25C.txt` |
| release library: median error of delays and slews against the kit's tables | 2.8616 % | `reports/release-typ_1p20V_25C.txt` |
| release library: median error of setup and hold against the kit's tables in %, not judged | 10.574 | `reports/release-typ_1p20V_25C.txt` |
| release library: items simulated again by `signoff` | 97 of 97 items passed | `reports/release-typ_1p20V_25C.txt` |
| release library: logic of every output simulated by `signoff` | 7 of 7 items passed | `reports/release-typ_1p20V_25C.txt` |
| off-grid setup and hold of sg13g2_dfrbp_2 against direct searches | 12 of 12 setup and hold values within 5 % or 2 ps | `reports/typ_1p20V_25C/sg13g2_dfrbp_2.gate.txt` |
| off-grid setup and hold of sg13g2_dlhrq_1 against direct searches | 12 of 12 setup and hold values within 5 % or 2 ps | `reports/typ_1p20V_25C/sg13g2_dlhrq_1.gate.txt` |
| off-grid setup and hold of sg13g2_slgcp_1 against direct searches | 24 of 24 setup and hold values within 5 % or 2 ps | `reports/typ_1p20V_25C/sg13g2_slgcp_1.gate.txt` |
| sg13g2_dfrbp_1 tables within the seed check's bounds | 10 of 12 tables within the bound. | `reports/typ_1p20V_25C/sg13g2_dfrbp_1.seed.md` |
| sg13g2_dfrbp_1 expected number of false seed-check misses | the sum of the simulated chances, is 1.72 | `reports/typ_1p20V_25C/sg13g2_dfrbp_1.seed.md` |
| sg13g2_dfrbp_1 CLK to Q cell_rise sigma at 0.6408 ns, 0.0648 pF against 1,000 direct samples | -10.7 % | `reports/typ_1p20V_25C/offgrid-sigma.md` |
| sg13g2_dfrbp_1 CLK to Q cell_rise mean shift at the same point against the direct mean | -0.299 ps apart (3.377 ps allowed) | `reports/typ_1p20V_25C/offgrid-sigma.md` |
| sg13g2_dfrbp_1 CLK to Q_N fall_transition sigma at the same point against 1,000 direct samples | +1.1 % | `reports/typ_1p20V_25C/offgrid-sigma.md` |
| sigma of 10 draws of sg13g2_dfrbp_1 hold fall at the smallest transitions, sample search against full search | +0.33 % | `reports/draws.md` |

The liberty check of the release run is OPEN, since sg13g2_sdfbbp_1 is missing from the library and stands on the pending list. `tests/readme.test` holds every value of the table above to its report.

## Further reading

The method document (`doc/method.md`) gives the measurement definitions, the index, the start state, the Monte Carlo engine, the fits, the cache and the costs, with the command table of `bin/prodera`. The verification document (`doc/verification.md`) gives every check, where it runs and the runs behind the committed libraries. The design review table is `doc/design_review.rst`.
