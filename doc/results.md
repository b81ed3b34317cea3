# Results

This page gives the measured accuracy of the `sg13g2_dfrbp_1` libraries at 1.20 V and 0.50 V. Each figure names the run that made it. The Monte Carlo figures use the default base seed 1, and nothing else is random.

## Sign-off

You sign off the CI sample with `make signoff`, which runs `signoff run` with `signoff/fivmin.toml` on the libraries that `make sample` wrote to `build/lib/`, with `signoff/fivmin_latch.toml` on the latch library in `build/latch/lib/` and with `signoff/fivmin_gate.toml` on the clock-gate library in `build/gate/lib/`. The sample holds `sg13g2_dfrbp_1` at 1.20 V and 0.50 V, and `sg13g2_dlhrq_1` and `sg13g2_slgcp_1` at 1.20 V, with the constraint tables of `CI_TABLES` in the `Makefile` at 1.20 V (the D setup tables of the flop and of the latch) and none of the clock gate. Every other table, `sg13g2_dfrbpq_2`, `sg13g2_sdfbbp_1`, `sg13g2_dllrq_1`, and the latch and the clock gate at 0.50 V are built by `make release` and judged by `signoff/fivmin_release.toml`, `signoff/fivmin_release2_1p20V.toml` and `signoff/fivmin_release2_0p50V.toml`.

The `signoff/fivmin.toml` and `signoff/fivmin_latch.toml` rows come from `make sample` and `make signoff` in the `.ci/run` of commit 1f3a00c on a clean clone, the `signoff/fivmin_release.toml` row from `signoff run signoff/fivmin_release.toml` on the rebuild under Hold after a late data move, and the `signoff/fivmin_release2_1p20V.toml` and `signoff/fivmin_release2_0p50V.toml` rows from `signoff run` after `make release2-1p20V` and `make release2-0p50V` on the second and third rebuilds there. The figures of the other rows come from `make release-check JOBS=8` in a clean clone of commit 972f2eb with an empty HOME, which reused the results stored by the runs of the same decks in `.ci/run` of commit 083f5ab and in a release build of commit d9b2992 (`fivmin -j 6 --build build/release liberty` over the four cells at both corners, in a clean clone). The release libraries of that build equal those of commit 75a0ef2 in every figure, and the release build left out exactly the classes of the earlier run, with the same errors.

| Configuration | Libraries | Arcs against ngspice | Other checks | Verdict |
|---|---|---|---|---|
| `signoff/fivmin.toml` | `sg13g2_dfrbp_1` at 1.20 V and 0.50 V | 56 of 56 | rebuilt, reference at 1.20 V, liberty, logic, the `spread` bench (2 of 2) and the faults (4 of 4) | SIGNOFF PASS |
| `signoff/fivmin_latch.toml` | `sg13g2_dlhrq_1` at 1.20 V | 29 of 29 | rebuilt, reference, liberty, logic | SIGNOFF PASS |
| `signoff/fivmin_release.toml` | four cells at 1.20 V and 0.50 V, the libraries of the rebuild with the late history under Hold after a late data move | 226 of 226 | lock, rebuilt, reference at 1.20 V, liberty, logic | SIGNOFF PASS |
| `signoff/fivmin_gate.toml` | `sg13g2_slgcp_1` at 1.20 V, commit 180110c | 11 of 11 | lock, rebuilt, reference, liberty, logic, the fault (1 of 1) | SIGNOFF PASS |
| `signoff/fivmin_release2_1p20V.toml` | `sg13g2_sdfbbp_1` and `sg13g2_slgcp_1` at 1.20 V, the library of the rebuild with the late history under Hold after a late data move | 81 of 81 | lock, rebuilt, reference, liberty, logic | SIGNOFF PASS |
| `signoff/fivmin_release2_0p50V.toml` | `sg13g2_sdfbbp_1` and `sg13g2_slgcp_1` at 0.50 V, the library of the rebuild with the late history under Hold after a late data move | 77 of 77 | lock, rebuilt, liberty, logic; no kit table at 0.50 V | SIGNOFF PASS |
| `signoff/fivmin_release2.toml`, both corners, before the split | `sg13g2_sdfbbp_1` and `sg13g2_slgcp_1` at 1.20 V and 0.50 V, the libraries of commit 5e2947b, written before the late history | 174 of 174 | lock, rebuilt, reference at 1.20 V, liberty, logic | SIGNOFF PASS |

The command notes the constraint classes that each library leaves out: setup and hold of D in the CI sample at 0.50 V, where CI searches no constraints, and hold of D at 1.20 V, which CI does not search; hold of D in the latch sample, where CI searches the setup tables only; hold of D of all four cells of `lib/release/` at both corners and setup of D of `sg13g2_dlhrq_1` at 0.50 V; hold of GATE and SCE of `sg13g2_slgcp_1` at both corners in `lib/release2/`, and hold of D, SCD and SCE of `sg13g2_sdfbbp_1` at both corners there. The note does not name the pulse width, recovery and removal classes that the release build also leaves out, which stand on `signoff/pending`. It notes the constraints at 1.20 V as 4 % (flop), 9 % (latch), 8 % (release) and 8 % (second release, 7.98 %) from the kit's at the median, and does not judge them. The `.ci/run` of commit 083f5ab, with 2 workers beside a loaded machine, gave the same two CI verdicts.

The run below is the older `.ci/run` on a clean clone of commit 47b1945 with 2 workers and an empty HOME, when the sample searched every constraint table of `sg13g2_dfrbp_1` at 1.20 V.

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

After the long-skew reference and the removal watch time changed the 0.50 V tables, `signoff run signoff/fivmin_release.toml` on the release libraries of commit 2a981ea (the build named under Constraints) ended SIGNOFF PASS with 67 of 67 arcs, again noting that the 0.50 V library leaves out the hold of D.

The 0.50 V corner has no kit table to compare with, so the reference check covers 1.20 V only. The kit median was 2.05 % before commit 6a618eb, which loaded Q_N (see Output loads below). The command compares constraints only roughly: it checks that the cell works a little beyond each entry and is disturbed 30 % short of it. Their bounds between grid points are fivmin's own, below.

## Constraints

Each constraint class is judged at its unseen points: the centre of every diagonal grid cell, of the two off-diagonal corner cells (first constrained and last related interval, and the reverse), and of every interval of a pulse width table. A direct bisection at each point is compared with the table's bilinear interpolation, and the error is the table's value less the direct one. Each point is held to the specification's bound there, 5 % of the direct value or 2 ps, whichever is larger. No class has a wider bound. The push-out spread below is the property of the method that a wider bound could rest on, and no class uses it. A class with any point over its bound is left out of the library with all its tables.

The figures below are from the release build, `fivmin -j 4 --build build/release liberty --supply 1.2 --supply 0.5 --cell sg13g2_dfrbp_1` on the tree of commit 2a981ea, on the 9-point index described under Constraint index, with the long-skew reference and the removal watch time described below. The 1.20 V tables and unseen points are the same as those of the release build of commit 47b1945, and at 0.50 V only setup rise, recovery, the CLK low pulse and removal changed.

| Corner | Class | Points | Over the bound | Worst point (table, cell) | Direct (ps) | Error (ps) | Bound (ps) | Verdict |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | setup | 20 | 0 | D setup rise, 0,0 | 115.7 | +1.5 | 5.79 | kept |
| tt_1p20V_25C | hold | 50 | 1 | D hold fall D-late, 0,0 | 16.9 | +3.0 | 2.00 | left out |
| tt_1p20V_25C | recovery | 10 | 0 | RESET_B recovery, 1,1 | 130.6 | +1.5 | 6.53 | kept |
| tt_1p20V_25C | removal | 10 | 0 | RESET_B removal, 0,0 | -102.0 | -1.0 | 5.10 | kept |
| tt_1p20V_25C | pulse width | 24 | 0 | RESET_B low pulse, 0 | 103.6 | +3.5 | 5.18 | kept |
| tt_0p50V_25C | setup | 20 | 0 | D setup fall, 4,4 | 4618.2 | +101.9 | 230.91 | kept in the release build, misses between points in the survey |
| tt_0p50V_25C | hold | 50 | 14 | D hold rise, 3,3 | -44.2 | -39.5 | 2.21 | left out |
| tt_0p50V_25C | recovery | 10 | 0 | RESET_B recovery, 1,1 | 8383.4 | +125.9 | 419.17 | kept in the release build, misses between points in the survey |
| tt_0p50V_25C | removal | 10 | 0 | RESET_B removal, 1,1 | -6669.1 | -70.4 | 333.45 | kept in the release build, misses between points in the survey |
| tt_0p50V_25C | pulse width | 24 | 2 | CLK high pulse, 0 | 4426.3 | +296.1 | 221.32 | left out |

The worst point is the one with the largest error against its own bound. Every point over the bound stands on `signoff/pending` with its error and bound. The hold rows count the points of the three histories of each hold table, from the rebuild under Hold after a late data move; their at-rest points are the same as those of the earlier build. At 0.50 V the at-rest and moved hold misses lie on the diagonal cells 1,1 to 5,5, with errors of 11.5 to 215.5 ps against bounds of 2.2 to 196.6 ps, and the late history misses in cell 0,0. The pulse width misses lie in the first two intervals (CLK high at 0.60 to 2.25 ns, CLK low at 2.25 to 5.15 ns). The complete tables of points are `build/release/lib/*.unseen.csv`, one a cell and corner.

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

### The second flop and the latches

The classes of `sg13g2_dfrbpq_2`, `sg13g2_dlhrq_1` and `sg13g2_dllrq_1` are judged the same way. The figures below are from `make release-check JOBS=8` in a clean clone of commit 75a0ef2, whose release build is `fivmin --build build/release liberty --supply 1.2 --supply 0.5` over the four cells on the 9-point index, with results stored by earlier runs of the same decks reused. Its release sign-off, `signoff run signoff/fivmin_release.toml`, ended SIGNOFF PASS with 238 of 238 arcs once the libraries of that build were committed in `lib/release/`. The hold rows are from the rebuild under Hold after a late data move, whose sign-off ended SIGNOFF PASS with 226 of 226 arcs. A flop's reset pulse width is the greater of two searches, with CLK low and with CLK high, because the sign-off command found the cell still failing at 87.71 ps of RESET_B low with CLK high where the CLK-low table gave 81.24 ps.

| Cell | Corner | Class | Points | Over the bound | Worst point (table, cell) | Direct (ps) | Error (ps) | Bound (ps) | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| `sg13g2_dfrbpq_2` | tt_1p20V_25C | setup | 20 | 0 | D setup_rising fall_constraint, 1,1 | 116.0 | +1.5 | 5.80 | kept |
| `sg13g2_dfrbpq_2` | tt_1p20V_25C | hold | 50 | 1 | D hold_rising fall_constraint/D-late, 0,0 | 15.2 | +3.0 | 2.00 | left out |
| `sg13g2_dfrbpq_2` | tt_1p20V_25C | recovery | 10 | 0 | RESET_B recovery_rising rise_constraint, 0,7 | -8.2 | +0.5 | 2.00 | kept |
| `sg13g2_dfrbpq_2` | tt_1p20V_25C | removal | 10 | 0 | RESET_B removal_rising rise_constraint, 0,0 | -99.9 | -1.0 | 4.99 | kept |
| `sg13g2_dfrbpq_2` | tt_1p20V_25C | pulse width | 32 | 0 | CLK min_pulse_width rise_constraint, 0,0 | 93.8 | +4.0 | 4.69 | kept |
| `sg13g2_dfrbpq_2` | tt_0p50V_25C | setup | 20 | 0 | D setup_rising fall_constraint, 4,4 | 4592.4 | +103.2 | 229.62 | kept |
| `sg13g2_dfrbpq_2` | tt_0p50V_25C | hold | 50 | 13 | D hold_rising fall_constraint, 4,4 | -11.4 | +18.5 | 2.00 | left out |
| `sg13g2_dfrbpq_2` | tt_0p50V_25C | recovery | 10 | 0 | RESET_B recovery_rising rise_constraint, 1,1 | 8337.9 | +121.0 | 416.89 | kept |
| `sg13g2_dfrbpq_2` | tt_0p50V_25C | removal | 10 | 0 | RESET_B removal_rising rise_constraint, 1,1 | -6556.3 | -65.6 | 327.82 | kept |
| `sg13g2_dfrbpq_2` | tt_0p50V_25C | pulse width | 32 | 1 | CLK min_pulse_width fall_constraint, 1,0 | 7139.7 | +477.6 | 356.98 | left out |
| `sg13g2_dlhrq_1` | tt_1p20V_25C | setup | 20 | 0 | D setup_falling fall_constraint, 3,3 | 33.2 | +0.5 | 2.00 | kept |
| `sg13g2_dlhrq_1` | tt_1p20V_25C | hold | 60 | 3 | D hold_falling fall_constraint/D-late, 1,1 | 6.4 | +4.5 | 2.00 | left out |
| `sg13g2_dlhrq_1` | tt_1p20V_25C | recovery | 10 | 0 | RESET_B recovery_falling rise_constraint, 4,4 | -46.1 | +1.0 | 2.31 | kept |
| `sg13g2_dlhrq_1` | tt_1p20V_25C | removal | 10 | 0 | RESET_B removal_falling rise_constraint, 3,3 | 58.6 | -1.0 | 2.93 | kept |
| `sg13g2_dlhrq_1` | tt_1p20V_25C | pulse width | 16 | 1 | RESET_B min_pulse_width fall_constraint, 0,0 | 88.4 | +4.5 | 4.42 | left out |
| `sg13g2_dlhrq_1` | tt_0p50V_25C | setup | 20 | 1 | D setup_falling rise_constraint, 2,2 | 7173.7 | +788.4 | 358.68 | left out |
| `sg13g2_dlhrq_1` | tt_0p50V_25C | hold | 60 | 4 | D hold_falling fall_constraint/D-late, 0,0 | -188.9 | +161.0 | 9.45 | left out |
| `sg13g2_dlhrq_1` | tt_0p50V_25C | recovery | 10 | 0 | RESET_B recovery_falling rise_constraint, 3,3 | 1862.8 | +72.2 | 93.14 | kept |
| `sg13g2_dlhrq_1` | tt_0p50V_25C | removal | 10 | 1 | RESET_B removal_falling rise_constraint, 7,7 | 836.4 | -44.0 | 41.82 | left out |
| `sg13g2_dlhrq_1` | tt_0p50V_25C | pulse width | 16 | 1 | GATE min_pulse_width rise_constraint, 0,0 | 3801.2 | +260.2 | 190.06 | left out |
| `sg13g2_dllrq_1` | tt_1p20V_25C | setup | 20 | 0 | D setup_rising fall_constraint, 0,0 | 94.5 | +2.0 | 4.72 | kept |
| `sg13g2_dllrq_1` | tt_1p20V_25C | hold | 60 | 3 | D hold_rising rise_constraint/D-late, 0,0 | -8.2 | +3.0 | 2.00 | left out |
| `sg13g2_dllrq_1` | tt_1p20V_25C | recovery | 10 | 0 | RESET_B recovery_rising rise_constraint, 4,4 | -61.3 | +1.0 | 3.06 | kept |
| `sg13g2_dllrq_1` | tt_1p20V_25C | removal | 10 | 0 | RESET_B removal_rising rise_constraint, 4,4 | 79.5 | -1.0 | 3.97 | kept |
| `sg13g2_dllrq_1` | tt_1p20V_25C | pulse width | 16 | 1 | RESET_B min_pulse_width fall_constraint, 0,0 | 88.4 | +4.5 | 4.42 | left out |
| `sg13g2_dllrq_1` | tt_0p50V_25C | setup | 20 | 0 | D setup_rising fall_constraint, 0,0 | 4072.3 | +120.0 | 203.62 | kept |
| `sg13g2_dllrq_1` | tt_0p50V_25C | hold | 60 | 6 | D hold_rising fall_constraint/D-late, 0,0 | 370.4 | +343.6 | 18.52 | left out |
| `sg13g2_dllrq_1` | tt_0p50V_25C | recovery | 10 | 1 | RESET_B recovery_rising rise_constraint, 1,1 | 36.8 | +7.5 | 2.00 | left out |
| `sg13g2_dllrq_1` | tt_0p50V_25C | removal | 10 | 0 | RESET_B removal_rising rise_constraint, 1,1 | 1699.4 | +27.0 | 84.97 | kept |
| `sg13g2_dllrq_1` | tt_0p50V_25C | pulse width | 16 | 1 | GATE_N min_pulse_width fall_constraint, 0,0 | 3492.7 | +360.1 | 174.64 | left out |

Both latches share the reset pulse width at 1.20 V, 88.4 ps at the first interval, and its interpolated value lies 4.5 ps over it, 0.08 ps beyond the bound, so that class is left out of both. Every class left out stands on `signoff/pending` with its error and bound.

### The scan flop and the clock gate

`sg13g2_sdfbbp_1` and `sg13g2_slgcp_1` are built by the second release build, `fivmin --build build/release2 liberty --supply 1.2 --supply 0.5 --cell sg13g2_sdfbbp_1 --cell sg13g2_slgcp_1` on the 9-point index, on the tree of commit df979df. The clock gate was run first, alone, with 7 workers (`--cell sg13g2_slgcp_1`), and the scan flop in a build folder of its own with 8 workers at nice 19 beside it; the full command then wrote both libraries from the stored results, the scan flop's copied into `build/release2`. The hold rows are from the rebuilds with the late history under Hold after a late data move, whose other rows and tables came out the same. Each class is judged as for the other cells.

| Cell | Corner | Class | Points | Over the bound | Worst point (table, cell) | Direct (ps) | Error (ps) | Bound (ps) | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| `sg13g2_sdfbbp_1` | tt_1p20V_25C | setup | 60 | 0 | D setup_rising fall_constraint, 0,7 | -95.6 | +1.5 | 4.78 | kept |
| `sg13g2_sdfbbp_1` | tt_1p20V_25C | hold | 180 | 2 | SCE hold_rising rise_constraint/SCE-late, 1,1 | -11.2 | +2.5 | 2.00 | left out |
| `sg13g2_sdfbbp_1` | tt_1p20V_25C | recovery | 20 | 2 | SET_B recovery_rising rise_constraint, 6,6 | 141.9 | +9.0 | 7.10 | left out |
| `sg13g2_sdfbbp_1` | tt_1p20V_25C | removal | 20 | 0 | SET_B removal_rising rise_constraint, 0,0 | 30.1 | +0.5 | 2.00 | kept |
| `sg13g2_sdfbbp_1` | tt_1p20V_25C | pulse width | 48 | 0 | CLK min_pulse_width rise_constraint, 0,0 | 100.3 | +3.0 | 5.01 | kept |
| `sg13g2_sdfbbp_1` | tt_0p50V_25C | setup | 60 | 0 | D setup_rising fall_constraint, 4,4 | 4738.0 | +74.3 | 236.90 | kept |
| `sg13g2_sdfbbp_1` | tt_0p50V_25C | hold | 180 | 7 | SCE hold_rising rise_constraint/SCE-late, 1,1 | -529.2 | +258.5 | 26.46 | left out |
| `sg13g2_sdfbbp_1` | tt_0p50V_25C | recovery | 20 | 4 | SET_B recovery_rising rise_constraint, 5,5 | 1101.7 | +152.9 | 55.08 | left out |
| `sg13g2_sdfbbp_1` | tt_0p50V_25C | removal | 20 | 0 | SET_B removal_rising rise_constraint, 0,0 | 1487.6 | -31.8 | 74.38 | kept |
| `sg13g2_sdfbbp_1` | tt_0p50V_25C | pulse width | 48 | 2 | CLK min_pulse_width rise_constraint, 1,0 | 6624.2 | +591.2 | 331.21 | left out |
| `sg13g2_slgcp_1` | tt_1p20V_25C | setup | 40 | 0 | GATE setup_rising rise_constraint, 0,0 | 84.5 | +2.5 | 4.22 | kept |
| `sg13g2_slgcp_1` | tt_1p20V_25C | hold | 120 | 4 | SCE hold_rising rise_constraint/SCE-late, 4,4 | 411.1 | -31.2 | 20.56 | left out |
| `sg13g2_slgcp_1` | tt_0p50V_25C | setup | 40 | 0 | GATE setup_rising rise_constraint, 0,0 | 3869.7 | +168.4 | 193.49 | kept |
| `sg13g2_slgcp_1` | tt_0p50V_25C | hold | | | | | | | not searched by `make release2-0p50V` |

The clock gate keeps its setup class at both corners and leaves its hold class out at both: at 1.20 V its late history misses, and at 0.50 V `make release2-0p50V` does not search it. Its worst setup point at 0.50 V lies in the first diagonal cell of GATE setup rise, at 87 % of the bound. A setup fall trial whose CLK high phase ends while GCLK carries its small bump after the CLK edge adds the CLK fall to that bump: at 0,0 of GATE setup fall the entry is 2542.7 ps with CLK high for 15 calibration delays and 2528.7 ps with 30, 60 or 240 (the tables' trial decks, run by a probe script that is not kept on the tree of commit df979df), so for a high phase that short the table is up to 14 ps low there, against a bound of 126 ps. Between grid points off the diagonal, which the unseen points do not hold, the at-rest hold rise tables miss the bound: at the centre of grid cell 1,4 (constrained 3.71 ns, related 22.0 ns) a direct bisection needs 340.0 ps of GATE against the table's 297.0 ps (bound 17.0 ps) and 164.6 ps of SCE against 123.1 ps (bound 8.2 ps), from `constraint.direct_points` in a probe script that is not kept, on the tree of commit df979df (`signoff/pending`, `survey:new-cells`).
The SET_B recovery of the scan flop grows steeply with slew along the diagonal: at 1.20 V the direct bisections read 38.6, 79.5, 150.9 and 259.1 ps over the last four diagonal cells, so the bilinear table lies above the curve between points, by up to 9.0 ps at cell 6,6. It leaves the recovery class out at both corners, with the RESET_B table, whose points all pass. The pulse width class misses at 0.50 V only in the second interval of the CLK tables, as for the other two flops. Every class left out stands on `signoff/pending` with its error and bound.

`signoff run signoff/fivmin_release2.toml`, the configuration of both corners before each corner had its own, on the libraries of the moved-history rebuild under Hold after a late data move, then committed in `lib/release2/`, ended SIGNOFF PASS with 174 of 174 arcs (run on the tree of the commit that adds the moved history), 6 of 6 logic items and 20 of 20 liberty items, noting that the 0.50 V library leaves out the clock gate's hold of GATE and SCE, and the reference check at 1.20 V (kit median 3.00 % of the delay and slew entries; constraints 9.46 % from the kit's at the median, noted and not judged). The logic check read the scan flop's `ff` group with both preset variables and the clock gate's `latch` group against the transistors, and OpenSTA and Yosys read the clock-gate attributes and the scan flop's `test_cell` without a warning. In the CI sample, `signoff run signoff/fivmin_gate.toml` on the clock gate at 1.20 V ended SIGNOFF PASS with 11 of 11 arcs, a kit median of 1.40 % and its planted fault caught. `signoff run signoff/fivmin_release2_1p20V.toml` on the 1.20 V library of the rebuild with the late history ended SIGNOFF PASS with 81 of 81 arcs, 3 of 3 logic items and 10 of 10 liberty items, noting that the library leaves out the hold of D, SCD and SCE of the scan flop and of GATE and SCE of the clock gate (kit median 3.00 % of the delay and slew entries; constraints 7.98 % from the kit's at the median, noted and not judged).

### High time of a returning clock

In the clock gate's trials CLK goes back low after its high time. An enable that changes close to the CLK edge leaves the gate's latch near its balance point, and at 0.50 V the latch can resolve to the enabled state tens of ns into the high phase, when GCLK rises to the rail. A hold rise entry found with a short high time is then a property of the trial, and a longer clock high phase gets an extra GCLK pulse at an entry that STA reports as met. You read the entry against the high time below, from `build/venv/bin/python scripts/quiet_time.py -j 1 --cell sg13g2_slgcp_1 --vary high --table PIN/hold_rising/rise_constraint --supply 0.5 --row R --column C` with the high times as `--gap`, with the script as commit df979df holds it. Each entry is one bisection to 0.5 ps on the tables' own decks, with 10 fF on GCLK and the other enable low.

| High time (calibration delays) | At 0.50 V (ns) | GATE 0,0 | GATE 1,4 | GATE 2,5 | GATE 8,8 | SCE 0,0 | SCE 1,4 | SCE 2,5 |
|---|---|---|---|---|---|---|---|---|
| 15 | 22.69 | -2731.4 | -77.2 | not run | -28020.6 | -2895.0 | -246.3 | not run |
| 30 | 45.37 | -2608.8 | 79.0 | not run | -27991.4 | -2770.5 | -90.1 | not run |
| 60 | 90.75 | -2546.0 | 178.4 | not run | -27972.2 | -2706.3 | 9.6 | not run |
| 120 | 181.5 | -2532.0 | 202.4 | 400.6 | -27967.1 | -2692.2 | 33.6 | 219.0 |
| 240 | 363 | -2531.6 | 203.5 | 401.8 | -27967.1 | -2691.5 | 34.7 | 219.7 |
| 480 | 726 | not run | 203.5 | 401.8 | not run | not run | 34.7 | 219.7 |

Entries are in ps. The entry grows with the high time and stops moving by 240 calibration delays, so the tables hold CLK high for 240 (`RETURN_HIGH_DELAYS` in `fivmin/liberty/constraint.py`). At 1.20 V the GATE entry at 1,4 reads -40.8 ps at every high time from 15 to 240 calibration delays (0.68 to 10.8 ns). The second release build below was run with this high time.

### Hold after a late data move

A hold entry searched with the data pin at rest since the operating point does not hold after a move shortly before the edge. Each hold table is therefore searched in two more histories, with the pin moving to its held level as the last prelude event and with it moving at the setup entry, and the written entry is the greatest of the three (`doc/method.md`, Data pin history). You read how the moved history's entry falls as the pin rests longer below, from `build/venv/bin/python scripts/quiet_time.py -j 3 --cell CELL --supply V --table TABLE --row 1 --column 4` with the gaps as `--gap`, on the tree of this page's release builds. The script spaces every prelude event by the gap, so the latch is open twice the gap before it closes. Each entry is one bisection to 0.5 ps with 10 fF on each output.

| Gap (calibration delays) | `sg13g2_dlhrq_1` D hold fall rise, 0.50 V: gap (ns) | Entry (ps) | `sg13g2_sdfbbp_1` SCD hold rise fall, 1.20 V: gap (ns) | Entry (ps) |
|---|---|---|---|---|
| 10 | 15.1 | 421.0 | 0.45 | -31.7 |
| 20 | 30.2 | 368.1 | 0.90 | -32.0 |
| 40 | 60.5 | 296.9 | 1.80 | -32.4 |
| 80 | 121 | 209.4 | not run | |
| 111 | not run | | 5.00 | -33.4 |
| 160 | 242 | 110.8 | not run | |
| 1000 | not run | | 45.1 | -35.9 |

Both entries fall as the pin rests longer, so the tables' gap of 10 calibration delays gives the largest of these. With the pin at rest from the operating point, the same points read 258.8 ps and -37.3 ps.

The moved history was added to both release builds first (commit 5e2947b). How much it added over the history at rest, from the JSON records of those builds:

| Cell | Table | At 1.20 V (ps) | At 0.50 V (ps) |
|---|---|---|---|
| `sg13g2_dfrbp_1`, `sg13g2_dfrbpq_2` | D hold fall | 0.0 | -0.7 to +0.6 |
| `sg13g2_dlhrq_1` | D hold fall rise / fall | +1.1 to +2.2 / -0.3 to +0.5 | +72.8 to +295.9 / +0.1 to +2.3 |
| `sg13g2_dllrq_1` | D hold rise rise / fall | +0.1 to +7.4 / -0.4 to +0.4 | +124.0 to +390.7 / -2.7 to +2.6 |
| `sg13g2_sdfbbp_1` | D hold rise / fall | 0.0 to +0.5 / -0.5 to +0.5 | +2.9 to +6.6 / -0.3 to +0.8 |
| `sg13g2_sdfbbp_1` | SCD hold rise / fall | -0.3 to +0.8 / +4.1 to +8.4 | +8.4 to +46.8 / +138.7 to +661.6 |
| `sg13g2_sdfbbp_1` | SCE hold rise / fall | -0.3 to +7.0 / -0.2 to +3.2 | +71.7 to +260.5 / +37.7 to +393.5 |
| `sg13g2_slgcp_1` | GATE hold rise / fall | 0.0 to +1.0 / +0.3 to +5.7 | not finished |
| `sg13g2_slgcp_1` | SCE hold rise / fall | +0.1 to +1.0 / +1.5 to +5.1 | not finished |

Each range is the least and greatest difference over the 81 grid points.

The moved history still misses a move later in the cycle that meets setup. At 0.50 V, point 1,4 of `sg13g2_dllrq_1`, the setup rise entry lets D rise 4.267 ns after GATE_N rises, and the hold fall entry let it fall 0.163 ns before: STA passed both, and Q never rose. The late history moves the pin at the setup entry itself. At that point its search (`scripts/late_hold.py` on the committed library of commit e885394, and the same figure in the rebuild below) needs D to stay high until 8.535 ns after GATE_N rises, against a D to Q delay of 9.64 ns in the setup trial at its entry.

The first release libraries were built again from an empty result store, with eight processes, one a cell and corner: `fivmin -j N --build build/r-CELL-V liberty --supply V --cell CELL`, first on the tree of commit e885394 and then, stopped and started again in the same folders, on the tree of the commit that adds the late history, whose other decks are the same text. Then `fivmin -j 8 --build build/release liberty` with the `RELEASE` cells and corners of the `Makefile`, on a folder holding the merged results of the eight, found every run stored and wrote `lib/release/`. The late history against the greater of the other two:

| Cell | Table | Late entries at 1.20 V (ps) | Over the other two (ps) | Late entries at 0.50 V (ps) | Over the other two (ps) |
|---|---|---|---|---|---|
| `sg13g2_dfrbp_1` | D hold rise / fall | 23.0 to 713.8 / 4.9 to 607.8 | +68.4 to +978.0 / +27.7 to +841.6 | 1,520 to 80,171 / 435 to 64,445 | +1,550 to +96,635 / +329 to +71,707 |
| `sg13g2_dfrbpq_2` | D hold rise / fall | 22.8 to 713.2 / 3.9 to 567.7 | +71.7 to +981.5 / +26.1 to +796.6 | 1,531 to 79,843 / 439 to 64,265 | +1,562 to +97,073 / +353 to +72,060 |
| `sg13g2_dlhrq_1` | D hold fall rise / fall | 23.9 to 466.2 / -17.7 to 234.1 | +111.0 to +731.1 / -46.2 to +495.8 | -279 to 49,453 / -771 to 36,003 | +3,163 to +76,656 / -2,730 to +66,041 |
| `sg13g2_dllrq_1` | D hold rise rise / fall | -16.2 to 190.7 / -9.2 to 427.5 | -30.0 to +530.3 / +82.6 to +707.2 | -1,201 to 29,470 / 79 to 59,165 | -771 to +66,244 / +3,481 to +78,741 |

Each range is the least and greatest over the 81 grid points, from the JSON records that the build writes beside each library. The late entry is the greatest of the three at 81 of 81 points of every table but four: `sg13g2_dlhrq_1` D hold fall fall (59 at 1.20 V, 63 at 0.50 V) and `sg13g2_dllrq_1` D hold rise rise (63 and 72).

The class verdicts of the rebuild are in the tables above. Every hold class of the four cells now misses its unseen points at both corners, in its late history, and at 0.50 V the flops' hold classes miss at rest too, as before. So `lib/release/` holds no hold table, and every other table in it is the same as before. The late hold rise table of `sg13g2_dfrbp_1` rises by 60 to 95 ps from one diagonal cell centre to the next at 1.20 V (its unseen points in the CI sample of the commit that adds the late history, which still searched the flop's hold tables), and the late tables span tens of ns at 0.50 V (the table above). The 9-point index, placed for the tables at rest, is too coarse for them: at 1.20 V the misses lie in the first three diagonal cells, 2.0 to 4.5 ps over a bound of 2 ps, and at 0.50 V in the first five, up to 843 ps over a bound of 189 ps (`signoff/pending`, the `hold` rows).

Three index points more at 1.20 V keep these classes there. With 0.044, 0.115 and 0.23 ns added, the centres of the first three intervals, the D setup and hold tables of one cell at a time were built again on a 12-point index (`fivmin -j N --build B liberty --supply 1.2 --cell CELL`, the cell's D tables named with `--constraint-table` and the points with `--constraint-slew`, on the tree of commit 1f3a00c for the flop and of commit b62e212, which changes only the push-out spread, for the latches). Every unseen point of each hold class came within its bound:

| Cell | Hold unseen points | Worst against its bound (ps) |
|---|---|---|
| `sg13g2_dfrbp_1` | 65 of 65 | D hold fall 7,7, at rest and moved: +1.5 of 4.9 (late, 0,0: +0.5 of 2.0) |
| `sg13g2_dlhrq_1` | 78 of 78 | D hold fall fall, late, 2,2: +1.5 of 2.0 |
| `sg13g2_dllrq_1` | 78 of 78 | D hold rise rise, late, 2,2: +1.0 of 2.0 |

The index is unchanged: the added points would search every table at 1.20 V again, 144 entries a table against 81, in both release libraries and in the CI sample.

`scripts/hold_window.py` on the rebuilt `lib/release/` finds setup plus hold positive at every grid point of every hold class that it writes, as the search's floor makes it.

The second release build was run again at 1.20 V from an empty result store, on the tree of commit b78f622, with one process a cell, side by side for 2 hours and 13 minutes of wall time on 8 cores: `fivmin -j 4 --build build/r2-gate liberty --supply 1.2 --cell sg13g2_slgcp_1` and `fivmin -j 5 --build build/r2-flop liberty --supply 1.2 --cell sg13g2_sdfbbp_1`. Then `make release2-1p20V JOBS=8`, on the tree of the commit that gives each corner of this build a command of its own and on a folder holding the merged results of the two, found every run stored and wrote `lib/release2/fivmin_sg13g2_tt_1p20V_25C.lib`. The new library differs from the old one only in the command in its header and in the hold tables that it leaves out; every other table is the same. The late history against the greater of the other two:

| Cell | Table | Late entries at 1.20 V (ps) | Over the other two (ps) |
|---|---|---|---|
| `sg13g2_sdfbbp_1` | D hold rise / fall | -4.1 to 564.2 / -4.6 to 645.1 | +86.0 to +931.5 / +54.1 to +874.9 |
| `sg13g2_sdfbbp_1` | SCD hold rise / fall | -7.3 to 581.6 / -7.3 to 702.0 | +103.2 to +1029.0 / +76.4 to +971.3 |
| `sg13g2_sdfbbp_1` | SCE hold rise / fall | -48.1 to 353.2 / -4.1 to 668.1 | +101.5 to +517.5 / +58.1 to +854.0 |
| `sg13g2_slgcp_1` | GATE hold rise / fall | 28.8 to 712.3 / -8.6 to 295.0 | +78.4 to +1049.6 / -11.0 to +670.8 |
| `sg13g2_slgcp_1` | SCE hold rise / fall | 27.6 to 686.0 / -9.4 to 330.6 | +82.2 to +1065.6 / -8.2 to +684.0 |

Each range is the least and greatest over the 81 grid points, from the JSON record beside the library. The late entry is the greatest of the three at 81 of 81 points of every table but the clock gate's hold fall tables (78 for GATE, 79 for SCE). At the points that `scripts/late_hold.py` searched on the older tables, the build's late entries lie within 0.4 ps of that script's, below the 0.5 ps stop width: 305.2 against 304.8 ps (D rise 2,8), 581.6 against 581.6 (SCD rise 8,8), 126.2 against 126.2 (SCE rise 8,1), 266.8 against 266.6 (GATE rise 1,8) and 686.0 against 686.0 (SCE rise 8,8).

Both hold classes now miss their unseen points in the late history, so `lib/release2/` holds no hold table at 1.20 V (the table under The scan flop and the clock gate, and `signoff/pending`, the `hold` rows). The scan flop misses by +2.5 ps against 2 ps at SCE hold rise 1,1 (the run also counts D hold rise 0,0 at +2.0 ps, on the bound, as over it; `signoff/pending`, `miss:verdict-rounding`), and the clock gate by up to -31.2 ps against 20.6 ps at SCE hold rise 4,4, where the table lies below the direct value.

The 0.50 V corner was run again from an empty result store on the tree of commit ae0add6, whose product code 89548e7 leaves unchanged, as two processes side by side on 8 cores: `fivmin -j 7 --build build/r2-flop-050 liberty --supply 0.5 --cell sg13g2_sdfbbp_1` (started with `-j 5` and resumed from its stored results) and the clock gate with the four setup tables that `RELEASE2_050_TABLES` in the `Makefile` names. Then `make release2-0p50V JOBS=8`, on a folder holding the merged results of the two, found every run stored and wrote `lib/release2/fivmin_sg13g2_tt_0p50V_25C.lib`. The new library differs from the old one only in the order of the tables in its header command and in the scan flop's hold tables, which it leaves out; every other table is the same. The late history against the greater of the other two:

| Cell | Table | Late entries at 0.50 V (ps) | Over the other two (ps) |
|---|---|---|---|
| `sg13g2_sdfbbp_1` | D hold rise / fall | 401.9 to 73,946.9 / 17.4 to 65,693.7 | +5,489 to +99,167 / +1,857 to +82,974 |
| `sg13g2_sdfbbp_1` | SCD hold rise / fall | 390.7 to 77,618.4 / 79.5 to 71,095.5 | +6,164 to +109,175 / +2,346 to +92,657 |
| `sg13g2_sdfbbp_1` | SCE hold rise / fall | -2,552.2 to 42,476.8 / 113.6 to 67,379.7 | +2,257 to +63,880 / +2,016 to +85,849 |

The late entry is the greatest of the three at 81 of 81 points of every table. The hold class misses 7 of its 180 unseen points, all in the late history and in the first three diagonal cells, worst +258.5 ps against 26.5 ps at SCE hold rise 1,1 (`signoff/pending`, `arc:sg13g2_sdfbbp_1/hold/tt_0p50V_25C`). So `lib/release2/` holds no hold table at either corner. `tests/test_release2_hold.py` runs, for each scan-flop hold table that the committed 0.50 V library writes, the pulse from the written setup entry to the written hold entry at grid point 0,0; on the library written before the late history the flop lost that pulse in all six tables.

The late history of D hold fall of `sg13g2_dfrbp_1` at 1.20 V misses its first diagonal cell, 19.85 ps in the table against 16.85 ps direct, +3.0 ps against the 2 ps floor of the bound (`make sample` on the tree of the commit that adds the late history, when the CI sample still searched the flop's hold tables; the release build's row on `signoff/pending` gives the same error). `tests/test_late_search.py` searches that table in its three histories on the first two points of the kit's index, where its run on the tree of the commit that takes the hold tables out of the sample read late entries of 4.9, 110.6, 144.7 and 217.0 ps, each 27.8 to 308.9 ps over the other two. The late tables grow by about 90 ps an index step along the diagonal there, where the at-rest tables move by a few ps.

### Long-skew reference

Each capture is judged against the delay of a trial at a long skew, and a 10 % push-out from that delay is the pass limit. The long skew starts at 15 calibration delays plus both full ramps. It is doubled until doubling it once more moves the delay by less than 0.1 %, up to 10 times, and the figures of that skew are the reference. A slew whose delay still moves after 10 doublings, or whose long-skew trial fails or is garbled, gets no reference, and its table entries are errors. Every reference, with its skew, its delay and the delay at twice the skew, is in the `references` list of each table in `build/release/lib/*.json`.

The run was `fivmin -j 6 --build build/release liberty --supply 1.2 --supply 0.5 --cell sg13g2_dfrbp_1` on the tree of commit 313e207, and the tables before the rule are those of the release build of commit 47b1945.

| Corner | Tables | Related slews that needed doublings | Most doublings | Largest change at the reference |
|---|---|---|---|---|
| tt_1p20V_25C | all 8 capture tables | none | 0 | 0.021 % (CLK low pulse) |
| tt_0p50V_25C | setup fall, hold rise and fall, CLK high pulse, RESET_B low pulse | none | 0 | 0.073 % (setup fall) |
| tt_0p50V_25C | setup rise, recovery, CLK low pulse | 0.60, 2.26, 5.16 and 9.67 ns | 7 (3.16 µs at 0.60 ns) | 0.094 % |

At 1.20 V the first skew already meets the rule in every table, and no entry moved. At 0.50 V, every capture in which Q rises after a long wait with D high (setup rise, recovery and the CLK low pulse) is slower at the first skew than after microseconds. At the 0.60 ns slew of setup rise the delay falls from 7102.8 ps at 24.7 ns to 7003.1 ps at 3.16 µs, by 0.14 to 0.26 % a doubling, while a hold trial reads exactly the same delay at every skew, because its D edge comes after the capture. The same two decks at 24.7 ns and 197.5 ns, run once more with half the maximum step, read 5.8 and 5.3 ps later, and the fall between them was 41.4 ps against 40.9 ps, so the fall is the cell's, not the time step's. That check was run on the tree of commit 5f17b99 by a script that is not kept in the repository. The 1.4 % lower reference tightens the push-out limit, so the entries in the four smallest related slews grew:

| Table at 0.50 V | Entries moved | First entry, before and after (ps) | Largest move (ps) |
|---|---|---|---|
| D setup rise | 36 of 81 | 8124.0, 8253.6 | +217.3 (row 8, column 0) |
| RESET_B recovery | 36 of 81 | 8495.8, 8625.1 | +190.2 (row 8, column 0) |
| CLK low pulse | 4 of 9 | 7360.7, 7490.4 | +129.6 (first entry) |

The unseen-point verdicts of every class stayed as they were. Row T7 of the design review named the reference as the cause of a 0.56 ns difference in hold rise. The hold reference does not move with the skew, so the rule does not change the hold tables, and the second method below finds another cause.

### Push-out spread

The 10 % push-out limit is a definition, and where the delay falls slowly with the skew a small change of it moves an entry far. `fivmin survey --part spread` searches every grid point of the first, middle and last rows of every capture table, and every entry of a pulse width table, again with the limit at 9 % and at 11 %. The spread of a point is the distance between the two entries, and each point is compared with twice the specification's bound at its table entry. Removal has no push-out limit, so it has no spread. The runs were `fivmin -j 2 survey --part spread --supply 1.2` and `fivmin -j 4 survey --part spread --supply 0.5` on the tree of commit 036e54f, each in a build folder holding a copy of the release record of commit 313e207, 162 points a corner (2678 trials at 1.20 V and 4472 at 0.50 V).

| Corner | Class | Points | Over twice the bound | Worst point (table, row, column) | Entry (ps) | At 9 % (ps) | At 11 % (ps) | Spread over bound | Largest spread (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C | setup | 54 | 1 | D setup fall, 4,8 | 4.9 | 7.4 | 2.9 | 2.25 | 10.9 |
| tt_1p20V_25C | hold | 54 | 5 | D hold fall, 4,6 | -17.2 | -14.2 | -19.7 | 2.75 | 28.5 |
| tt_1p20V_25C | recovery | 27 | 0 | RESET_B recovery, 0,5 | 34.6 | 36.1 | 33.6 | 1.25 | 8.9 |
| tt_1p20V_25C | pulse width | 27 | 0 | CLK low pulse, 0 | 131.4 | 133.4 | 129.4 | 0.61 | 14.2 |
| tt_0p50V_25C | setup | 54 | 1 | D setup rise, 0,5 | -771.6 | -695.4 | -841.2 | 3.78 | 302.3 |
| tt_0p50V_25C | hold | 54 | 13 | D hold rise, 0,0 | -29.5 | 68.5 | -120.5 | 94.5 | 2426.7 |
| tt_0p50V_25C | recovery | 27 | 2 | RESET_B recovery, 0,5 | -396.3 | -319.8 | -465.9 | 7.38 | 264.9 |
| tt_0p50V_25C | pulse width | 27 | 0 | RESET_B low pulse, 1 | 5183.6 | 5291.9 | 5089.7 | 0.78 | 887.4 |

Setup and hold at both corners and recovery at 0.50 V move by more than twice the bound somewhere, so they are misses, and each stands on `signoff/pending` with its worst point. The worst points lie where the entry is near zero and the bound is at or near its 2 ps floor. The largest moves are in 0.50 V hold rise, where the delay falls 0.35 ns per ns of skew near the entry: 1872 ps at row 4, column 6 (entry 4255.8 ps) and 2427 ps at row 0, column 6 (18.7 % of the entry). Only pulse width stays within twice the bound at both corners. No class carries a wider bound than the specification's.

### Second method

`fivmin survey --part second` bisects two grid points of every constraint table again: the first entry, and the entry at the kit's second constrained and third related index points (0.516 and 1.263 ns before the slew scale, row 4 and column 6). The second method shares no deck code with the tables. `fivmin/liberty/second.py` builds its own stimulus, with 15 calibration delays between prelude events, runs its own deck (`fivmin/sim/decks/second.sp`) at a twentieth of the calibration transition instead of a tenth, reads crossings and rail bands from its own measurements in the ngspice log, takes its own converged reference at each point's own slews, and bisects to 0.05 ps. It keeps the same pass rules. Each point must agree within a tenth of the specification's bound at the second value. The runs were `fivmin -j 2 survey --part second --supply 1.2` and `--supply 0.5` on the tree of commit 2a981ea, each in a build folder holding a copy of the release record of that commit, 219 trials at 1.20 V and 336 at 0.50 V.

| Corner | Points | Within a tenth of the bound | Largest difference over a tenth of the bound |
|---|---|---|---|
| tt_1p20V_25C | 18 | 18 | 0.47 (RESET_B low pulse at row 4, 306.529 ps against 306.080 ps) |
| tt_0p50V_25C | 18 | 15 | 9.4 (D hold rise at 0,0) |

The three misses, in ps:

| Table at 0.50 V | Point | Table | Second | Difference | Tenth of the bound |
|---|---|---|---|---|---|
| D hold rise | 0,0 | -29.540 | -27.665 | -1.875 | 0.200 |
| D hold rise | 4,6 | 4255.823 | 4412.586 | -156.762 | 22.063 |
| D hold fall | 0,0 | 94.899 | 98.383 | -3.485 | 0.492 |

Before the reference rule, the second method could not give setup rise, recovery and the CLK low pulse at 0,0 at all, because their long-skew delay did not settle within its 5 doublings. Their entries now agree within 2.5 ps. Before the removal watch time grew, both removal points missed by 125.1 and 62.1 ps (second method watching for 20 calibration delays, the tables for 15). They now agree within 4.6 ps.

The hold rise point at 4,6 is row T7's point, and its difference follows the time that the flop rests after its prelude, when D has just fallen. With the second method's gap moved from 10 to 120 calibration delays, and its step at the tables' tenth of the transition, its entry moved from 4453.7 to 3818.5 ps, and at the tables' effective rest (32.4 calibration delays, because the tables place the related edge a whole ramp after the prelude gap) it read within 0.7 ps of the table. Those runs changed the module's constants from a script that is not kept. `scripts/quiet_time.py` measures the same on the tables' own decks (`build/venv/bin/python scripts/quiet_time.py -j 2 --table D/hold_rising/rise_constraint --row 4 --column 6` on the tree of commit 036e54f, with the first version of the script, which had no `--vary`):

| Prelude gap (calibration delays) | Gap (ns) | Long-skew delay (ns) | Entry (ps) |
|---|---|---|---|
| 10 | 15.12 | 30.8381 | 4255.7 |
| 20 | 30.25 | 30.8358 | 4183.7 |
| 40 | 60.5 | 30.8320 | 4062.6 |
| 80 | 121 | 30.8258 | 3880.9 |
| 160 | 242 | 30.8166 | 3648.6 |

The entry falls further at every doubling and has not settled at 242 ns, so the tables' gap of 10 calibration delays sets it. A shorter rest gives the larger, safer hold figure. No rule for the rest yet fixes it, and it stands on `signoff/pending` as `method:quiet-time`. The two small hold misses at 0,0 are 1.9 and 3.5 ps, while the bound there is its 2 ps floor. A run of the second method with the tables' step, gap and watch time read within 0.15 ps of the table at both points (again from a script that is not kept), so they come from the time step and the rest together. Neither was measured apart.

The removal watch time was measured with `scripts/quiet_time.py --vary tail --table RESET_B/removal_rising/rise_constraint --row 0 --column 0` and `--supply 0.5` or `1.2`, on the tree of commit 036e54f with the script as commit 2a981ea holds it:

| Tail (calibration delays) | Entry at 1.20 V (ps) | Entry at 0.50 V (ps) |
|---|---|---|
| 15 | -101.4 | -6683.9 |
| 30 | -101.4 | -6418.8 |
| 60 | -101.4 | -6296.9 |
| 120 | -101.4 | -6271.1 |
| 240 | -101.4 | -6269.6 |

At 0.50 V a trial near its entry flips Q long after the test edges, which a short window passes unseen. The tables now watch removal for 120 calibration delays, and every 0.50 V removal entry moved, by up to +412.8 ps at 0,0. The 1.20 V entries did not move.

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

Both corners use the same five points, because the slew scale carries the index to each corner. At 1.20 V the 9-point index meets the bound in every cell. At 0.50 V it does not. The survey of the release tables of commit 2a981ea (`fivmin -j 4 survey --part constraint --supply 0.5` in a build folder holding a copy of their record) finds 31 of 408 cells over the bound: 17 of hold, 2 of pulse width, and 9 of setup, 2 of recovery and 1 of removal, which the unseen-point check keeps. The worst of those is setup fall at cell 3,4 (+91.6 ps against 29.4 ps), recovery at 1,5 (+41.0 ps against 3.1 ps) and removal at 0,4 (−52.0 ps against 4.4 ps). The survey of the tables of commit 47b1945 gave the same counts, with removal at 0,4 at −55.5 ps against 10.9 ps. Their direct values are small (−589 to 87 ps) while neighbouring entries lie nanoseconds apart, so the bound there is only 3.1 to 29.4 ps. The 0.50 V index needs more points there, and until it has them these classes stand on `signoff/pending` with their survey errors, although the release build keeps them.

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
