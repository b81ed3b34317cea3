# Performance

Every figure below is measured, and each names the run that made it. CPU seconds are those of the ngspice processes alone, as `fivmin` prints them while it runs. Nothing here is random, so no seed applies.

## Runs per corner

`fivmin liberty` for `sg13g2_dfrbp_1` needs these simulations at each corner. The counts are from `fivmin -j 7 liberty` (into its own build folder) on the working tree of commit 6a618eb, before its unseen-point bounds were set, so the libraries of that run left every constraint table out. The simulations are the same as in the commit.

| Group | Runs at 1.20 V | Runs at 0.50 V | Notes |
|---|---|---|---|
| calibration | 2 | 2 | `sg13g2_inv_1` at the corner, then again on its own time scale; the two nominal runs are shared by every corner |
| delay tables | 140 | 140 | 2 decks (CLK and RESET_B stimulus, each measuring Q and Q_N) on 7 slews and 10 loads |
| pin capacitance | 8 | 8 | CLK and D in 2 states each, RESET_B in 4 |
| long-skew trials | 32 | 32 | one per related slew of each capture table, one per slew of each pulse width table |
| constraint searches | 108 searches, 1228 trials | 108 searches, 2664 trials | 6 tables of 4 × 4 and 3 pulse width tables of 4 |
| unseen constraint points | 9 searches and 8 long-skew trials, 72 trials | 9 searches and 8 long-skew trials, 146 trials | one per table |
| grid survey | 108 | 108 | 2 decks on 6 × 9 grid-cell centres, only when you run `fivmin survey` |

A search takes 11.4 trials on average at 1.20 V and 24.7 at 0.50 V. Each search starts from a bracket of ±16 ps around its neighbour's result, while neighbouring entries differ by 40 to 160 ps at 1.20 V and by 2 to 20 ns at 0.50 V. The bracket therefore doubles about three times at 1.20 V and about ten times at 0.50 V, and every doubling also adds a halving. The pulse width tables have the widest steps between entries and take the most trials.

## CPU time

The same run, with seven ngspice processes on eight cores:

| Corner | Delay tables | Pin capacitance | Constraint searches | Unseen points |
|---|---|---|---|---|
| tt_1p20V_25C | 675 | 10 | 1331 | 46 |
| tt_0p50V_25C | 757 | 11 | 3458 | 140 |

A constraint trial takes 1.1 CPU s at 1.20 V and 1.3 CPU s at 0.50 V, against 0.4 s in the plan's budget. A trial holds a prelude that stores the starting state, both test edges and a tail of 10 to 15 calibration delays, and at the two largest slews the input ramps alone last 50 to 90 calibration delays. The same 0.50 V searches took 2578 CPU s in the `.ci/run` of commit 6a618eb with two processes, so part of the 3458 s is contention between seven processes.

Sharing one deck between the arcs of one stimulus halved the delay runs. With the shorter wait before the first event, the delay tables now take 675 and 757 CPU s, against 1498 and 1517 CPU s at commit 0c03689.

## CI time

| Run | Workers | Time |
|---|---|---|
| `.ci/run`, commit 0c03689, quiet machine | 2 | 1663 s |
| `.ci/run`, commit 777f092, quiet machine | 2 | 1406 s |
| `.ci/run`, commit 6a618eb, constraints at both corners, cores 0 and 1, the run below on cores 2 and 3 | 2 | 2964 s |
| `.ci/run`, commit ce69199, constraints at 1.20 V only, cores 2 and 3, the run above on cores 0 and 1 | 2 | 1448 s |

The plan budgets 45 minutes (2700 s) on 2 cores, and the specification allows 60. With constraints at both corners, the `.ci/run` of commit 6a618eb signed off but took 2964 s. It reached the 0.50 V constraint searches after 1554 s, and they took most of the remaining time. The CI sample (`make sample`) therefore searches constraints at 1.20 V only, and `make run` searches them at every corner. The 0.50 V constraint figures in `doc/results.md` come from the run named under Runs per corner, and the `.ci/run` of commit 6a618eb gave the same.
