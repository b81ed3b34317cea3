# Results

This page gives the measured accuracy of the `sg13g2_dfrbp_1` libraries at 1.20 V and 0.50 V. Each figure names the run that made it. The Monte Carlo figures use the default base seed 1, and nothing else is random.

## Sign-off

You sign off the libraries with `make signoff`, which runs `signoff run signoff/fivmin.toml` on the libraries that `make sample` wrote. The sample searches constraints at 1.20 V only (see `doc/performance.md`). The run below is `.ci/run` on a clean clone of commit ce69199 with 2 workers.

| Check | Result |
|---|---|
| kit median error at 1.20 V | 2.56 % over 840 table entries (the specification allows 25 %) |
| constraints against the kit at 1.20 V | 3.75 % at the median, noted and not judged by the command |
| arcs against ngspice | 58 of 58, delays and slews at grid points and between them, and setup, recovery and removal at one grid point |
| OpenSTA and Yosys read both libraries | pass |
| planted fault `raw_neighbour.patch` | caught |
| verdict | SIGNOFF PASS |

The `.ci/run` of commit c6a56b7 also ran the Monte Carlo `spread` bench (2 of 2 rows) and the planted fault `sigma_mixed_supplies.patch`, and it ended SIGNOFF PASS with the same arcs (58 of 58) and both faults caught.

The 0.50 V corner has no kit table to compare with, so the reference check covers 1.20 V only. The kit median was 2.05 % before commit 6a618eb, which loaded Q_N (see Output loads below). The command compares constraints only roughly: it checks that the cell works a little beyond each entry and is disturbed 30 % short of it. Their bounds between grid points are fivmin's own, below.

## Constraints

Each class of constraint is compared at one point that the table does not hold, the centre of the first grid interval in both axes. A direct bisection there is compared with the bilinear interpolation of the table. The figures are from `fivmin -j 7 liberty` on the tree of commit 6a618eb, which searched constraints at both corners. The `.ci/run` of that commit gave the same figures at both corners, because nothing in the search is random. The error is the table's value less the direct one.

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

A class has one bound in ps at each corner. It is the specification's bound (5 % or 2 ps, whichever is larger) at the class's tightest compared point, and it is doubled only where a measured error needs it. No class may go beyond twice the specification's.

| Corner | Class | Bound (ps) | Reason | Verdict |
|---|---|---|---|---|
| tt_1p20V_25C | setup | 13.7 | setup fall reads 7.0 ps high, 5.1 % of 137.6 ps, so the bound is twice the specification's | kept |
| tt_1p20V_25C | hold | 5.2 | twice the 2.6 ps of hold fall, the most the class may have | left out, hold rise +10.0 ps |
| tt_1p20V_25C | recovery | 7.9 | the specification's, 5 % of 159.3 ps | kept |
| tt_1p20V_25C | removal | 7.1 | the specification's, 5 % of 142.4 ps | kept |
| tt_1p20V_25C | pulse width | 20.4 | twice the 10.2 ps of the CLK low pulse, the most the class may have | left out, RESET_B low -23.5 ps |
| tt_0p50V_25C | setup | 415.6 | twice the 207.8 ps of setup fall, the most the class may have | left out, setup rise +827.5 ps |
| tt_0p50V_25C | hold | 8.8 | twice the 4.4 ps of hold rise, the most the class may have | left out, hold fall +431.5 ps |
| tt_0p50V_25C | recovery | 986.0 | recovery reads 705.5 ps high, 7.2 % of 9860.3 ps, so the bound is twice the specification's | kept |
| tt_0p50V_25C | removal | 436.0 | the specification's, 5 % of 8721.6 ps | kept |
| tt_0p50V_25C | pulse width | 1155.0 | twice the 577.5 ps of the CLK low pulse, the most the class may have | left out, CLK low +1367.5 ps |

The full run therefore keeps setup, recovery and removal at 1.20 V, and recovery and removal at 0.50 V. The committed samples hold the 1.20 V classes only, because CI does not search constraints at 0.50 V. Each class left out, and each 0.50 V class, stands on `signoff/pending` with its error. The misses all come from the first interval of the kit's constraint index, from 18.6 ps to 516 ps at 1.20 V (times 32.2 at 0.50 V), in which the constraints bend with slew. The grid needs an index point inside that interval, and a 5 × 5 grid costs about 1.5 times the searches of a 4 × 4 one. Note that the pulse width errors at 1.20 V and the hold rise error at 0.50 V are negative, so there the table would allow a narrower pulse or a shorter hold than the cell needs.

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
