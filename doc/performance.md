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

The plan budgets 45 minutes (2700 s) on 2 cores, and the specification allows 60. With constraints at both corners, the `.ci/run` of commit 6a618eb signed off but took 2964 s. It reached the 0.50 V constraint searches after 1554 s, and they took most of the remaining time. The CI sample (`make sample`) therefore searches constraints at 1.20 V only, and `make run` searches them at every corner. The 0.50 V constraint figures in `doc/results.md` come from the run named under Runs per corner, and the `.ci/run` of commit 6a618eb gave the same.
