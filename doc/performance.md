# Performance

Every figure below is measured, and each names the run that made it. CPU seconds are those of the ngspice processes alone, as `fivmin` prints them while it runs. The Monte Carlo runs use the default base seed 1, and nothing else is random.

## Runs per corner

`fivmin liberty` for `sg13g2_dfrbp_1` needs these simulations at each corner on the 9-point constraint index. The 1.20 V counts are from `fivmin -j 3 --build DIR liberty --supply 1.2` with the five index points given by `--constraint-slew`, on the tree of commit 07b2088 (the index that commit 47b1945 builds in), and the 0.50 V counts from `fivmin -j 5 --build build/release liberty --supply 1.2 --supply 0.5` with the same points, which `make release` at commit 47b1945 then found stored.

| Group | Runs at 1.20 V | Runs at 0.50 V | Notes |
|---|---|---|---|
| calibration | 2 | 2 | `sg13g2_inv_1` at the corner, then again on its own time scale; the two nominal runs are shared by every corner |
| delay tables | 140 | 140 | 2 decks (CLK and RESET_B stimulus, each measuring Q and Q_N) on 7 slews and 10 loads |
| pin capacitance | 8 | 8 | CLK and D in 2 states each, RESET_B in 4 |
| long-skew trials | 144 | 219 | two per related slew of each capture table (the long skew and its double), two per slew of each pulse width table, and one more for each doubling; at 0.50 V three tables double 25 times each (tree of commit 2a981ea) |
| constraint searches | 513 searches, 4334 trials | 513 searches, 6281 trials | 6 tables of 9 × 9 and 3 pulse width tables of 9 |
| unseen constraint points | 84 searches, 689 trials | 84 searches, 1104 trials | 10 a two-dimensional table, 8 a pulse width table, each with its long-skew trials |
| constraint survey | 408 searches, 3338 trials | 408 searches, 5434 trials | only when you run `fivmin survey --part constraint` |
| grid survey | 108 | 108 | 2 decks on 6 × 9 grid-cell centres, only when you run `fivmin survey` |
| push-out spread | 324 searches, 2678 trials | 324 searches, 4472 trials | 162 points at two limits, only when you run `fivmin survey --part spread` |
| second method | 18 searches | 18 searches | two grid points of each table with their own references, at a twentieth of the transition, only when you run `fivmin survey --part second` |

### The scan flop and the clock gate

The second release build, `fivmin --build build/release2 liberty --supply 1.2 --supply 0.5 --cell sg13g2_sdfbbp_1 --cell sg13g2_slgcp_1` on the tree of commit df979df, made these runs on the 9-point index. The clock gate ran first, alone, with 7 workers on cores 1 to 7 (2 hours and 23 minutes of wall time), and the scan flop in `build/release2b` with 8 workers at nice 19 beside it and then alone (3 hours and 24 minutes of wall time, after 21 minutes with one worker on core 0); the full command then wrote both libraries from the stored results. The two `cpu.csv` files count the runs that each process simulated, so a run cut short when the scan flop's first process (one worker) was stopped is not in them. The whole build took 48,700 counted runs and 102,951 ngspice CPU s, with 169 uncounted delay decks of the scan flop at 1.20 V from that first process.

| Cell | Group | Runs at 1.20 V | CPU s at 1.20 V | Runs at 0.50 V | CPU s at 0.50 V |
|---|---|---|---|---|---|
| `sg13g2_sdfbbp_1` | delay tables (4 decks on 7 slews and 10 loads) | 111 counted of 280 | 2,374 | 280 | 3,024 |
| `sg13g2_sdfbbp_1` | pin capacitance | 18 | 36 | 18 | 29 |
| `sg13g2_sdfbbp_1` | long-skew trials | 680 | 1,370 | 680 | 1,202 |
| `sg13g2_sdfbbp_1` | constraint searches (1,350 searches) | 11,465 | 20,323 | 15,248 | 22,581 |
| `sg13g2_sdfbbp_1` | unseen constraint points (208 searches) | 1,711 | 2,660 | 2,780 | 4,712 |
| `sg13g2_slgcp_1` | delay tables (1 deck on 7 slews and 10 loads) | 70 | 249 | 70 | 209 |
| `sg13g2_slgcp_1` | pin capacitance | 6 | 7 | 6 | 6 |
| `sg13g2_slgcp_1` | long-skew trials | 262 | 3,286 | 302 | 1,690 |
| `sg13g2_slgcp_1` | constraint searches (648 searches) | 5,431 | 14,930 | 7,870 | 19,681 |
| `sg13g2_slgcp_1` | unseen constraint points (80 searches) | 652 | 1,948 | 1,032 | 2,629 |

A search took 8.5 trials at 1.20 V and 11.3 at 0.50 V for the scan flop, and 8.4 and 12.1 for the clock gate, as the run printed. A clock-gate trial holds CLK high for 240 calibration delays, and cost 2.75 CPU s at 1.20 V and 2.50 at 0.50 V, against 1.15 and 1.04 in the build of commit 11d5a4b, whose trials held it for 15 and which shared a loaded machine. A scan-flop trial cost 1.77 CPU s at 1.20 V, mostly beside the clock gate's 7 workers, and 1.48 at 0.50 V, mostly alone. The scan flop's delay decks step through eight side states of each asynchronous pin, and cost about 11 CPU s a deck. The clock gate's setup rise reference doubled its skew 9 times at 1.20 V before the GCLK delay moved by less than 0.1 %, and 10 times, the limit, for an unseen point, so its long-skew trials cost 3,286 CPU s there. CI holds none of these searches: the clock gate's hold class alone, half of its 648 searches, took about 7,500 ngspice CPU s at 1.20 V (`signoff/pending`, `ci:constraints:sg13g2_slgcp_1`).

The moved history of every hold table (`doc/method.md`, Data pin history) adds one search a hold entry. In the rebuild of `doc/results.md` (Hold after a late data move), with up to 21 ngspice processes sharing 8 cores, `build/release2/cpu.csv` counts for it at 1.20 V: for the scan flop 4,549 trials, 312 long-skew trials and 489 unseen-point trials, 8,712 ngspice CPU s in all, and for the clock gate 2,708, 68 and 325, 7,122 CPU s. These counts hold the runs of a first start of the same build that was stopped after a few minutes and whose decks differed only in the side state's name.

The late history adds one search a hold entry more, after every other table. In the rebuild of the first release libraries (`doc/results.md`, Hold after a late data move), eight processes, one a cell and corner with 2 to 4 workers each and up to 20 ngspice processes sharing 8 cores, printed these figures for the late searches of the two hold tables of each cell (162 searches), not counting their unseen points:

| Cell | Trials at 1.20 V | Trials a search | CPU s at 1.20 V | Trials at 0.50 V | Trials a search | CPU s at 0.50 V |
|---|---|---|---|---|---|---|
| `sg13g2_dfrbp_1` | 1,378 | 8.5 | 1,391 | 2,026 | 12.5 | 2,101 |
| `sg13g2_dfrbpq_2` | 1,381 | 8.5 | 1,345 | 2,026 | 12.5 | 2,006 |
| `sg13g2_dlhrq_1` | 1,372 | 8.5 | 1,396 | 2,182 | 13.5 | 2,316 |
| `sg13g2_dllrq_1` | 1,367 | 8.4 | 1,383 | 2,185 | 13.5 | 2,312 |

The setup trial at each lead is the one that ended the setup search there, so every one was found stored. A late search waits for its setup table, and its rows wait for each other as any table's do, so its rounds are narrow: the 0.50 V late searches of a latch took about 40 minutes of wall time with 3 workers.

The second release build at 1.20 V, with all three histories, was run from an empty result store on the tree of commit b78f622 as two processes side by side on 8 cores, `fivmin -j 4 --build build/r2-gate liberty --supply 1.2 --cell sg13g2_slgcp_1` and `fivmin -j 5 --build build/r2-flop liberty --supply 1.2 --cell sg13g2_sdfbbp_1`, each taking 2 hours and 13 minutes of wall time (`doc/results.md`, Hold after a late data move). Their `cpu.csv` files count 36,201 runs and 60,888 ngspice CPU s:

| Cell | Group | Runs | CPU s | Trials a search |
|---|---|---|---|---|
| `sg13g2_sdfbbp_1` | delay tables and pin capacitance | 298 | 2,629 | |
| `sg13g2_sdfbbp_1` | long-skew trials | 884 | 1,412 | |
| `sg13g2_sdfbbp_1` | constraint searches (1,836 at rest and moved, 486 late) | 19,648 | 27,039 | 8.5 and 8.5 |
| `sg13g2_sdfbbp_1` | unseen constraint points (268, and 60 late) | 2,699 | 3,510 | 8.2 and 8.3 |
| `sg13g2_slgcp_1` | delay tables and pin capacitance | 76 | 155 | |
| `sg13g2_slgcp_1` | long-skew trials | 330 | 2,253 | |
| `sg13g2_slgcp_1` | constraint searches (972 at rest and moved, 324 late) | 10,953 | 21,344 | 8.4 and 8.7 |
| `sg13g2_slgcp_1` | unseen constraint points (120, and 40 late) | 1,309 | 2,543 | 8.1 and 8.3 |

The two calibration runs of each process (about 1 CPU s) are not in the table. A scan-flop trial cost 1.38 CPU s and a clock-gate trial 1.95. The late searches took 5,714 CPU s for the scan flop and 5,607 for the clock gate, about a fifth of each cell's constraint searches. Their rounds were narrow: 160 rounds for the clock gate's 324 late searches and 139 for the scan flop's 486, against 138 and 147 rounds for the 972 and 1,836 searches before them.

The 0.50 V corner of the second release build was run from an empty result store on the tree of commit ae0add6, whose product code 89548e7 leaves unchanged, as `fivmin -j 5`, then `-j 7`, `--build build/r2-flop-050 liberty --supply 0.5 --cell sg13g2_sdfbbp_1` and the clock gate with `-j 3` in `build/r2-gate-050`, side by side on 8 cores; the scan flop took 3 hours and 14 minutes of wall time. Its `cpu.csv` counts 32,267 runs and 63,415 ngspice CPU s, at 11.5 trials a search. The clock gate's counts 5,969 runs and 16,687 CPU s, which hold the hold trials of a first start that searched its every table and was stopped after 114 of its 972 searches, before `make release2-0p50V` named its setup tables only (12.1 trials a search).

## Constraint searches

A search takes 8.4 trials on average at 1.20 V and 12.2 at 0.50 V on the 9-point index, against a budget of 12 and 14. The run prints the figure after the searches of each corner. The first build took 11.4 and 24.7 trials on the kit's 4-point index, with a bracket of ±16 ps around the entry beside it.

| Index | Bracket rule | Trials a search at 1.20 V | At 0.50 V | Run |
|---|---|---|---|---|
| kit, 4 points | ±16 ps around the entry beside it | 11.4 | 24.7 | `fivmin -j 7 liberty`, tree of commit 6a618eb |
| kit, 4 points | step along the row or column, scaled by the index intervals | 11.6 | 18.5 | `fivmin -j 6 liberty`, tree of commit 945c7c5 with that rule |
| 7 points | step of the row above, cold brackets of 4 calibration delays | 8.8 | 12.9 | `fivmin -j 6 liberty --constraint-slew ...`, tree of commit 07b2088 |
| 9 points | the same | 8.4 | 12.2 | the runs of the table above |

A step along a row misses where the constraint bends with slew. On the kit's index at 0.50 V, row 0 of setup rise reads 8124, 2055, −3838 and −11554 ps, so the step of the first interval, scaled to the second, predicts −7050 ps for the third entry, 3.2 ns away. The rows of a table bend alike, so the step between the same two columns in the row above misses by 0.1 to 1.2 ns in that table. The rule now takes that step wherever the row above exists, and the step along the line only in the first row and column. An entry with a single neighbour, or none, has no step to go on. Its bracket spans 4 calibration delays each way (180 ps at 1.20 V, 6.0 ns at 0.50 V), not 16 ps, because at 0.50 V the first entries of the tables lie up to 8.5 ns from zero and the second entries 5.5 to 18 ns from the first.

Even a perfect prediction needs the two ends and log2 of the first bracket's width over 0.5 ps. A bracket of 2 × 16 ps needs 6 halvings, so 8 trials is the least a search can take.

## CPU time

The CPU seconds of the constraint groups, from the runs of the tables above. The 1.20 V run had three ngspice processes on three cores, which another run of six processes shared for part of the time, and the 0.50 V run had five processes on five cores. In the `.ci/run` of commit 47b1945, with two processes on two cores, the 1.20 V groups took 2409 and 357 CPU s.

| Corner | Constraint searches | Unseen points | CPU s a trial |
|---|---|---|---|
| tt_1p20V_25C | 2675 | 366 | 0.61 |
| tt_0p50V_25C | 3748 | 618 | 0.60 |

The delay tables take 675 and 757 CPU s at the two corners (`fivmin -j 7 liberty`, tree of commit 6a618eb). Sharing one deck between the arcs of one stimulus halved the delay runs, against 1498 and 1517 CPU s at commit 0c03689.

### Where a trial's time goes

Each of 36 trial decks per corner (every table at its four kit slews, with the skew at the table's entry, which at 0.50 V is the 1.20 V entry scaled by the ratio of calibration delays) was run as it is and cut short at the end of each part, and its time points were counted. The shares are averaged over the four slews. The runs were made on the tree of commit 945c7c5, pinned to two cores.

| Part | Share of CPU s at 1.20 V | At 0.50 V | Share of time points at 1.20 V | At 0.50 V |
|---|---|---|---|---|
| ngspice start-up (models, netlist, operating point) | 40.0 % | 39.5 % | | |
| prelude, the events that store the starting state | 13.8 % | 16.9 % | 31.1 % | 31.6 % |
| test block, both ramps and the skew between them | 35.5 % | 36.6 % | 52.5 % | 51.7 % |
| tail after the test edges | 10.6 % | 6.9 % | 16.4 % | 16.7 % |

A trial of these decks took 0.60 CPU s at 1.20 V and 0.57 s at 0.50 V. Start-up is 0.17 s, of which loading the model library takes about 0.085 s, and it is paid by every deck. Elsewhere the maximum step sets the step almost everywhere: without it a deck needs 8 to 12 % of the points, but a coarser step moved 0.50 V entries by up to 270 ps (see `STEP_FRACTION` in `fivmin/liberty/constraint.py`).

Two cuts were tried on whole tables, each against a run of the unchanged tree, and neither was kept.

| Cut | Entries that moved | CPU s of the same 36 decks, before and after | Verdict |
|---|---|---|---|
| tails of 8 and 12 calibration delays instead of 10 and 15, and the deck stopping one maximum step after its window | none of 108 at 1.20 V, none of 20 in two 0.50 V tables | 20.44 and 20.93 at 1.20 V, 20.80 and 20.90 at 0.50 V | not kept: 3 % fewer points and no measurable saving |
| the same with a prelude gap of 8 calibration delays instead of 10 | 3 of 108 at 1.20 V by 0.5 ps, two of them over a tenth of their bound (D hold rise at 0,0 and 0,3) | 19.96 at 1.20 V, 19.27 at 0.50 V | refused |

## Monte Carlo

One sample is one deck with two captures, and a sample whose outputs do not hold their rails in the short window needs a second deck (`doc/montecarlo.md`, Windows). The table compares two sweeps with the defaults, which ran at the same time on 2026-12-23, each into a build folder of its own:

- before: the tree of commit 5a1fa1d, where every sample is simulated in the long window, with six ngspice processes on cores 2 to 7, in 27.7 minutes;
- after: the tree of commit 095bec5, where the short window judges first, with two ngspice processes on cores 0 and 1, in 13.5 minutes.

The CPU seconds of a sample cover every deck that it needed. Each supply has 101 samples (100 mismatch samples and the nominal one).

| Supply (V) | Short window (ns) | Long window (ns) | Judged in the short window | Median CPU s, before | Median CPU s, after | CPU s at the supply, before | CPU s at the supply, after |
|---|---|---|---|---|---|---|---|
| 1.20 | 1.802 | 100 | 101 | 30.2 | 1.45 | 3085 | 166 |
| 1.00 | 2.698 | 100 | 101 | 21.3 | 1.46 | 2194 | 154 |
| 0.90 | 3.599 | 100 | 101 | 15.6 | 1.46 | 1611 | 154 |
| 0.80 | 5.268 | 100 | 101 | 10.4 | 1.47 | 1059 | 155 |
| 0.70 | 8.881 | 100 | 101 | 6.57 | 1.62 | 672 | 179 |
| 0.60 | 18.84 | 100 | 101 | 3.57 | 1.47 | 364 | 156 |
| 0.55 | 31.52 | 100 | 101 | 2.41 | 1.45 | 245 | 151 |
| 0.50 | 60.50 | 100 | 101 | 1.65 | 1.51 | 168 | 163 |
| 0.45 | none | 139.8 | none | 1.34 | 1.37 | 136 | 140 |
| 0.40 | none | 396.7 | none | 1.31 | 1.32 | 134 | 137 |

The samples took 9667 CPU s before and 1555 CPU s after. With the calibration runs and the ten delay decks of the nominal check, the whole sweep took 9683 and 1574 CPU s. The median sample judged in the short window costs at most 1.07 times the median 0.50 V sample of the same run (0.70 V against 0.50 V). Single samples judged there took 1.3 to 3.1 CPU s, and those at 0.50 V 1.4 to 2.8 CPU s. At 0.45 V and 0.40 V, 40 calibration delays exceed the longest period, so the long window is the only one and the cost does not change.

The long-window decks cost less here than in the first sweep (tree of commit c6a56b7, five processes, 48.7 CPU s a sample at 1.20 V and 15,645 CPU s in all), while both round to the figures that `doc/montecarlo.md` publishes. The files of that first sweep are not kept, so it was compared only at those printed digits. CPU seconds per deck depend on what else the machine runs, so compare figures from one run only. The high supplies cost the most in the long window because its 100 ns take over 46,000 steps of at most a twentieth of the calibration transition (2.16 ps at 1.20 V). The short window holds the same number of calibration delays at every supply, so a sample costs about the same from 1.20 V to 0.50 V. In CI, the 101 decks at 0.50 V took 282 CPU s in the long window (`.ci/run` of commit c6a56b7) and 147 CPU s with the short window first (`.ci/run` of commit 095bec5). The `spread` bench of `signoff run` took 182 s and 103 s on two cores in those runs.

## VDDmin

`fivmin vddmin` simulates only the supplies it adds across the failure transitions, 101 samples each (100 mismatch samples and the nominal one), and reads the rest from `build/mc/samples.csv`. In the run of `doc/yield.md` (a `fivmin mc` with the defaults and then `fivmin vddmin`, 6 workers, an empty build folder), the sweep took 1,743 ngspice CPU s and the 10 added supplies 1,797 CPU s, so VDDmin roughly doubles the Monte Carlo cost of a cell. CI does not run it, because it needs the whole sweep. CI runs the tests of the yield function, the interval, both model estimates, the walk, the added-supply rule and the files, and the planted fault of the yield function.

## Floor search and report

`fivmin mc --floor` simulates the four supplies of the extended sweep and every supply that its search adds, 101 samples each. In the run of `doc/report.md` (`make run` at commit bde7bab, 6 workers, while a CI run shared the machine), the ten supplies of the sweep took 1,662 ngspice CPU s, the four of the extended sweep 724 CPU s, and the ten that the floor search added below 0.20 V 2,544 CPU s. The 13 supplies that `fivmin vddmin` then added across the failure transitions, three of them below 0.40 V for the 100 ns period, took 2,615 CPU s. A sample costs 1.5 to 1.9 CPU s from 0.40 V down to 0.15 V, where the windows still follow the calibration, and up to 4.2 CPU s at 0.13 to 0.10 V, where most samples have no edge and run a third deck four times as long. `fivmin report` simulates nothing and takes a few seconds, most of it drawing the plots. CI runs neither, but runs their tests on synthetic samples.

## Tail check

`fivmin vddmin --deep` runs 4,000 samples at each of two deep supplies, one deck a sample with a window of the longest period (100 ns) after each capture, and never a rerun, because a sample with no edge in that window fails at every period. In the run of `doc/yield.md` (commit ddf5131, 6 workers on cores 2 to 7, nothing else running), the 4,000 samples at 0.41 V took 4,787 ngspice CPU s (1.20 s a sample) and those at 0.44 V 6,186 CPU s (1.55 s a sample), 10,974 CPU s in all and 1,850 s of wall time. That is 574 CPU s (5.5 %) over the 10,400 CPU s that the plan allows the two supplies, so it stands on `signoff/pending`. A sample costs more at 0.44 V because the same 100 ns window is 24 calibration delays there and 13 at 0.41 V, while the 70 delays of reset, gaps and setup before the captures are the same. `make run` runs the tail check after `fivmin vddmin`, and CI runs only its unit tests. Its runs are the group "tail check" in `build/cpu.csv`.

## Failure points in the tail

`fivmin vddmin --tail` first runs its two checks: 2 runs for z = 0 against `mos_tt` at the check supply and at each walk supply, and 100 explicit samples at the check supply. Its decks watch twice the longest period, 200 ns, after each capture. In the runs of `doc/yield.md` (6 workers on cores 2 to 7, with a `.ci/run` on cores 0 and 1 during the second), the 100 samples took 481 ngspice CPU s at 0.50 V (4.8 s a sample, where 200 ns is about 55 calibration delays) and 200 CPU s at 0.41 V (2.0 s a sample). The spread check stopped both runs, so no gradient, search or refinement of the walk has a cost from a product run, and the plan's figure of about 1,500 CPU s a supply with both periods is not yet measured. The walk prints the runs and CPU s of each part (checks, gradients, first searches, refinement steps) when it ends or stops, and its runs are the group "tail points" in `build/cpu.csv`. CI runs the unit tests, the z = 0 check and a sample that must move the settle time at 0.50 V in a 20 ns window (4 ngspice runs), and the planted fault of the explicit variables.

## Stored results after a module moves

The result store's key holds the text of the measurement sources (`rawfile.py`, `waveform.py`, `measure.py` and `rules.py`) and the module path and name of the measuring function. Commit b6f88cd moved every module into `fivmin/sim/`, `fivmin/liberty/`, `fivmin/montecarlo/` and `fivmin/vddmin/`, which changed both, so a build folder from before the move simulates everything again. Two runs of `make run` with 6 workers on cores 2 to 7 measure what that costs.

- before: a clone of commit f11775f, whose store held the results of a release build and of a `.ci/run` of the same decks, so that only the Monte Carlo, floor and VDDmin supplies ran;
- after: a clone of commit b7b7a4b (the moved tree) in an empty build folder, which is what a stored build costs again once its keys change. During its Monte Carlo part, `make release` from a copy of its stored results and `signoff run signoff/fivmin_release.toml` ran on cores 0 and 1 for a few minutes.

| Run | Part | Wall (s) | ngspice runs | ngspice CPU s |
|---|---|---|---|---|
| before | Monte Carlo, floor, VDDmin and report | 2,284 | 12,477 | 12,032 |
| after | Liberty corners of the four cells at 1.20 V | 2,804 | | |
| after | Liberty corners of the four cells at 0.50 V | 4,320 | | |
| after | both Liberty corners, with every calibration run | 7,124 | 53,361 | 36,252 |
| after | Monte Carlo, floor, VDDmin and report | 3,291 | 12,492 | 16,665 |
| after | whole run | 10,187 | 65,853 | 52,917 |

The run counts and CPU seconds are those of `python -m fivmin.sim.cputime build` after each run. The before-run's counts hold its calibration runs too. The after-run's Monte Carlo group has 102 runs more than the before-run's, the size of the CI's 0.50 V Monte Carlo sample of `sg13g2_dfrbp_1`, which the before-run found stored. Its CPU seconds a run are 1.33 against 0.97, with the same decks and six processes in both, so compare CPU figures within one run only. The wall times of the two Liberty corners are read from the times their libraries were written.

Every figure came out the same. The libraries of the after-run differ from `lib/release/` of commit 972f2eb only in the generator path and the command in their header. `make release` on a copy of the after-run's results wrote the same tables and the same 24 misses, and its libraries are the ones in `lib/release/` now. The report answers with the same supplies as `doc/report.md`: a floor of 0.17 V for the samples and 0.13 V for the nominal flop, the same Gaussian tail and alpha-power VDDmin at every period and N, and the Gaussian tail inside the Monte Carlo interval at 144 of 148 points. It lists 32 misses, as the before-run's report did. A second `make run` on the same build folder, at commit a85b67e, found every simulation stored, wrote the same libraries, answer table and misses, and ended after 89 s.

## CI time

| Run | Workers | Time |
|---|---|---|
| `.ci/run`, commit 0c03689, quiet machine | 2 | 1663 s |
| `.ci/run`, commit 777f092, quiet machine | 2 | 1406 s |
| `.ci/run`, commit 6a618eb, constraints at both corners, cores 0 and 1, the run below on cores 2 and 3 | 2 | 2964 s |
| `.ci/run`, commit ce69199, constraints at 1.20 V only, cores 2 and 3, the run above on cores 0 and 1 | 2 | 1448 s |
| `.ci/run`, commit c6a56b7, with 100 Monte Carlo samples and the spread bench, cores 0 and 1, the sweep above on cores 2 to 6 | 2 | 2077 s |
| `.ci/run`, commit bee0293, the same CI as c6a56b7, cores 0 and 1, quiet machine | 2 | 1806 s |
| `.ci/run`, commit 095bec5, the Monte Carlo sample judged in the short window, cores 0 and 1, two short tests on cores 2 and 3 | 2 | 1119 s |
| `.ci/run`, commit 47b1945, constraints at 1.20 V on the 9-point index, cores 3 and 4, the release build and a survey on five other cores | 2 | 2169 s |
| `.ci/run`, commit 141cd42, cores 0 and 1, a `make run` with 6 workers on cores 2 to 7 | 2 | 3101 s |
| `.ci/run`, commit 958ea05, cores 0 and 1, quiet machine | 2 | 2917 s |
| `.ci/run`, commit 0337ff4, with `sg13g2_dfrbpq_2` and `sg13g2_dlhrq_1` in the sample, cores 0 and 1, a release build with 5 workers on cores 2 to 7 | 2 | 2991 s |
| `.ci/run`, commit 083f5ab, the fixed table list (`CI_TABLES`), cores 0 and 1, a release build with 6 workers on cores 2 to 7 | 2 | 1559 s |
| `.ci/run`, commit 972f2eb, the same sample, cores 0 and 1, quiet machine | 2 | 1650 s |
| `.ci/run`, commit b6f88cd, package laid out by stage, cores 0 and 1, a `make run` with 6 workers on cores 2 to 7 | 2 | 1727 s |
| `.ci/run`, commit 2901378, the same sample, cores 0 and 1, quiet machine | 2 | 2367 s |
| `.ci/run`, commit bf2d69c, with the tail check's unit tests, cores 0 and 1, quiet machine | 2 | 2090 s |
| `.ci/run`, commit 48b4bc0, the same sample, cores 0 and 1, quiet machine | 2 | 3436 s |
| `.ci/run`, commit 6911409, the same sample, cores 0 and 1, quiet machine | 2 | 3424 s |
| `.ci/run`, commit f896c64, with the tests of the explicit variables and failure points, cores 0 and 1, the tail checks and probes with 6 workers on cores 2 to 7 | 2 | 3419 s |
| `.ci/run`, commit 180110c, with the clock gate's delay tables and the tests of the new cells, cores 0 and 1, the second release build with 6 workers on cores 2 to 7 | 2 | 3832 s |
| `.ci/run`, commit 6e3055c, the same sample, cores 0 and 1, quiet machine | 2 | 3181 s |
| `.ci/run`, commit 7a46940 (the late history), `pytest` on 2 workers, cores 0 and 1, quiet machine | 2 | stopped in the latch's `fivmin liberty` after 3,425 s: `pytest` 160 s, the flop's `fivmin liberty` 3,026 s |
| `.ci/run`, working tree of the commit that adds the late history, with `pytest` on one worker, cores 0 and 1, the release rebuild with up to 20 ngspice processes on cores 2 to 7 | 2 | stopped by `signoff/fivmin.toml` (rebuilt: the committed sample not yet updated) after 4,732 s |
| `.ci/run`, commit 41e09f0, the flop's D hold tables in three histories in the sample, cores 0 and 1, the run below and then probes of the constraint index on cores 2 to 7 | 2 | 4651 s, exit 0: `pytest` 201 s, the flop's `fivmin liberty` 3,268 s, the latch's 664 s |
| `.ci/run`, commit 1f3a00c, the sample with no hold table, cores 2 and 3, the run above on cores 0 and 1 and a probe of the constraint index with 4 workers on cores 4 to 7 | 2 | 2708 s |

The plan budgets 45 minutes (2700 s) on 2 cores, and the specification allows 60. The sample holds the constraint tables named by `CI_TABLES` in the `Makefile` (the D setup tables of `sg13g2_dfrbp_1` and `sg13g2_dlhrq_1`, at 1.20 V), `sg13g2_dfrbp_1` at both corners and `sg13g2_dlhrq_1` and `sg13g2_slgcp_1` at 1.20 V. It searches no hold table: the flop's D hold tables, in their three histories, were 405 of its 567 searches, and in the run of commit 41e09f0 above the flop's `fivmin liberty` took 3,268 s and the whole run 4,651 s. Without them, the run of commit 1f3a00c, with every core of the machine busy, took 2,708 s, 8 s over the plan's budget and 892 s inside the specification's 60 minutes. `tests/test_late_search.py` searches one hold table in its three histories on two index points instead (16 searches and 4 unseen points, 86 s on 2 workers of a busy machine, with `pytest -s` on that file alone). `make test` runs `pytest` on `JOBS` workers, a test file each (`pytest-xdist`). `.ci/run` prints the time of each step and the ngspice CPU s of each group at its end.

These are the steps of the `.ci/run` of commit 1f3a00c above, with the ngspice CPU s of fivmin's own runs. Every core of the machine was busy, and its delay tables took 737 CPU s against 348 in the run of commit 083f5ab, whose sample made the same delay runs, so compare CPU figures within one run only.

| Step | Wall (s) | CPU of the step (s) |
|---|---|---|
| `pytest` | 255 | 498 |
| `fivmin liberty` of the flop | 1229 | 2360 |
| `fivmin liberty` of the latch | 693 | 1327 |
| `fivmin liberty` of the clock gate | 75 | 143 |
| `fivmin mc` | 125 | 241 |
| `signoff run signoff/fivmin.toml` | 217 | 411 |
| `signoff run signoff/fivmin_latch.toml` | 5 | 7 |
| `signoff run signoff/fivmin_gate.toml` | 43 | 44 |

| Build folder | Group | ngspice runs | ngspice CPU s |
|---|---|---|---|
| `build` | calibration | 4 | 2 |
| `build` | delay tables | 280 | 737 |
| `build` | pin capacitance | 16 | 16 |
| `build` | long-skew trials | 68 | 68 |
| `build` | constraint searches | 1361 | 1361 |
| `build` | unseen constraint points | 162 | 160 |
| `build` | Monte Carlo | 102 | 236 |
| `build/latch` | calibration | 2 | 1 |
| `build/latch` | delay tables | 210 | 270 |
| `build/latch` | pin capacitance | 8 | 6 |
| `build/latch` | long-skew trials | 68 | 50 |
| `build/latch` | constraint searches | 1357 | 890 |
| `build/latch` | unseen constraint points | 161 | 97 |
| `build/gate` | calibration | 2 | 1 |
| `build/gate` | delay tables | 70 | 133 |
| `build/gate` | pin capacitance | 6 | 4 |
| all | total | 3877 | 4032 |

A constraint trial of these tables costs 1.00 CPU s for the flop and 0.66 CPU s for the latch in this run. The searches run in rounds whose width is limited by the predictions along each row, so the two workers are not always both busy (2,360 CPU s in 1,229 s for the flop).
