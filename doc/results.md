# Results

This page gives the measured accuracy of the `sg13g2_dfrbp_1` libraries at 1.20 V and 0.50 V. Each figure names the run that made it. Nothing here is random, so no seed applies.

## Sign-off

You sign off the libraries with `make signoff`, which runs `signoff run signoff/fivmin.toml` on the libraries that `make sample` wrote. The run below is `.ci/run` on a clean clone of commit 0c03689 with 2 workers.

| Check | Result |
|---|---|
| kit median error at 1.20 V | 2.05 % over 840 table entries (the specification allows 25 %) |
| arcs against ngspice | 54 of 54 pass, at grid points and between them |
| OpenSTA and Yosys read both libraries | pass |
| planted fault `raw_neighbour.patch` | caught |
| verdict | SIGNOFF PASS |

The 0.50 V corner has no kit table to compare with, so the reference check covers 1.20 V only. The setup and hold arcs of D are not in the libraries yet and stand on `signoff/pending`.

## Grid survey

`fivmin survey` simulates the centre of every grid cell of every table, 216 runs per corner, and compares each with the bilinear interpolation of the written table. The bound of each comparison is 5 % or 2 ps, whichever is larger. The run was `fivmin -j 5 liberty` then `fivmin -j 5 survey` at commit 1cf2920, 648 comparisons per corner. The delay tables have not changed since.

| Arc | Table | Worst error at 1.20 V | Worst error at 0.50 V |
|---|---|---|---|
| CLK to Q | cell_rise | -1.13 % | -1.05 % |
| CLK to Q | cell_fall | -1.16 % | -1.17 % |
| CLK to Q | rise_transition | +0.53 % | +0.38 % |
| CLK to Q | fall_transition | +0.23 % | +0.28 % |
| CLK to Q_N | cell_rise | -1.29 % | -1.25 % |
| CLK to Q_N | cell_fall | -1.33 % | -1.14 % |
| CLK to Q_N | rise_transition | -0.53 % | -1.09 % |
| CLK to Q_N | fall_transition | -1.06 % | -1.04 % |
| RESET_B to Q | cell_fall | -1.31 % | -1.09 % |
| RESET_B to Q | fall_transition | +0.35 % | +0.37 % |
| RESET_B to Q_N | cell_rise | -1.40 % | -1.16 % |
| RESET_B to Q_N | rise_transition | -0.74 % | -1.23 % |

The worst comparison uses 0.28 of its bound. Delay errors are largest between the two slowest slew points, where delay bends with slew. Transition errors are largest at the smallest loads. The loads of 3, 6 and 12 fF were added to the kit's load index because the kit's first load interval, from 1 fF to 23.4 fF, is too wide for the transition tables. A survey of the same method on the kit's index alone shows it. That run used a copy of commit 2c108ae with `ADDED_LOADS` emptied, then `fivmin -j 6 liberty` and `fivmin -j 6 survey`, 432 comparisons per corner. Every worst point lay at 12.2 fF, and three tables missed the bound.

| Corner | Arc | Table | Worst error, kit loads only | Of the bound |
|---|---|---|---|---|
| tt_1p20V_25C | CLK to Q_N | fall_transition | -8.16 % | 1.63 |
| tt_0p50V_25C | CLK to Q_N | rise_transition | -8.46 % | 1.69 |
| tt_0p50V_25C | RESET_B to Q_N | rise_transition | -9.04 % | 1.81 |

At one survey point (CLK to Q fall transition, 60.8 ns slew, 2 fF) fivmin's own run reads 646.5 ps and the table 648.3 ps, while the sign-off command's run at the same point reads 674.3 ps. That 4 % is inside the sign-off bound, and its cause has not been found. The step test below covers the first slew point and the smallest load only.

## Pin capacitance

Each input is swept from rail to rail and back with the other inputs held in each of their states. The written figure is the largest rise and the largest fall over those states. The run is the `fivmin -j 2 liberty` step of `.ci/run` at commit 0c03689, and the per-state figures are in `build/lib/*.json`.

| Pin | States | 1.20 V rise / fall (fF) | 0.50 V rise / fall (fF) | Spread over states |
|---|---|---|---|---|
| CLK | D = 0, 1 | 3.749 / 3.749 | 3.280 / 3.280 | below 0.01 % |
| D | CLK = 0, 1 | 1.720 / 1.720 | 1.504 / 1.504 | below 0.01 % |
| RESET_B | CLK, D = 00 to 11 | 4.487 / 4.327 | 3.805 / 3.559 | 14 % to 18 %, largest at CLK = 0, D = 1 |

Before commit 0c03689, RESET_B was measured at CLK = 0, D = 0 only, which wrote 3.876 fF at 1.20 V and 3.148 fF at 0.50 V. The second figure lay below every state of the sign-off command's own run in `.ci/run` at commit 1cf2920 (3.229 to 3.887 fF).

## Second-method comparisons

These run in `make test`. The figures are from `pytest -s tests/test_comparisons.py` at commit 0c03689.

| Figure | Second method | Result |
|---|---|---|
| pin capacitance at 1.20 V | small-signal AC at 49 biases from rail to rail, averaged | CLK 3.748 against 3.749 fF, D 1.720 against 1.720 fF |
| pin capacitance at 1.20 V | small-signal AC at VDD/2 only | 5.26 (CLK) and 5.14 (D) times the swing figure, a listed miss |
| settle time and outcome at 0.40 V | Q held off the rail by a resistor, and read off the samples | held Q is "no edge", open Q settles at 44.44 ns on both readings |
| smallest-load transition and delay at 0.50 V | maximum step halved | moved by 0.35 % at most (rise transition) |
| delay and transition | hand calculation on piecewise-linear ramps, on their corner points and resampled | agree within 1 fs |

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
