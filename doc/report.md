# Reading the report

`fivmin report` puts the answer to the two questions of fivmin on one page per cell: how low a design of N flops can run, and which estimate of that supply you can trust. It reads the files of `fivmin mc --floor` and `fivmin vddmin --deep` and writes `build/report/summary.md`, its tables as CSV and four plots. `make run` runs it last, so after `make install` and `make run` the answer is in `build/report/`.

## Running it

```
fivmin [--build DIR] report
```

The report simulates nothing. It fails, and leaves no `summary.md`, when an input is missing or garbled. A statistics row whose counts, figures or interval do not fit together, a floor whose text does not follow from its supplies, and an estimate whose interval does not follow from its counts all count as garbled. So does a `deep.csv` whose model values are not those of `estimates.csv`, as after a new `fivmin vddmin` on other samples. Run `fivmin vddmin --deep` again then.

| Input | Written by |
|---|---|
| `build/mc/statistics.csv` | `fivmin mc` |
| `build/mc/floor.csv` | `fivmin mc --floor` |
| `build/mc/nominal.csv`, `build/mc/models.txt` | `fivmin mc` |
| `build/yield/estimates.csv`, `alphapower.csv`, `misses.txt` | `fivmin vddmin` |
| `build/yield/deep.csv`, where the tail check ran | `fivmin vddmin --deep` |

| Output | Content |
|---|---|
| `summary.md` | the page described below, one section per cell |
| `statistics.csv` | mean and sigma over mean of every cell, supply and edge, with their 95 % intervals and the method that drew them |
| `floor.csv` | the floors of the mismatch samples and of the nominal flop, the first failure and the samples that failed there |
| `vddmin.csv` | VDDmin per period, target and N from Monte Carlo and the three model estimates side by side, with each model's error against Monte Carlo |
| `deep.csv` | the tail check as `fivmin vddmin --deep` wrote it, where it ran |
| `alpha.csv` | the fitted alpha-power laws beside the body-bias optimisation paper's alpha of 2 |
| `CELL_mean_delay.png`, `CELL_spread.png` | mean delay and sigma over mean against supply, with their intervals |
| `CELL_failure_ratio.png`, `CELL_vddmin.png` | failure ratio per period with every estimate and the deep intervals, and VDDmin against N |

## The summary

Each cell's section opens with a table of answers: the functional floor and VDDmin of one flop and of a million flops at a 99 % target for each period, with the estimates side by side, and the estimate to use. Three lines below it count how often each model estimate agreed with Monte Carlo. The sections that follow hold the evidence.

| Section | What it gives |
|---|---|
| Delay distributions | mean and sigma over mean of CLK to Q per supply and edge on the 50 mV grid, each with its 95 % interval, the nominal sample and the samples left out by outcome |
| Functional floor | the lowest supply at which every sample captures both values whatever the period, the first failure below it, and a comparison with the SOTB ring-oscillator study |
| Failure ratio and VDDmin | the added supplies, and VDDmin at 1, 100, 10,000 and 1,000,000 flops and targets of 99 % and 90 % per period |
| Tail check | the deep supplies, the deep counts with their 95 % intervals, whether each period is compared, each model's Y with the verdict of both tails, the ngspice CPU s, and the periods not checked |
| Estimate to use | per model estimate, the sweep and deep intervals it misses and the log-likelihood of the deep counts, and the estimate named with its reason |
| Alpha-power law | the fitted alpha, V_TH and threshold sigma per edge, the error at supplies the fit did not see, and the checks of its VDDmin |
| Misses | every method miss, tail that misses a deep interval, nominal check and floor that is no value |
| Models and seeds | the model file, sections, seed rule and mismatch parameters read from the kit |

A mean with fewer than 8 measured samples has no interval, and the plots leave it out. Below the floor only a few samples are measured, and their mean would mislead. The VDDmin errors are the model's supply less the Monte Carlo one, given only where both are values. Monte Carlo with 100 samples resolves a failure ratio down to 0.036, so at a 99 % target, or for more than a few flops, only the three models give a number, and only the tail check can judge them there.

## Results for sg13g2_dfrbp_1

The figures and plots below come from one build folder. `make run` was started in an empty folder at commit b7b7a4b with `JOBS=6` on cores 2 to 7 (the after-run of `doc/performance.md`). It ran the Liberty corners, `fivmin mc --floor`, `fivmin vddmin` and `fivmin report` with the defaults: `sg13g2_dfrbp_1`, 100 mismatch samples a supply, base seed 1, periods of 10, 20, 50 and 100 ns. `fivmin -j 6 vddmin --deep` at commit ddf5131 then ran the tail check, 4,000 samples at each of two supplies, and `fivmin vddmin --deep` and `fivmin report` at commit 7613ee2 read every result from the store and wrote the report shown here. The mean delays and spreads quoted below at 1.20, 0.50, 0.40 and 0.20 V, the floors and the failing counts of the floor supplies, the Gaussian and alpha-power VDDmin and the alpha-power checks are the same as in the `make run` of commit bde7bab that this page showed before.

### Answer

| Question | Monte Carlo | Gaussian tail | Log-normal tail | Alpha-power law |
|---|---|---|---|---|
| lowest supply at which all 100 samples capture both values, whatever the period | 0.17 V | | | |
| the same for the nominal flop | 0.13 V | | | |
| VDDmin of 1 flop at 99 %, T = 10 ns | not resolved with 100 samples | 0.516 V | 0.517 V | 0.508 V |
| VDDmin of 1,000,000 flops at 99 %, T = 10 ns | not resolved | 0.526 V | 0.529 V | 0.521 V |
| VDDmin of 1 flop at 99 %, T = 20 ns | not resolved | 0.475 V | 0.476 V | 0.466 V |
| VDDmin of 1,000,000 flops at 99 %, T = 20 ns | not resolved | 0.486 V | 0.489 V | 0.479 V |
| VDDmin of 1 flop at 99 %, T = 50 ns | not resolved | 0.431 V | 0.431 V | 0.426 V |
| VDDmin of 1,000,000 flops at 99 %, T = 50 ns | not resolved | 0.441 V | 0.445 V | 0.439 V |
| VDDmin of 1 flop at 99 %, T = 100 ns | not resolved | 0.400 V | 0.401 V | 0.404 V |
| VDDmin of 1,000,000 flops at 99 %, T = 100 ns | not resolved | 0.410 V | 0.415 V | 0.417 V |
| estimate to use | none qualifies | | | |

The functional floor of the 100 mismatch samples is 0.17 V. Sample 48 is the first to fail, at 0.16 V. Its Q never leaves the low rail on the rising capture, so the falling capture has no edge either. Every sample still captures at 0.20 V, where the delay is about 6.1 µs rising and 7.4 µs falling, so the search went on below the extended sweep (design review row F1). The nominal flop captures down to 0.13 V and fails at 0.12 V, so mismatch raises the floor of 100 flops by about 40 mV. The supplies below 0.20 V show how fast the functional failures grow.

| Supply (V) | Samples that fail functionally | Nominal flop | Mean CLK to Q rise of the captures (µs) |
|---|---|---|---|
| 0.17 | 0 of 100 | captures | 12.0 |
| 0.16 | 1 | captures | 15.3 |
| 0.15 | 11 | captures | 19.2 |
| 0.14 | 28 | captures | 24.0 |
| 0.13 | 76 | captures | 29.7 |
| 0.12 | 98 | no edge | 38.7 (15 measured) |
| 0.11 | 100 | no edge | |
| 0.10 | 100 | no edge | |

A failing sample here mostly has no edge: its Q stays within a few percent of the rail it started on, or stops between the rails, even in a window of 160 calibration delays. A few cross and come back (wrong).

No estimate is named for use. Both tails lie inside the Monte Carlo 95 % interval at 144 of 148 supplies and periods, and the four misses of each are at 0.10 V, where only 3 rising and 1 falling sample settle, so neither has a sigma or a value there. The tail check reaches failure ratios that 100 samples cannot, and there both tails are optimistic. At 0.41 V and 100 ns, 4 of 4,000 samples fail (95 % interval 2.73e-4 to 2.56e-3), where the Gaussian tail gives 2.35e-8 and the log-normal tail 3.85e-6. At 0.44 V and 50 ns, 2 of 4,000 fail (6.06e-5 to 1.80e-3), where they give 6.17e-8 and 4.92e-6. The log-normal tail comes 1.1 to 1.9 decades closer than the Gaussian one, but still lies below both intervals, so the VDDmin of many flops from either tail is too low. The alpha-power VDDmin of one flop lies within 10 mV of Monte Carlo at 3 of the 8 checks that can be compared, and only one of those (100 ns at 95 %, 8.5 mV low) also has a mismatch shift larger than the bound. At 10 to 50 ns it lies 15 to 18 mV low, because a threshold sigma taken at 1.20 V underestimates the spread at low supply, and the fitted law misses the mean by 15 to 17 % at 0.45 V, a supply it did not see. At a million flops the three models differ by 2 to 7 mV, and only the tail check reaches below the 3.6 % that 100 samples resolve.

### Delay and spread

![Mean CLK to Q delay against supply](report/sg13g2_dfrbp_1_mean_delay.png)

![Sigma over mean against supply](report/sg13g2_dfrbp_1_spread.png)

The mean delay grows from 0.24 ns at 1.20 V to 8.9 ns at 0.50 V, 58 ns at 0.40 V and 6.1 µs at 0.20 V (rising edge). Sigma over mean grows from 1.4 % at 1.20 V to about 10 % at 0.35 V and stays there down to 0.17 V. With 100 measured samples, each point carries a 95 % interval from about 12 % below to 16 % above its value. At 0.50 V the falling edge reads 6.63 % with an interval of 5.82 to 7.70 %. Below 0.16 V the samples that still capture are a selected set, so their spread no longer describes the whole population.

### Failure ratio and VDDmin

![Failure ratio against supply per period](report/sg13g2_dfrbp_1_failure_ratio.png)

![VDDmin against N per period](report/sg13g2_dfrbp_1_vddmin.png)

The black bars on the 50 and 100 ns panels are the 95 % intervals of the tail check, drawn where a period is compared. The tails run below the bars at 0.41 V (100 ns) and 0.44 V (50 ns), and the log-normal tail (red) lies above the Gaussian one (orange) wherever the two part. `doc/yield.md` gives the tail check in full. With the supplies of the floor search, the 100 ns period can now be compared as well: Monte Carlo gives 0.410 V at 95 % and 0.399 V at 90 % for one flop, and the nominal flop settles within 100 ns down to 0.390 V. The 13 supplies added across the failure transitions (0.52 to 0.37 V) took 2,615 ngspice CPU s, and the 10 supplies of the floor search below 0.20 V took 2,544 CPU s (`doc/performance.md`).

### Comparison with the SOTB ring-oscillator study

The SOTB ring-oscillator study (section 5, Low-Voltage Operation) saw the first failures of its 65-nm bulk chips at 0.25 V with the back-gate bias applied alike to both transistor types, and at 0.20 V with it adjusted. Those figures belong to whole 1001-stage ring oscillators of inverters, NAND and NOR gates, 1011 of them on a chip, measured on silicon. The floor here belongs to one flop of SG13G2, simulated with the kit's mismatch models. They are figures of different circuits in different processes, so they can be set side by side but do not check each other.

### Misses

The section of `sg13g2_dfrbp_1` lists 30 misses, and each stands on `signoff/pending`. The report of this build also lists the nominal checks below the floors of the three other cells and names them as cells without VDDmin (`usecase:2:other-cells`).

| Miss | Where |
|---|---|
| Gaussian tail without a value at 0.10 V, at every period | `estimate:gaussian-tail:sg13g2_dfrbp_1` |
| log-normal tail without a value at 0.10 V, at every period | `estimate:lognormal-tail:sg13g2_dfrbp_1` |
| Gaussian tail below the deep interval at 0.41 V, 100 ns and at 0.44 V, 50 ns, by 4.06 and 2.99 decades | `estimate:gaussian-tail-deep:sg13g2_dfrbp_1` |
| log-normal tail below the deep interval at the same points, by 1.85 and 1.09 decades | `estimate:lognormal-tail-deep:sg13g2_dfrbp_1` |
| alpha-power VDDmin: 5 of 8 checks off by 15.2 to 18.3 mV, and 2 within the bound where mismatch moves VDDmin by less than it (8.6 and 9.2 mV) | `estimate:alpha-power:sg13g2_dfrbp_1` |
| alpha-power fit at supplies it did not see: −14.65 to −17.29 % at 0.45 V and −5.04 to −6.01 % at 0.55 V | `estimate:alpha-power-fit:sg13g2_dfrbp_1` |
| nominal check at 0.12, 0.11 and 0.10 V: no delay to compare, because the nominal flop does not capture there | `floor:nominal-check:sg13g2_dfrbp_1` |

## Limits

The failure rule counts only the settle time of Q against the period. A flop-to-flop path also needs the setup time of the receiving flop inside the period, so every VDDmin here is too low for such a path. The shift test, which is not built yet, will give a second Monte Carlo VDDmin with setup counted. The floor is found with the same 100 samples, so it says where 1 in 100 flops first fails, and a design of many flops fails higher.
