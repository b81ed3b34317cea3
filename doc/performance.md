# Performance

Every figure below is measured, and each names the run that made it. CPU seconds are those of the ngspice processes alone, as `fivmin` prints them while it runs. Nothing here is random, so no seed applies.

## Runs per corner

`fivmin liberty` for `sg13g2_dfrbp_1` needs these simulations at each corner.

| Group | Runs | Notes |
|---|---|---|
| calibration | 2 | `sg13g2_inv_1` at the corner, then again on its own time scale; the two nominal runs are shared by every corner |
| delay tables | 280 | 4 arcs on 7 slews and 10 loads; a reset deck holds all four CLK and D states |
| pin capacitance | 8 | CLK and D in 2 states each, RESET_B in 4 |
| grid survey | 216 | 4 arcs on 6 × 9 grid-cell centres, only when you run `fivmin survey` |

## CPU time

The run is `.ci/run` on a clean clone of commit 0c03689, with an empty HOME, `JOBS=2` and the job held to two cores by `taskset -c 0,1`.

| Corner | Delay tables (ngspice CPU s) | Pin capacitance (ngspice CPU s) | Calibration |
|---|---|---|---|
| tt_1p20V_25C | 1498 | 10 | below 1 s |
| tt_0p50V_25C | 1517 | 7 | below 1 s |

The two corners cost about the same, because the time step and every window follow the corner's calibration figures. A delay run takes 5.4 CPU s on average.

`fivmin -j 5 liberty` followed by `fivmin -j 5 survey` at commit 1cf2920, on five cores while another `.ci/run` used two more, took 17 min 36 s of wall time. The survey's 216 runs took 1119 ngspice CPU s at 1.20 V and 1108 at 0.50 V.

## CI time

| Run | Workers | Time |
|---|---|---|
| `.ci/run`, commit 0c03689, quiet machine | 2 | 1663 s |
| `.ci/run`, commit 1cf2920, with the survey above on five other cores | 2 | 1541 s |

Of the 1663 s, the tests took 50 s and the sign-off checks about 33 s. The rest went to installing packages and to the 582 simulations of the two libraries. The specification allows 60 minutes on 2 cores and the plan budgets 45, so one more corner of this cell at the same cost fits in the budget and two do not.
