# Failure ratio and VDDmin

`fivmin vddmin` tells you the lowest supply at which a design of N flops still meets a target yield, and how far each estimate of that supply can be trusted. It reads the Monte Carlo samples that `fivmin mc` wrote (`doc/montecarlo.md`), adds samples at supplies 10 mV apart where the flops start to fail, and compares three model estimates of the failure ratio of one flop with Monte Carlo. With `--deep` it checks the two tails against 4,000 more samples where the estimates differ, and names the estimate to use where one qualifies.

N counts flops here. In the SOTB ring-oscillator study, the failure ratio is that of a whole 1001-stage ring oscillator and the exponent of (1 − Y)^N counts ring oscillators, so the study's N = 10 stands for a circuit of about 10k gates.

## Running it

```
fivmin mc                     # the supply sweep, 100 samples a supply
fivmin vddmin [--cell NAME] [--period NS ...] [--flops N ...] [--target Y] [--deep] [--deep-samples N]
              [--tail] [--tail-supplies N] [--tail-check-supply V]
```

| Option | Meaning | Default |
|---|---|---|
| `--cell NAME` | cell whose samples are judged | `sg13g2_dfrbp_1` |
| `--period NS` | clock period in ns (repeatable) | 10, 20, 50 and 100 |
| `--flops N` | flops in the design (repeatable) | 1, 1000 and 1000000 |
| `--target Y` | target yield of the design, between 0 and 1 | 0.99 |
| `--deep` | run the tail check | off (on in `fivmin run`) |
| `--deep-samples N` | samples at each deep supply, 100 to 10,000 | 4,000 |
| `--tail` | make the kit's mismatch variables explicit and find each edge's nearest failure point along each checked period's walk | off |
| `--tail-supplies N` | most supplies of each walk, 1 to 16 | 8 |
| `--tail-check-supply V` | supply of the spread check of the explicit variables; the sweep must have samples there | 0.50 V |

`fivmin vddmin` refuses to start without `build/mc/samples.csv`, and it stops with an error when a period is longer than the window in which a sample had no edge. Run `fivmin mc` with the same `--period` values, because the Monte Carlo window covers the longest period. `fivmin run` runs `fivmin vddmin --deep` with the other defaults after `fivmin mc`. The command exits 1 when an estimate misses the target at the highest supply, and 0 otherwise, also when there are method misses.

## Failure rule

A sample fails at supply V and period T when either capture leaves Q at the wrong rail, when Q never settles, or when Q settles later than T after the CLK edge. The settle time is the time from the CLK crossing to the moment Q last enters the 10 % band of its rail. A sample whose deck failed in ngspice is unknown. With k failed, u unknown and n samples, the failure ratio is reported as the range k/n to (k + u)/n with its 95 % Clopper-Pearson interval, and every later step uses the upper end, so an unknown sample counts as failed.

Note that the rule judges the flop alone, with D well ahead of CLK. It leaves the setup time out, so it puts VDDmin too low for a flop-to-flop path.

## Estimates

| Estimate | Method | Stated bound against Monte Carlo |
|---|---|---|
| Monte Carlo | count of failed samples, with the 95 % Clopper-Pearson interval | reference |
| Gaussian tail | 1 − Φ((T − μ)/σ) per edge from the settle-time mean and sigma at V, the rising and falling capture combined as independent | inside the Monte Carlo interval at every supply and period, also where no sample or every sample fails |
| Log-normal tail | 1 − Φ((ln T − m)/s) per edge, m and s the mean and sigma of the logarithm of the settle time at V, the two captures combined as independent | as the Gaussian tail, and inside every compared interval of the tail check |
| Alpha-power law | mean settle time t = K·V/(V − V_TH)^α fitted per edge with `scipy.optimize.curve_fit` on the logarithm of the time, over the sweep less 0.55 V and 0.45 V; the threshold is shifted by a Gaussian whose sigma makes the law's spread match the measured one at the highest supply, σ/μ = α·σ_VTH/(V − V_TH) | VDDmin within 10 mV of the Monte Carlo VDDmin, with that bound smaller than the rise in VDDmin that mismatch causes |

The law is fitted on the logarithm because the times span a factor of about 300 over the sweep, and a plain least-squares fit would follow the lowest supplies alone. The load C of the body-bias optimisation paper's t = k·C·V/(V − V_TH)^α is the fixed 10 fF of the Monte Carlo deck, so it is part of K. fivmin also fits the law to the mean CLK to Q delay (50 % to 50 %) and reports α of both fits beside the paper's α = 2 (section IV.C). A fit that stops at a limit of V_TH or α is an error.

The log-normal tail follows from the alpha-power law. A small threshold shift δ changes the settle time by about exp(α·δ/(V − V_TH)), so a Gaussian δ gives a Gaussian logarithm of the settle time, whose right tail is longer than a Gaussian on the time allows. Both tails use the same samples, those with a measured settle time.

A supply where fewer than two samples of an edge settled gives a tail no mean or sigma. It is then left empty, counts as failing in the VDDmin walk and is listed as a miss. The same supply is left out of the law's fit.

## Added supplies

Steps of 50 mV between 0.50 and 0.40 V change the delay about 2.6 times, so few swept supplies would have some but not all samples failing. For each period, the failure transition runs from the lowest supply above which no sample fails down to the highest supply below it at which every sample fails (or the lowest supply sampled). Each gap in it that is wider than 10 mV gains a supply at its middle, on a 10 mV grid, with the same seeds. The rounds stop when three supplies in the transition have some but not all samples failing, or when every gap is 10 mV. At most six rounds are run, and a transition still open after them is an error. The added supplies are marked with `*` in the printed table and `added = yes` in `estimates.csv`.

## VDDmin

VDDmin(N, target) is the lowest supply, walking down from the highest, at which (1 − Y)^N meets the target. The Y that the target allows is 1 − target^(1/N).

- The Monte Carlo estimate uses the upper end of each interval. Between two supplies that both have 0 < k and k + u < n, the probit of Y is interpolated linearly in V. Next to a supply with no failure, or with every sample failing, VDDmin stays on the supply above.
- Where the allowed Y lies below the upper limit at zero failures (0.0362 for 100 samples, 0.0183 for 200), the Monte Carlo result is "not resolved with n samples", never a value.
- Both tails are interpolated in the same way between every pair of supplies.
- The alpha-power law is evaluated on a 1 mV grid from the highest to the lowest sampled supply, and interpolated in the same way.
- A target met at the lowest supply is reported as a bound ("0.40 V or lower"). A target missed at the highest supply is an error.

## Checks of the methods

| Check | Rule |
|---|---|
| Gaussian and log-normal tails | inside the Monte Carlo interval at every supply and period, and inside every compared interval of the tail check |
| Alpha-power VDDmin | for one flop at 95 % and 90 % yield, the two targets that 100 samples resolve, within 10 mV of the Monte Carlo VDDmin, and the Monte Carlo VDDmin more than 10 mV above the nominal flop's, because otherwise an estimate that ignores mismatch would pass as well |
| Alpha-power fit | the mean at 0.55 V and 0.45 V, which the fit does not see, within 5 % or 2 ps |

The nominal flop's VDDmin is the lowest supply at which the nominal sample settles within T. Between the last supply that passes and the first that fails, the logarithm of its settle time is interpolated linearly in V. A check that cannot be compared (a Monte Carlo VDDmin that is only a bound, or an unknown nominal sample) is a miss. Each miss is printed, written to `build/yield/misses.txt` and must stand on `signoff/pending` under `estimate:METHOD:CELL` with its error, and a tail that misses a deep interval under `estimate:METHOD-deep:CELL`.

## Tail check

A hundred samples resolve a failure ratio only down to 3.6 %, so the sweep cannot tell the two tails apart where they differ, in the tail that sets VDDmin for many flops. `fivmin vddmin --deep` runs more samples where that tail can be seen.

1. For each of the two longest periods whose failure transition lies inside the sampled supplies, the deep supply is the lowest supply above the transition at which no sweep sample fails. A period with no sweep failure at the lowest supply has no transition, gets no deep check, and is reported as not checked. Two periods that choose the same supply share its samples.
2. Each deep supply runs `--deep-samples` mismatch samples (4,000 by default) with a seed block that no sweep sample and no other deep supply uses: base seed + 10,000,000 + 1,000,000 × deep index + 10,000 × cell index + k, the deep index counting the supplies from the longest period's.
3. Each deck is the sweep's sample deck with a window of the longest period after each capture, and a sample is judged by the sweep's failure rule. An unknown sample counts at the upper end.
4. A period is compared at a deep supply only where its deep ratio (k + u)/n is below 1 %, which always includes the period that chose the supply. Further up a transition the deep interval is far narrower than the sampling error of an estimate drawn from 100 sweep samples, so a correct estimate would fail there most of the time.
5. Both tails must lie inside each compared 95 % Clopper-Pearson interval, and a tail that does not is a miss. The alpha-power Y is printed beside it without a verdict, because that law is judged by its 10 mV bound on VDDmin.

When no period has a transition inside the sampled supplies, `--deep` stops with an error, because it has no supply to check. The deep samples are a check. They do not join the sweep's counts, so VDDmin is the same with and without them. Without `--deep`, `fivmin vddmin` keeps the `deep.csv` of an earlier run and says whether its model values still match the new estimates. `fivmin report` stops when they do not.

## Estimate to use

A model estimate qualifies when its Y lies inside every sweep interval and every compared deep interval. The alpha-power law is held to the same rule here, although a deep interval it misses is not counted as its miss. When none qualifies, the report says so. When every compared deep count is zero, the check does not discriminate, and no estimate is named, not even one that qualifies alone. Otherwise a single qualifier is named, and several are ranked by the binomial log-likelihood of the compared deep counts, the sum of k·ln Y + (n − k)·ln(1 − Y) with unknown samples in k, because a distance from the upper end of the interval would reward the most pessimistic estimate whenever a count is zero. Without a tail check, the estimate to use rests on the sweep alone, and the report says that too.

## Failure points in the tail

The tail check shows that no model estimate reaches the tail, and brute force resolves a failure ratio only down to about 1e-3. A design of 1,000 flops at a 99 % target needs Y ≤ 1.0e-5, and a million flops Y ≤ 1.0e-8. The fourth estimate, mixture importance sampling around each edge's nearest failure point, is not built yet (`signoff/pending`, `usecase:2:importance-sampling`). `fivmin vddmin --tail` builds its first half: the kit's mismatch variables made explicit, with their checks, and the failure points.

1. The kit draws `w`, `l`, `delvto` and `factuo` of every transistor with `agauss(nominal, sigma, switch)` in `sg13g2_moslv_mod_mismatch.lib`. fivmin writes, at run time, a copy into `build/kit/` in which each of the 48 draws becomes `(nominal)+(sigma)*z*(switch)`, with z an instance parameter (`zw`, `zl`, `zvt`, `zu`, default 0), and a copy of the `mos_tt_mismatch` section of `cornerMOSlv.lib` that includes it by its full path. The nominal, sigma and switch are the kit's text, moved. The switch is 1 with mismatch on and 0 with it off, where ngspice's agauss keeps the nominal. A copy with fewer or more than 48 draws, a draw that does not parse, a switch of another form or an agauss left over stops the run.
2. Each deck holds the cell's subcircuit from the kit's netlist, renamed `CELL_z`, with each transistor given its own four z values: 136 variables for `sg13g2_dfrbp_1`. z is drawn by NumPy's `default_rng(seed).standard_normal`, printed to 12 digits in the deck and stored with the result in `build/results/`, and the result key holds the deck text and the text of both files in `build/kit/` as read at run time.
3. Two checks come first, and either miss stops the run. With z = 0 the deck must give the settle time and delay of both edges of the `mos_tt` sample deck to the 6 printed digits, at the check supply and at every walk supply. At the check supply, 100 explicit samples (NumPy seeds base + 20,000,000 + 10,000 × cell index + k) and the sweep's 100 samples there must give a ratio of the settle time's sigma over mean inside 0.77 to 1.30 for each edge, and means within three standard errors of their difference.
4. The deep supply of each checked period comes from the sweep's counts, as for the tail check, and its walk goes up in 20 mV steps. At each supply the logarithm of each edge's settle time is differentiated in every variable by central differences of one sigma at z = 0 (272 runs).
5. For each period and edge, the failure point is searched along the gradient's direction from the linear distance (ln T − ln t₀)/|g|: doubled at most four times until a run fails, then halved seven times. A search that never fails is "not resolved", never a distance. The nearer edge then gets two Hasofer-Lind and Rackwitz-Fiessler steps: the gradient again at the point with half-sigma central differences (273 runs, one of them at the point itself), the point projected onto its direction, and the distance along it found again by bisection. Each step's turn and distance are printed. Where one side of a half-sigma difference has no settle time in the window, the difference is taken on the other side from the point itself, and the count is printed.
6. A supply where the nominal sample (z = 0) misses the period is not searched, and the sweep's count stands there. A period's walk goes on while Φ(−distance) of its nearer edge lies above a hundredth of the Y that the largest N needs at the target. It stops at a supply where neither edge has a resolved point, and at `--tail-supplies` supplies.

The decks watch twice the longest period after each capture, so that a gradient at a failure point still sees its edges settle. The settle rule's limit is T for a flop and T/2 for a latch, which is open for half the period; `fivmin vddmin` takes flops only for now. A sample fails by the sweep's rule: a wrong value, no edge, or a settle time beyond T. Φ(−distance) is printed as the first-order figure of the nearer edge. It ignores the curvature of the failure region and is not an estimate of the failure ratio.

## Outputs

| File | Content |
|---|---|
| `build/yield/estimates.csv` | per period and supply: n, k, u, the ratio range, the 95 % interval, both tails and the alpha-power estimate (each with its log10), whether each tail lies inside the interval, and the nominal sample's verdict and settle time |
| `build/yield/vddmin.csv` | VDDmin per period, flop count and estimate, with its kind (value, bound, not resolved, not met) |
| `build/yield/alphapower.csv` | the fitted K, V_TH and α per edge and figure with their standard errors, the threshold sigma, and the errors at the supplies the fit did not see |
| `build/yield/checks.csv` | the alpha-power checks, with the Monte Carlo, alpha-power, Gaussian and nominal VDDmin |
| `build/yield/misses.txt` | every method miss, one line each |
| `build/yield/deep.csv` | per deep supply and period: the deep n, k and u, the ratio and its 95 % interval, whether it is compared, each model's Y from the sweep and each tail's verdict, and the ngspice CPU s of the supply |
| `build/yield/deep_samples.csv` | every deep sample, in the columns of `samples.csv` |
| `build/yield/CELL_failure_ratio.png` | failure ratio against supply per period: the Monte Carlo interval and counts, the three model estimates, and the deep intervals |
| `build/yield/tail_checks.csv` | the checks of the explicit variables: each figure, explicit and reference value, bound and verdict; written also when a check stops the run |
| `build/yield/tail_points.csv` | per supply, period and edge: status, nearer edge, nominal settle time, gradient length and the sweep's log-sigma, linear distance, distance after the first search and after each step with its turn, Φ(−distance), runs and CPU s of the search, and runs and CPU s of the supply's gradient |
| `build/yield/tail_variables.csv` | the z of every variable at each resolved failure point |
| `build/kit/` | the rewritten mismatch model and its corner section, written at run time |
| `build/mc/samples.csv` | the samples of the added supplies join those of the sweep |

Every file ends with a `# rows N` line, and `fivmin vddmin` reads `estimates.csv`, `alphapower.csv`, `deep.csv` and the three tail files back before it uses them. A file that is missing, cut short or garbled, or a row whose ratios, interval or flags do not follow from its counts, stops the command.

## Results

The figures below come from one build folder. `make run` with 6 workers at commit b7b7a4b filled it from empty with the defaults (`sg13g2_dfrbp_1`, 100 samples a supply, base seed 1, periods 10, 20, 50 and 100 ns, 99 % target, and the supplies of `fivmin mc --floor`). `fivmin -j 6 vddmin --deep` at commit ddf5131 then ran the 8,000 deep samples, and `fivmin vddmin --deep` at commit 7613ee2 read every result from the store and wrote the files shown here. The deep decks are the same at both commits.

### Failure transitions

Every flop of the 100 fails within 20 to 30 mV, so no period reached three supplies with some but not all samples failing. The table gives the failed samples of 100 at each supply of the transition, none being unknown.

| Period (ns) | Lowest supply with no failure | Partly failing supplies (k of 100) | Highest supply with every sample failing |
|---|---|---|---|
| 10 | 0.52 V | 0.51 V (24), 0.50 V (97) | 0.49 V |
| 20 | 0.48 V | 0.47 V (19), 0.46 V (95) | 0.45 V |
| 50 | 0.44 V | 0.43 V (3), 0.42 V (54) | 0.41 V |
| 100 | 0.41 V | 0.40 V (3), 0.39 V (50) | 0.38 V |

### Alpha-power fits

| Edge and figure | α | V_TH (V) | Threshold sigma (mV) | Error at 0.55 V | Error at 0.45 V |
|---|---|---|---|---|---|
| Q rise, settle time | 2.80 ± 0.13 | 0.318 ± 0.010 | 4.34 | −5.18 % | −14.97 % |
| Q rise, CLK to Q delay | 2.86 ± 0.13 | 0.316 ± 0.010 | 4.44 | −5.04 % | −14.65 % |
| Q fall, settle time | 2.95 ± 0.15 | 0.319 ± 0.011 | 3.71 | −6.01 % | −17.29 % |
| Q fall, CLK to Q delay | 2.97 ± 0.15 | 0.318 ± 0.011 | 3.67 | −5.87 % | −16.96 % |

The fitted α lies near 3 on both edges, against the value of 2 that the body-bias optimisation paper uses. The fit over 1.20 to 0.40 V predicts the mean 15 to 17 % low at 0.45 V and 5 to 6 % low at 0.55 V, so the law does not hold across the sweep, where the lowest supplies lie only about 0.1 V above the fitted threshold.

### Tail check

The two longest periods chose 0.41 V (100 ns) and 0.44 V (50 ns), the lowest supplies above their transitions with no sweep failure. Each ran 4,000 samples, seeds 10,000,001 to 10,004,000 at 0.41 V and 11,000,001 to 11,004,000 at 0.44 V. No sample was unknown.

| Supply | T | Deep k of 4,000 | 95 % interval | Gaussian tail | Log-normal tail | Alpha-power (no verdict) |
|---|---|---|---|---|---|---|
| 0.41 V | 100 ns | 4 | 2.73e-4 to 2.56e-3 | 2.35e-8, miss | 3.85e-6, miss | 7.11e-5 |
| 0.44 V | 50 ns | 2 | 6.06e-5 to 1.80e-3 | 6.17e-8, miss | 4.92e-6, miss | 3.47e-9 |
| 0.44 V | 100 ns | 0 | 0 to 9.22e-4 | 8.6e-102, inside | 1.1e-33, inside | 5.1e-30 |

At 0.41 V the 50 ns period fails 3,979 of 4,000 samples, and 10 and 20 ns fail every sample at both supplies, so those rows are not compared. Both tails lie below every interval where a deep sample failed, the Gaussian tail by 3.0 and 4.1 decades and the log-normal tail by 1.1 and 1.9 decades from the lower end. The four samples that fail at 0.41 V and 100 ns all have a falling Q that crosses 50 % after 79 to 87 ns and has not reached its 10 % band when the 100 ns window ends. The two at 0.44 V and 50 ns settle after 50.8 and 51.0 ns on the falling edge. The falling edge sets the tail at both supplies.

### Estimate to use

No model estimate qualifies. Each tail misses 4 of the 148 sweep intervals, those at 0.10 V, where it has no value, and 2 of the 3 compared deep intervals. The alpha-power law misses 9 sweep intervals and the same 2 deep intervals. For information, the log-likelihood of the deep counts is −74.35 for the log-normal tail, −77.45 for the alpha-power law and −103.47 for the Gaussian tail, but no ranking is made among estimates that do not qualify. Every Y in the tail that sets VDDmin for many flops is therefore optimistic by the figures above, and both tails stand on `signoff/pending`.

### Failure points in the tail

These figures come from a build folder of their own. `fivmin -j 6 --build B mc --cell sg13g2_dfrbp_1` at commit 6911409 filled it with the sweep (100 samples a supply, base seed 1), and `fivmin -j 6 --build B vddmin --tail`, from the tree that became commit f896c64 (it differed only in the CPU groups of `build/cpu.csv`), added the supplies across the transitions and ran the checks. The same command at commit 15fd357 read every result from the store and printed the same figures. Its walks would start at the same deep supplies as above, 0.41 V for 100 ns and 0.44 V for 50 ns. The explicit check samples have the NumPy seeds 20,000,001 to 20,000,100.

| Check | Supply | Edge | Explicit | Sweep or `mos_tt` | Bound | Met |
|---|---|---|---|---|---|---|
| z = 0, settle and delay | 0.50 V | rise | 9.77602 and 8.83587 ns | the same | printed digits | yes |
| z = 0, settle and delay | 0.50 V | fall | 11.1371 and 9.83756 ns | the same | printed digits | yes |
| settle sigma over mean | 0.50 V | rise | 0.0655 | 0.0578 | ratio 1.133 inside 0.77 to 1.30 | yes |
| settle sigma over mean | 0.50 V | fall | 0.0942 | 0.0697 | ratio 1.351 inside 0.77 to 1.30 | **no** |
| settle mean | 0.50 V | rise | 9.882 ns | 9.859 ns | 0.023 within 0.259 ns | yes |
| settle mean | 0.50 V | fall | 11.534 ns | 11.187 ns | 0.348 within 0.401 ns | yes |

The fall edge misses the spread check, so the run stops before any gradient and writes `tail_checks.csv` alone. The same command with `--tail-check-supply 0.41` (commit f896c64, and from the store at 15fd357), chosen after the miss at 0.50 V because the plan's pilot checked there, gave z = 0 equal to `mos_tt` to the printed digit (settle 49.7446 and 63.5863 ns), the rise ratio 1.183 and both means within three standard errors, and missed again on the fall ratio: 0.1366 against 0.1018, 1.341. Both checks use the same 100 virtual flops on each side, so the second miss is not independent of the first.

The explicit variables reproduce the kit's draws where more samples are compared. `scripts/explicit_spread.py -j 6 --build B --samples 1000` at commit b3b2b1a printed the following figures, reading its 2,000 runs from the store, where a probe with the same decks had put them: 1,000 explicit samples at 0.50 V (the check's seed block, k = 0 to 999) and 1,000 `agauss` samples of the sample deck (seeds 30,000,001 to 30,001,000), each watching 200 ns, give a settle-time sigma over mean of 0.0828 against 0.0826 on the fall edge and 0.0621 against 0.0601 on the rise edge, and the means are 11.42 against 11.37 ns and 9.880 against 9.886 ns. The first 100 explicit samples give 0.0942 on the fall edge and the sweep's 100 give 0.0697, so the two sets of 100 lie at opposite ends of their spread. The miss stands on `signoff/pending`, and so do the failure points that the run did not write. `scripts/tail_walk_probe.py` walks without the checks at the check supply, to exercise the searches on the cell. Its figures are not an answer of fivmin, and the one that bears on the method, two refinement steps that do not settle deep in the tail, stands on `signoff/pending`.

### VDDmin at a 99 % target

| Period (ns) | N | Monte Carlo | Gaussian tail | Log-normal tail | Alpha-power law |
|---|---|---|---|---|---|
| 10 | 1 | not resolved with 100 samples | 0.516 V | 0.517 V | 0.508 V |
| 10 | 1,000 | not resolved with 100 samples | 0.522 V | 0.524 V | 0.516 V |
| 10 | 1,000,000 | not resolved with 100 samples | 0.526 V | 0.529 V | 0.521 V |
| 20 | 1 | not resolved with 100 samples | 0.475 V | 0.476 V | 0.466 V |
| 20 | 1,000 | not resolved with 100 samples | 0.482 V | 0.484 V | 0.474 V |
| 20 | 1,000,000 | not resolved with 100 samples | 0.486 V | 0.489 V | 0.479 V |
| 50 | 1 | not resolved with 100 samples | 0.431 V | 0.431 V | 0.426 V |
| 50 | 1,000 | not resolved with 100 samples | 0.437 V | 0.439 V | 0.434 V |
| 50 | 1,000,000 | not resolved with 100 samples | 0.441 V | 0.445 V | 0.439 V |
| 100 | 1 | not resolved with 100 samples | 0.400 V | 0.401 V | 0.404 V |
| 100 | 1,000 | not resolved with 100 samples | 0.406 V | 0.409 V | 0.412 V |
| 100 | 1,000,000 | not resolved with 100 samples | 0.410 V | 0.415 V | 0.417 V |

A 99 % target allows a failure ratio of 0.01 for one flop, below the 0.0362 that 100 samples resolve, so Monte Carlo gives no value in this table. The log-normal tail puts VDDmin 0 to 5 mV above the Gaussian one, more as N grows. The tail check shows both tails optimistic at failure ratios near 1e-3, so the model VDDmin of many flops is too low by an amount that this check does not give.

### Method checks

Both tails lie inside the Monte Carlo interval at 144 of the 148 supplies and periods (37 supplies at 4 periods). The four misses of each are at 0.10 V, where only 3 rising and 1 falling sample settle.

| Period (ns) | Target, one flop | Monte Carlo | Alpha-power | Gaussian tail | Nominal flop | Alpha-power error | Rise by mismatch | Verdict |
|---|---|---|---|---|---|---|---|---|
| 10 | 95 % | 0.520 V | 0.505 V | 0.514 V | 0.507 V | −15.2 mV | +13.0 mV | miss |
| 10 | 90 % | 0.520 V | 0.503 V | 0.512 V | 0.507 V | −16.7 mV | +13.0 mV | miss |
| 20 | 95 % | 0.480 V | 0.463 V | 0.473 V | 0.466 V | −16.9 mV | +14.0 mV | miss |
| 20 | 90 % | 0.480 V | 0.462 V | 0.472 V | 0.466 V | −18.3 mV | +14.0 mV | miss |
| 50 | 95 % | 0.440 V | 0.423 V | 0.428 V | 0.421 V | −16.7 mV | +19.2 mV | miss |
| 50 | 90 % | 0.429 V | 0.422 V | 0.426 V | 0.421 V | −7.6 mV | +8.6 mV | miss: rise not above 10 mV |
| 100 | 95 % | 0.410 V | 0.401 V | 0.397 V | 0.390 V | −8.5 mV | +19.8 mV | met |
| 100 | 90 % | 0.399 V | 0.400 V | 0.396 V | 0.390 V | +0.6 mV | +9.2 mV | miss: rise not above 10 mV |

The alpha-power law misses its 10 mV bound at every point of 10 to 50 ns, always on the low side, because a threshold sigma taken at 1.20 V underestimates the spread at low supply. Note that the Monte Carlo VDDmin stays on the supply above wherever that supply has no failure, so it is known only to within the 10 mV step there, and part of each alpha-power error can come from that step. These misses stand on `signoff/pending`.
