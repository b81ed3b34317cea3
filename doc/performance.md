# Performance

Every figure below is measured, and each names the run that made it. CPU seconds are those of the ngspice processes alone, as `fivmin` prints them while it runs. The Monte Carlo runs use the default base seed 1, and nothing else is random.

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

## Monte Carlo

One sample is one deck with two captures. The CPU seconds below are those of the sweep in `doc/montecarlo.md` (`fivmin -j 5 --build DIR mc` with the defaults, tree of commit c6a56b7, five ngspice processes on five cores), over the 101 decks (100 mismatch samples and the nominal one) at each supply.

| Supply (V) | Window (ns) | Median CPU s | Range | CPU s at the supply |
|---|---|---|---|---|
| 1.20 | 100 | 48.7 | 41.6 to 63.2 | 4944 |
| 1.00 | 100 | 33.0 | 29.6 to 41.0 | 3392 |
| 0.90 | 100 | 25.5 | 21.1 to 36.2 | 2686 |
| 0.80 | 100 | 17.4 | 15.2 to 23.4 | 1812 |
| 0.70 | 100 | 10.2 | 9.4 to 15.8 | 1075 |
| 0.60 | 100 | 5.6 | 5.1 to 9.1 | 623 |
| 0.55 | 100 | 3.8 | 3.6 to 5.7 | 398 |
| 0.50 | 100 | 2.6 | 2.4 to 3.2 | 262 |
| 0.45 | 139.8 | 2.1 | 1.9 to 3.4 | 228 |
| 0.40 | 396.7 | 2.2 | 1.9 to 3.2 | 226 |

The whole sweep took 15,645 CPU s and 54 minutes on five cores, against the plan's 65 CPU minutes for six cells. The high supplies cost the most, because the window is at least the longest period (100 ns) while the time step is at most a twentieth of the calibration transition (2.16 ps at 1.20 V), so each window at 1.20 V takes over 46,000 steps. The plan's 0.65 s a sample holds near 0.5 V and below only. In CI, the 101 decks at 0.50 V took 282 CPU s, and the `spread` bench of `signoff run` took 182 s on two cores.

## CI time

| Run | Workers | Time |
|---|---|---|
| `.ci/run`, commit 0c03689, quiet machine | 2 | 1663 s |
| `.ci/run`, commit 777f092, quiet machine | 2 | 1406 s |
| `.ci/run`, commit 6a618eb, constraints at both corners, cores 0 and 1, the run below on cores 2 and 3 | 2 | 2964 s |
| `.ci/run`, commit ce69199, constraints at 1.20 V only, cores 2 and 3, the run above on cores 0 and 1 | 2 | 1448 s |
| `.ci/run`, commit c6a56b7, with 100 Monte Carlo samples and the spread bench, cores 0 and 1, the sweep above on cores 2 to 6 | 2 | 2077 s |
| `.ci/run`, commit bee0293, the same CI as c6a56b7, cores 0 and 1, quiet machine | 2 | 1806 s |

The plan budgets 45 minutes (2700 s) on 2 cores, and the specification allows 60. With constraints at both corners, the `.ci/run` of commit 6a618eb signed off but took 2964 s. It reached the 0.50 V constraint searches after 1554 s, and they took most of the remaining time. The CI sample (`make sample`) therefore searches constraints at 1.20 V only, and `make run` searches them at every corner. The 0.50 V constraint figures in `doc/results.md` come from the run named under Runs per corner, and the `.ci/run` of commit 6a618eb gave the same.
