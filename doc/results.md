# Results

This page gives the measured accuracy of the `sg13g2_dfrbp_1` libraries at 1.20 V and 0.50 V. Each figure names the run that made it. The Monte Carlo figures use the default base seed 1, and nothing else is random.

## Sign-off

You sign off the libraries with `make signoff`, which runs `signoff run signoff/fivmin.toml` on the libraries that `make sample` wrote. The sample searches constraints at 1.20 V only (see `doc/performance.md`). The run below is `.ci/run` on a clean clone of commit 47b1945 with 2 workers and an empty HOME.

| Check | Result |
|---|---|
| kit median error at 1.20 V | 2.56 % of the delay and slew entries (the specification allows 25 %) |
| constraints against the kit at 1.20 V | 5.87 % at the median, noted and not judged by the command |
| arcs against ngspice | 63 of 63, delays and slews at grid points and between them, and each constraint class at one grid point |
| OpenSTA and Yosys read both libraries | pass |
| Monte Carlo `spread` bench at 0.50 V | 2 of 2 rows |
| planted faults `raw_neighbour.patch` and `sigma_mixed_supplies.patch` | both caught |
| verdict | SIGNOFF PASS |

`make release-check JOBS=5` at commit 47b1945 (with the documentation of this page not yet committed) ran the same configuration on a fresh CI sample, SIGNOFF PASS with 63 of 63 arcs, and then `signoff/fivmin_release.toml` on the release libraries, which hold the 0.50 V constraint classes that pass their unseen points (setup, recovery and removal). That run ended SIGNOFF PASS with 67 of 67 arcs and the reference check at 1.20 V. The command notes that the 0.50 V release library leaves out the hold of D. The release is not cut, because `signoff/pending` holds rows.

The 0.50 V corner has no kit table to compare with, so the reference check covers 1.20 V only. The kit median was 2.05 % before commit 6a618eb, which loaded Q_N (see Output loads below). The command compares constraints only roughly: it checks that the cell works a little beyond each entry and is disturbed 30 % short of it. Their bounds between grid points are fivmin's own, below.

## Constraints

Each constraint class is judged at its unseen points: the centre of every diagonal grid cell, of the two off-diagonal corner cells (first constrained and last related interval, and the reverse), and of every interval of a pulse width table. A direct bisection at each point is compared with the table's bilinear interpolation, and the error is the table's value less the direct one. Each point is held to the specification's bound there, 5 % of the direct value or 2 ps, whichever is larger. No class has a wider bound, because no property of the method has been measured that would carry one. A class with any point over its bound is left out of the library with all its tables.

The figures below are from the release build, `make release-check JOBS=5` at commit 47b1945, on the 9-point index described under Constraint index. The `.ci/run` of the same commit searched the same 1.20 V tables and wrote an unseen-point file identical to the release build's.

| Corner | Class | Points | Over the bound | Worst point (table, cell) | Direct (ps) | Error (ps) | Bound (ps) | Verdict |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | setup | 20 | 0 | D setup rise, 0,0 | 115.7 | +1.5 | 5.79 | kept |
| tt_1p20V_25C | hold | 20 | 0 | D hold rise, 0,0 | -48.3 | -1.0 | 2.42 | kept |
| tt_1p20V_25C | recovery | 10 | 0 | RESET_B recovery, 1,1 | 130.6 | +1.5 | 6.53 | kept |
| tt_1p20V_25C | removal | 10 | 0 | RESET_B removal, 0,0 | -102.0 | -1.0 | 5.10 | kept |
| tt_1p20V_25C | pulse width | 24 | 0 | RESET_B low pulse, 0 | 103.6 | +3.5 | 5.18 | kept |
| tt_0p50V_25C | setup | 20 | 0 | D setup fall, 4,4 | 4618.2 | +101.9 | 230.91 | kept in the release build, misses between points in the survey |
| tt_0p50V_25C | hold | 20 | 9 | D hold rise, 3,3 | -44.2 | -39.5 | 2.21 | left out |
| tt_0p50V_25C | recovery | 10 | 0 | RESET_B recovery, 1,1 | 8307.7 | +117.7 | 415.39 | kept in the release build, misses between points in the survey |
| tt_0p50V_25C | removal | 10 | 0 | RESET_B removal, 1,1 | -7010.1 | -78.9 | 350.51 | kept in the release build, misses between points in the survey |
| tt_0p50V_25C | pulse width | 24 | 2 | CLK low pulse, 1 | 7112.4 | +478.1 | 355.62 | left out |

The worst point is the one with the largest error against its own bound. Every point over the bound stands on `signoff/pending` with its error and bound. At 0.50 V the hold misses lie on the diagonal cells 1,1 to 5,5, with errors of 11.5 to 215.5 ps against bounds of 2.2 to 196.6 ps. The pulse width misses lie in the first two intervals (CLK high at 0.60 to 2.25 ns, CLK low at 2.25 to 5.15 ns). The complete tables of points are `build/release/lib/*.unseen.csv`.

The first build compared one point per table, the centre of the first grid interval, on the kit's 4-point index, and widened the bound of a class to twice the specification's where its own error needed it (setup at 1.20 V and recovery at 0.50 V). Its figures were these (`fivmin -j 7 liberty` on the tree of commit 6a618eb):

| Corner | Table | Direct (ps) | Table (ps) | Error (ps) |
|---|---|---|---|---|
| tt_1p20V_25C | D setup rise | 154.5 | 158.5 | +4.0 |
| tt_1p20V_25C | D setup fall | 137.6 | 144.6 | +7.0 |
| tt_1p20V_25C | D hold rise | -95.4 | -85.4 | +10.0 |
| tt_1p20V_25C | D hold fall | -52.4 | -47.9 | +4.5 |
| tt_1p20V_25C | RESET_B recovery | 159.3 | 165.3 | +6.0 |
| tt_1p20V_25C | RESET_B removal | -142.4 | -143.9 | -1.5 |
| tt_1p20V_25C | CLK high pulse | 213.3 | 201.8 | -11.5 |
| tt_1p20V_25C | CLK low pulse | 204.0 | 195.5 | -8.5 |
| tt_1p20V_25C | RESET_B low pulse | 224.5 | 201.0 | -23.5 |
| tt_0p50V_25C | D setup rise | 8955.6 | 9783.1 | +827.5 |
| tt_0p50V_25C | D setup fall | 4156.6 | 4520.1 | +363.5 |
| tt_0p50V_25C | D hold rise | 88.6 | -33.4 | -122.0 |
| tt_0p50V_25C | D hold fall | 110.9 | 542.4 | +431.5 |
| tt_0p50V_25C | RESET_B recovery | 9860.3 | 10565.8 | +705.5 |
| tt_0p50V_25C | RESET_B removal | -8721.6 | -9020.1 | -298.5 |
| tt_0p50V_25C | CLK high pulse | 13402.5 | 13469.5 | +67.0 |
| tt_0p50V_25C | CLK low pulse | 11550.3 | 12917.8 | +1367.5 |
| tt_0p50V_25C | RESET_B low pulse | 12881.5 | 12346.0 | -535.5 |

With the bounds of the first build, setup at 1.20 V and recovery at 0.50 V could not fail. Held to the specification's bound at every diagonal and corner cell on the kit's index, every class misses at 1.20 V, and the off-diagonal corner cell (first constrained, last related interval) is the worst point of every two-dimensional table there.

### Constraint index

The constraint survey (`fivmin survey --part constraint`) bisects the centre of every grid cell of every constraint table and compares it with the interpolation. It placed the index points. The survey of each index was run on the tables that `fivmin -j 6 liberty` (`-j 3` for the 9-point index at 1.20 V) wrote into a build folder of its own, with `fivmin -j 3` to `-j 6` `survey --part constraint`. The 0.50 V survey of the 9-point index ran on the release build, as named below. The kit-index run used the working tree of commit 945c7c5 with this repair's first prediction rule, and the later runs the tree of commit 07b2088 with `--constraint-slew`, which is the index that commit 47b1945 builds in. The prediction rule changes an entry by at most the stop width.

| Index (ns before the slew scale) | Cells at 1.20 V | Over the bound at 1.20 V | Cells at 0.50 V | Over the bound at 0.50 V |
|---|---|---|---|---|
| kit: 0.0186, 0.516, 1.263, 2.507 | 63 | 19 | 63 | 16 |
| kit and 0.07, 0.16, 0.30 | 234 | 11 | not surveyed | |
| kit and 0.07, 0.16, 0.30, 0.85, 1.80 | 408 | 0 | 408 | 31 |

On the kit's index, the 1.20 V misses lie in the first constrained interval (18.6 to 516 ps), across every related interval. With three points added there, the misses that remain lie in the last two related intervals (0.52 to 2.51 ns), where the constraints are near zero and the bound is close to its 2 ps floor, with errors up to +5.5 ps for setup fall. The points at 0.85 and 1.80 ns split those intervals. The worst cell of each table on the kit's index and on the final index is below, as error in ps, the share of the bound, and the cell.

| Table | 1.20 V, kit index | 1.20 V, 9 points | 0.50 V, kit index |
|---|---|---|---|
| D setup rise | -11.0 (3.42, 0,2) | -1.0 (0.44, 2,7) | +827.8 (1.85, 0,0) |
| D setup fall | -5.5 (2.75, 0,2) | +1.5 (0.75, 0,4) | +363.7 (1.75, 0,0) |
| D hold rise | +13.0 (6.50, 0,2) | +1.5 (0.54, 3,7) | -122.0 (27.54, 0,0) |
| D hold fall | +10.5 (5.25, 0,1) | +1.5 (0.75, 4,6) | +431.8 (78.08, 0,0) |
| RESET_B recovery | -8.5 (2.36, 0,2) | +0.5 (0.25, 0,5) | +705.8 (1.43, 0,0) |
| RESET_B removal | +9.5 (2.85, 0,2) | -0.5 (0.25, 1,7) | -145.8 (0.81, 0,2) |
| CLK high pulse | -11.5 (1.08, 0) | +2.5 (0.45, 0) | -679.8 (0.39, 1) |
| CLK low pulse | -8.5 (0.83, 0) | +2.0 (0.31, 0) | +1367.5 (2.37, 0) |
| RESET_B low pulse | -23.5 (2.09, 0) | +3.5 (0.68, 0) | -535.3 (0.83, 0) |

Both corners use the same five points, because the slew scale carries the index to each corner. At 1.20 V the 9-point index meets the bound in every cell. At 0.50 V it does not. The survey of the release tables (`fivmin -j 5 --build build/release survey --part constraint --supply 0.5` after the release run) finds 31 of 408 cells over the bound: 17 of hold, 2 of pulse width, and 9 of setup, 2 of recovery and 1 of removal, which the unseen-point check keeps. The worst of those is setup fall at cell 3,4 (+91.6 ps against 29.4 ps), recovery at 1,5 (+41.0 ps against 3.2 ps) and removal at 0,4 (−55.5 ps against 10.9 ps). Their direct values are small (−589 to 63 ps) while neighbouring entries lie nanoseconds apart, so the bound there is only 3.2 to 29.4 ps. The 0.50 V index needs more points there, and until it has them these classes stand on `signoff/pending` with their survey errors, although the release build keeps them.

Setup and hold are also compared with a second method in `tests/test_pushout.py`. A sweep of trials at 1.20 V and the smallest slews gives the CLK to Q delay against skew, in steps of 25 ps and then 1 ps, and the skew where the delay crosses 1.1 times its long-skew value is read off by linear interpolation. `pytest -s tests/test_pushout.py` at commit 6a618eb gave these figures.

| Table | Bisection (ps) | Push-out crossing (ps) |
|---|---|---|
| D setup rise | 117.50 | 117.45 |
| D hold rise | -45.50 | -45.51 |

## Output loads

Every output carries the same load as the measured one, because the delay of Q depends on the load of Q_N. The change from the first build, which left Q_N open, is below. The old figures are from the libraries of commit 777f092 and the new ones from commit 6a618eb.

| Corner | Table | Slew (ns) | Load (pF) | Q_N open (ps) | Q_N loaded (ps) | Change |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | CLK to Q cell_rise | 0.0186 | 0.001 | 181.2 | 179.0 | -1.22 % |
| tt_1p20V_25C | CLK to Q cell_rise | 0.174 | 0.0234 | 307.0 | 297.3 | -3.16 % |
| tt_1p20V_25C | CLK to Q cell_rise | 2.507 | 0.3 | 1357.7 | 1344.7 | -0.95 % |
| tt_1p20V_25C | CLK to Q cell_fall | 0.0186 | 0.001 | 160.3 | 158.9 | -0.84 % |
| tt_1p20V_25C | CLK to Q cell_fall | 0.174 | 0.0234 | 275.2 | 269.7 | -1.98 % |
| tt_1p20V_25C | CLK to Q cell_fall | 2.507 | 0.3 | 1132.2 | 1126.2 | -0.53 % |
| tt_0p50V_25C | CLK to Q cell_rise | 0.5995 | 0.001 | 6711.9 | 6682.4 | -0.44 % |
| tt_0p50V_25C | CLK to Q cell_rise | 5.608 | 0.0234 | 11586.1 | 11269.7 | -2.73 % |
| tt_0p50V_25C | CLK to Q cell_rise | 80.82 | 0.3 | 67373.4 | 66961.8 | -0.61 % |
| tt_0p50V_25C | CLK to Q cell_fall | 0.5995 | 0.001 | 7613.7 | 7560.9 | -0.69 % |
| tt_0p50V_25C | CLK to Q cell_fall | 5.608 | 0.0234 | 12977.6 | 12564.6 | -3.18 % |
| tt_0p50V_25C | CLK to Q cell_fall | 80.82 | 0.3 | 73691.3 | 73220.4 | -0.64 % |

The same commit also shortened the wait before the first event of every delay deck, from the settle time to 2 calibration delays, while the flop is held in reset. That change was not measured on its own, so the figures above hold both.

## Grid survey

`fivmin survey` simulates the centre of every grid cell of every delay and transition table, 108 runs per corner, and compares each with the bilinear interpolation of the written table. The bound of each comparison is 5 % or 2 ps, whichever is larger. The run was `fivmin -j 7 liberty` then `fivmin -j 5 survey` on the working tree of commit 6a618eb, 648 comparisons per corner.

| Arc | Table | Worst error at 1.20 V | Worst error at 0.50 V |
|---|---|---|---|
| CLK to Q | cell_rise | -1.09 % | -1.05 % |
| CLK to Q | cell_fall | -1.13 % | -1.16 % |
| CLK to Q | rise_transition | +0.91 % | -0.91 % |
| CLK to Q | fall_transition | +0.31 % | -0.47 % |
| CLK to Q_N | cell_rise | -1.30 % | -1.26 % |
| CLK to Q_N | cell_fall | -1.33 % | -1.14 % |
| CLK to Q_N | rise_transition | -0.51 % | -1.30 % |
| CLK to Q_N | fall_transition | -0.95 % | +0.98 % |
| RESET_B to Q | cell_fall | -1.28 % | -1.09 % |
| RESET_B to Q | fall_transition | +0.45 % | -1.40 % |
| RESET_B to Q_N | cell_rise | -1.40 % | -1.17 % |
| RESET_B to Q_N | rise_transition | -0.62 % | -1.38 % |

The worst comparison uses 0.28 of its bound at both corners. Delay errors are largest between the two slowest slew points, where delay bends with slew. The loads of 3, 6 and 12 fF were added to the kit's load index because the kit's first load interval, from 1 fF to 23.4 fF, is too wide for the transition tables. A survey of the method before commit 6a618eb, on the kit's index alone, shows it. That run used a copy of commit 2c108ae with `ADDED_LOADS` emptied, then `fivmin -j 6 liberty` and `fivmin -j 6 survey`, 432 comparisons per corner. Every worst point lay at 12.2 fF, and three tables missed the bound.

| Corner | Arc | Table | Worst error, kit loads only | Of the bound |
|---|---|---|---|---|
| tt_1p20V_25C | CLK to Q_N | fall_transition | -8.16 % | 1.63 |
| tt_0p50V_25C | CLK to Q_N | rise_transition | -8.46 % | 1.69 |
| tt_0p50V_25C | RESET_B to Q_N | rise_transition | -9.04 % | 1.81 |

At one survey point of commit 1cf2920 (CLK to Q fall transition, 60.8 ns slew, 2 fF) fivmin's own run read 646.5 ps and the table 648.3 ps, while the sign-off command's run at the same point read 674.3 ps. That 4 % was inside the sign-off bound, and its cause has not been found. The step test below covers the first slew point and the smallest load only.

## Pin capacitance

Each input is swept from rail to rail and back with the other inputs held in each of their states. The written figure is the largest rise and the largest fall over those states. The run is the `fivmin -j 2 liberty` step of `.ci/run` at commit 0c03689, and the per-state figures are in `build/lib/*.json`.

| Pin | States | 1.20 V rise / fall (fF) | 0.50 V rise / fall (fF) | Spread over states |
|---|---|---|---|---|
| CLK | D = 0, 1 | 3.749 / 3.749 | 3.280 / 3.280 | below 0.01 % |
| D | CLK = 0, 1 | 1.720 / 1.720 | 1.504 / 1.504 | below 0.01 % |
| RESET_B | CLK, D = 00 to 11 | 4.487 / 4.327 | 3.805 / 3.559 | 14 % to 18 %, largest at CLK = 0, D = 1 |

Before commit 0c03689, RESET_B was measured at CLK = 0, D = 0 only, which wrote 3.876 fF at 1.20 V and 3.148 fF at 0.50 V. The second figure lay below every state of the sign-off command's own run in `.ci/run` at commit 1cf2920 (3.229 to 3.887 fF).

## Second-method comparisons

These run in `make test`. The first five rows are from `pytest -s tests/test_comparisons.py` at commit 0c03689, and the runs behind the others are named in their rows.

| Figure | Second method | Result |
|---|---|---|
| pin capacitance at 1.20 V | small-signal AC at 49 biases from rail to rail, averaged | CLK 3.748 against 3.749 fF, D 1.720 against 1.720 fF |
| pin capacitance at 1.20 V | small-signal AC at VDD/2 only | 5.26 (CLK) and 5.14 (D) times the swing figure, a listed miss |
| settle time and outcome at 0.40 V | Q held off the rail by a resistor, and read off the samples | held Q is "no edge", open Q settles at 44.44 ns on both readings |
| smallest-load transition and delay at 0.50 V | maximum step halved | moved by 0.35 % at most (rise transition) |
| delay and transition | hand calculation on piecewise-linear ramps, on their corner points and resampled | agree within 1 fs |
| Monte Carlo nominal sample, delay and transition, 1.20 to 0.40 V | the delay deck at the Monte Carlo point (`fivmin mc`, tree of commit c6a56b7) | within 0.18 % at every supply (0.102 ns of 56.55 ns, rising delay at 0.40 V) |
| Monte Carlo sigma over mean at 0.50 V | the `spread` bench of `signoff run`, 100 samples (`.ci/run` of commit c6a56b7) | ratio 1.000 for both edges (6.010 % rising, 6.628 % falling) |
| Monte Carlo outcome and captured value at 0.40 V | Q held near half the supply by a resistor (`pytest -s tests/test_montecarlo_runs.py` at commit 7a734ec) | both edges "no edge", no captured value, Q ends at 0.201 V and 0.199 V |

The AC figure at VDD/2 is not a fault of the swing measurement. At mid supply the first stage behind the pin is switching, and its gain multiplies the gate-drain capacitance. The test stays in as written and fails, and it is listed on `signoff/pending` as `miss:capacitance-ac-midsupply`.

## Low supplies

`build/venv/bin/python scripts/supply_steps.py -j 5` at commit ee90f9d measured CLK to Q at 6 fF and the first slew point of each corner.

| Supply (V) | Rise (ns) | Fall (ns) | Slower edge over the previous supply |
|---|---|---|---|
| 0.500 | 7.09 | 8.10 | |
| 0.475 | 10.46 | 12.39 | 1.53 |
| 0.450 | 16.18 | 19.90 | 1.61 |
| 0.425 | 26.28 | 33.50 | 1.68 |
| 0.400 | 44.56 | 58.53 | 1.75 |

The delay grows 2.5 times from 0.50 to 0.45 V and 2.9 times from 0.45 to 0.40 V, so a 50 ns Monte Carlo window would already cut off the nominal flop at 0.40 V. These figures stand behind rows S1 and S2 of the design review.
