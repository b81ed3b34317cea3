# Monte Carlo delay distributions

`fivmin mc` shows how the clock-to-Q delay of a flop, or the enable-to-Q delay of a latch, spreads under local mismatch as the supply falls. Each sample is one virtual cell, simulated in one deck that stores a 1 and then a 0, so every sample gives a rising and a falling delay. A flop captures on its rising CLK edge, `sg13g2_dlhrq_1` when GATE rises and `sg13g2_dllrq_1` when GATE_N falls. The statistics are taken per cell, edge and supply, and never across supplies.

## Running it

```
fivmin [-j N] [--build DIR] mc [--cell NAME ...] [--supply V ...] [--samples N] [--seed S] [--period NS ...] [--floor]
```

| Option | Meaning | Default |
|---|---|---|
| `--cell NAME` | cell to sample (repeatable) | the six cells `sg13g2_dfrbp_1`, `sg13g2_dfrbpq_2`, `sg13g2_sdfbbp_1`, `sg13g2_dlhrq_1`, `sg13g2_dllrq_1` and `sg13g2_slgcp_1` |
| `--supply V` | supply in volts, 0.1 to 1.5 (repeatable) | 1.20, 1.00, 0.90, 0.80, 0.70, 0.60, 0.55, 0.50, 0.45 and 0.40 |
| `--samples N` | mismatch samples per cell and supply, 50 to 200 | 100 |
| `--seed S` | base seed, 1 or more | 1 |
| `--period NS` | clock period in ns (repeatable) | 10, 20, 50 and 100 |
| `--floor` | add 0.35, 0.30, 0.25 and 0.20 V, go on down to the functional floor and write `floor.csv` | off |

A sample count outside 50 to 200 is a usage error. Before it starts, `fivmin mc` prints the number of runs, the model sections, the seed rule and the mismatch parameters it read from the kit. It then prints progress for each supply, followed by the mean and sigma over mean of each edge. `make run` runs `fivmin mc --floor` with the defaults after the Liberty corners, and `fivmin vddmin --deep` (`doc/yield.md`) and `fivmin report` (`doc/report.md`) after it.

With `--floor`, the sweep gains 0.35, 0.30, 0.25 and 0.20 V, with the same seeds and window rules, each supply's windows and time step following its own calibration. A supply is clean when every sample captures both values, whatever the period (pass or late on both edges). The floor of the mismatch samples and that of the nominal flop are found apart. While either is still clean at the lowest supply, the search goes on down in 50 mV steps to 0.10 V. It then runs every 10 mV step between each one's last clean supply and its first failing one, and writes both floors to `floor.csv`. A cell that never fails is reported as a bound ("0.10 V or lower"), never as a value, and one that fails at the highest supply has no floor. An ngspice failure at the first supply that is not clean makes the floor unknown. Below 0.25 V the inverter of the calibration is too slow for the first 2 µs window, so that window grows eight times, at most twice, while an edge is missing from it.

Results are stored by deck, as for every fivmin run, so an interrupted sweep resumes where it stopped. `samples.csv` is rewritten, in one rename, after each cell and supply.

## The sample deck

| Item | Value |
|---|---|
| template | `fivmin/sim/decks/montecarlo.sp` |
| models | `.lib cornerMOSlv.lib mos_tt_mismatch` with `.option seed=S`; `mos_tt` and no seed for the nominal sample |
| sequence | reset released, D rises, CLK rises (capture of a 1), CLK falls, D falls, CLK rises (capture of a 0); for a latch the enable opens and closes in place of CLK, so D only moves while the latch is opaque; the scan flop holds SCE and SCD low and SET_B high; the clock gate holds SCE low, GATE rises, then CLK rises (GCLK rising) and falls (GCLK falling) |
| input transition | 0.1 ns times the corner's slew scale, 20 % to 80 %, on every input edge |
| load | 10 fF on every output (Q, and Q_N where the cell has it; GCLK) |
| D before CLK | 20 calibration delays |
| short window | 40 calibration delays after each 50 % crossing of the capturing edge |
| long window | the longest period or 40 calibration delays, whichever is longer, after each such crossing |
| written vectors | the capturing pin and every output |
| time step | at most a twentieth of the corner's calibration transition, as in the delay decks |

The seed of sample k of a cell is `S + 1000 × cell index + k`, with the cells indexed in the order `sg13g2_dfrbp_1`, `sg13g2_dfrbpq_2`, `sg13g2_sdfbbp_1`, `sg13g2_dlhrq_1`, `sg13g2_dllrq_1`, `sg13g2_slgcp_1`. The seed does not depend on the supply, so sample k is the same virtual flop at every supply.

The mismatch sections of the kit draw `w`, `l`, `delvto` and `factuo` of every transistor from these parameters of `sg13g2_moslv_mismatch.lib`. fivmin reads them, and a missing section or parameter stops the run.

| Parameter | nmos | pmos |
|---|---|---|
| `delvto` (V µm) | 0.0039 | 0.0022 |
| `factuo` (µm) | 0.005 | 0.0033 |
| `dw` (m) | 4e-9 | 4e-9 |
| `dl` (m) | 2e-9 | 2e-9 |

## Windows

Each sample is first simulated in the short window. That deck judges the sample only when, in both captures, Q has stayed within 10 % of the supply of the captured value's rail, and Q_N within 10 % of the other rail, over the last half of the window. Every other sample is simulated again, whole, in the long window. This includes a sample with an output still at its old rail, one at the wrong rail, one whose output left its rail and came back, and one whose short deck failed in ngspice. A sample with a "no edge" edge in the long window is run once more, whole, with windows four times as long. Every figure of a sample therefore comes from one deck, and `samples.csv` names that deck's window in `judged_in`.

| `judged_in` | Deck that gave the figures | `reruns` |
|---|---|---|
| `short` | the short window | 0 |
| `long` | the long window | 1, or 0 where the short window is not shorter |
| `long x4` | four times the long window | 2, or 1 where the short window is not shorter |

Where 40 calibration delays already reach the longest period (0.45 V and 0.40 V with the default periods), the long window is the only one.

Note that the rule cannot see an output that leaves its rail only after the short window has ended. It relies on the cells being static: a flop whose outputs have held their rails for 20 calibration delays after its last input edge keeps them until the next edge. `tests/cases/mc_drifting_output.sp` holds a flop of the project's own whose Q leaves its rail inside the watched half and comes back before the window ends, then drifts to the wrong rail for good. Its short deck alone reads pass on both edges, while the sample is judged in the long window and classified wrong.

## Outcomes

Each edge of each sample is classified by its Q waveform in its window.

| Outcome | Meaning |
|---|---|
| pass | Q reaches the new rail and stays within 10 % of it no later than the longest period after the CLK crossing |
| late | as pass, but Q settles after the longest period |
| wrong | Q ends at the wrong rail, or crosses and comes back |
| no edge | Q never crosses 50 %, or stops between the rails |
| error | ngspice failed; the log tail is kept in the result |

A slow sample is measured in the long window, or in the one four times as long, rather than dropped, so the statistics do not depend on the period. The delay is taken between the 50 % crossings of CLK and Q, the transition between the 20 % and 80 % crossings of Q, and the settle time from the CLK crossing to the moment Q last enters the 10 % band of its rail. The thresholds and the time unit are read from the kit's typical Liberty header.

## Outputs

| File | Content |
|---|---|
| `build/mc/samples.csv` | one row per sample and edge: seed, section, window, reruns, the window that judged it, delay, transition, settle time, captured value, final level, outcome and its detail, and the ngspice CPU seconds of every deck of the sample; it ends with a `# rows N` line, and a file without it is refused as cut short |
| `build/mc/statistics.csv` | per cell, supply and edge: samples, measured, mean, sigma, sigma over mean, the 95 % intervals of the mean and of sigma over mean with the method that drew them, settle-time mean and sigma, the nominal sample's delay, the count of each outcome, and every sample left out with its reason; it ends with a `# rows N` line |
| `build/mc/floor.csv` | with `--floor`: per cell, the floor of the mismatch samples and of the nominal flop, the first failing supply with the samples that failed there, clean supplies below it, and the supplies that the search added |
| `build/mc/nominal.csv` | the nominal check of each cell, supply and edge |
| `build/mc/models.txt` | the model file, sections, seed rule and mismatch parameter values used |
| `build/mc/CELL_CORNER.png` | histograms of the rising and falling delay, with the nominal sample marked |

Times are in the header's unit (ns). Mean and sigma are taken over the samples whose edge passed or was late. The sigma is the sample standard deviation (n − 1 in the denominator).

Each mean and sigma over mean carries a 95 % interval, because 100 samples leave sigma uncertain by about ±14 %. Where the delays pass a Shapiro-Wilk test at p ≥ 0.01, the mean has a Student-t interval and sigma a chi-square one, divided by the mean. The mean's own spread is left out of that ratio, because at 100 samples and 8 % it moves the mean by 0.8 % against 7 % for sigma. Where the delays fail the test, both intervals are the 2.5 and 97.5 percentiles of 4,000 bootstrap resamples drawn with seed 1. A group with fewer than 8 measured samples has no interval, and the table says `none`.

## Checks

The delay and transition of the nominal sample are compared with those of the delay deck of the Liberty tables (`delay.sp` with `mos_tt`), run at the Monte Carlo point, which no table holds. They must agree within 5 % or 2 ps at every supply. A miss is printed and must stand on `signoff/pending` under `mc:nominal:CELL/CORNER/EDGE/FIGURE` with its error.

The spread is compared with a second simulation. The `spread` bench of `signoff/fivmin.toml` (`signoff/benches/spread_dfrbp_1.sp`) is a plain deck with its own stimulus and `.meas` lines, which `signoff run` simulates over 100 mismatch samples at 0.50 V. `python3 -m fivmin.montecarlo.crosscheck` (`make crosscheck`) reads the bench's sigma over mean from `report.json` and requires fivmin's 100-sample figure to lie within a factor of 1.4 of it for both edges. `signoff` seeds its samples 1 to 100, which are the seeds of fivmin's samples 0 to 99 of `sg13g2_dfrbp_1` with the default base seed, so both sides simulate the same 100 virtual flops. CI runs both checks at 0.50 V (`make mc-sample signoff crosscheck`).

## Results

The sweep below is from `fivmin -j 2 --build DIR mc` with the defaults (100 samples, base seed 1, periods 10 to 100 ns), simulated on 2026-12-23 on the tree of commit 095bec5. Every sample from 1.20 V to 0.50 V was judged in the short window, and every sample at 0.45 V and 0.40 V in the long window, which is the only one there. Every edge of every sample was measured, and no sample needed a window four times as long. The three late falling edges at 0.40 V settle after 100 ns.

The same command on the tree of commit 5a1fa1d, which simulates every sample in the long window, ran at the same time into a build folder of its own. `scripts/compare_sweeps.py` on the two `mc` folders found the same outcome on all 2020 sample edges. The largest change was 0.0001 % in delay and under 0.00005 % in transition, and mean and sigma over mean moved by at most 0.0001 % at every supply and edge. Both sweeps round to the figures below, which the long-window sweep of commit c6a56b7 gave first.

| Supply (V) | Rise mean (ns) | Rise sigma/mean | Fall mean (ns) | Fall sigma/mean | Late at 100 ns (rise, fall) |
|---|---|---|---|---|---|
| 1.20 | 0.2352 | 1.44 % | 0.2146 | 1.24 % | 0, 0 |
| 1.00 | 0.3677 | 1.70 % | 0.3380 | 1.46 % | 0, 0 |
| 0.90 | 0.5000 | 1.93 % | 0.4647 | 1.69 % | 0, 0 |
| 0.80 | 0.7441 | 2.28 % | 0.7045 | 2.07 % | 0, 0 |
| 0.70 | 1.272 | 2.87 % | 1.241 | 2.74 % | 0, 0 |
| 0.60 | 2.737 | 3.94 % | 2.802 | 4.02 % | 0, 0 |
| 0.55 | 4.611 | 4.80 % | 4.887 | 5.10 % | 0, 0 |
| 0.50 | 8.919 | 6.01 % | 9.891 | 6.63 % | 0, 0 |
| 0.45 | 20.64 | 7.55 % | 24.17 | 8.47 % | 0, 0 |
| 0.40 | 57.58 | 8.98 % | 70.84 | 9.89 % | 0, 3 |

In both sweeps the nominal sample agreed with the delay deck at every supply. The largest error was 0.18 % (0.102 ns of 56.55 ns, rising delay at 0.40 V), against a bound of 5 %. In the `.ci/run` of commit c6a56b7, fivmin's 100 samples at 0.50 V gave a sigma over mean of 6.010 % rising and 6.628 % falling, and the `spread` bench gave the same to the third decimal, a ratio of 1.000 for both edges. The two agree this closely because both simulate the same 100 virtual flops.

### The second flop and the latches

The sweep of the three cells below is from `fivmin -j 2 --build DIR mc --cell sg13g2_dfrbpq_2 --cell sg13g2_dlhrq_1 --cell sg13g2_dllrq_1` with the other defaults (100 samples, base seed 1, periods 10 to 100 ns), simulated on 2026-12-24 on the tree of commit 7c7999e, in 34 minutes on 2 workers. Every sample from 1.20 V to 0.50 V was judged in the short window. The nominal sample agreed with the delay deck at all 120 checks, the largest error being 0.21 % (0.122 ns of 57.79 ns, `sg13g2_dllrq_1` falling delay at 0.40 V).

`sg13g2_dfrbpq_2`, CLK to Q:

| Supply (V) | Rise mean (ns) | Rise sigma/mean | Fall mean (ns) | Fall sigma/mean | Late at 100 ns (rise, fall) |
|---|---|---|---|---|---|
| 1.20 | 0.2068 | 1.63 % | 0.2014 | 1.39 % | 0, 0 |
| 1.00 | 0.3232 | 1.98 % | 0.3164 | 1.62 % | 0, 0 |
| 0.90 | 0.4403 | 2.28 % | 0.4334 | 1.83 % | 0, 0 |
| 0.80 | 0.6579 | 2.75 % | 0.6531 | 2.19 % | 0, 0 |
| 0.70 | 1.133 | 3.53 % | 1.141 | 2.84 % | 0, 0 |
| 0.60 | 2.469 | 4.98 % | 2.544 | 4.08 % | 0, 0 |
| 0.55 | 4.202 | 6.19 % | 4.405 | 5.13 % | 0, 0 |
| 0.50 | 8.244 | 7.90 % | 8.848 | 6.63 % | 0, 0 |
| 0.45 | 19.45 | 10.08 % | 21.47 | 8.47 % | 0, 0 |
| 0.40 | 55.35 | 12.01 % | 62.6 | 9.91 % | 0, 0 |

`sg13g2_dlhrq_1`, GATE to Q:

| Supply (V) | Rise mean (ns) | Rise sigma/mean | Fall mean (ns) | Fall sigma/mean | Late at 100 ns (rise, fall) |
|---|---|---|---|---|---|
| 1.20 | 0.2264 | 1.43 % | 0.2209 | 1.29 % | 0, 0 |
| 1.00 | 0.3538 | 1.72 % | 0.3469 | 1.61 % | 0, 0 |
| 0.90 | 0.4824 | 1.99 % | 0.4755 | 1.90 % | 0, 0 |
| 0.80 | 0.7221 | 2.41 % | 0.7173 | 2.35 % | 0, 0 |
| 0.70 | 1.249 | 3.15 % | 1.254 | 3.10 % | 0, 0 |
| 0.60 | 2.747 | 4.57 % | 2.8 | 4.47 % | 0, 0 |
| 0.55 | 4.718 | 5.79 % | 4.854 | 5.63 % | 0, 0 |
| 0.50 | 9.391 | 7.56 % | 9.772 | 7.28 % | 0, 0 |
| 0.45 | 22.57 | 9.76 % | 23.82 | 9.32 % | 0, 0 |
| 0.40 | 65.2 | 11.58 % | 69.98 | 10.95 % | 0, 4 |

`sg13g2_dllrq_1`, GATE_N to Q:

| Supply (V) | Rise mean (ns) | Rise sigma/mean | Fall mean (ns) | Fall sigma/mean | Late at 100 ns (rise, fall) |
|---|---|---|---|---|---|
| 1.20 | 0.2639 | 1.28 % | 0.2122 | 1.42 % | 0, 0 |
| 1.00 | 0.4082 | 1.50 % | 0.3293 | 1.72 % | 0, 0 |
| 0.90 | 0.553 | 1.69 % | 0.4481 | 1.98 % | 0, 0 |
| 0.80 | 0.8213 | 1.99 % | 0.6701 | 2.41 % | 0, 0 |
| 0.70 | 1.405 | 2.50 % | 1.158 | 3.14 % | 0, 0 |
| 0.60 | 3.046 | 3.49 % | 2.545 | 4.53 % | 0, 0 |
| 0.55 | 5.174 | 4.40 % | 4.361 | 5.72 % | 0, 0 |
| 0.50 | 10.15 | 5.84 % | 8.649 | 7.49 % | 0, 0 |
| 0.45 | 23.96 | 7.79 % | 20.7 | 9.76 % | 0, 0 |
| 0.40 | 67.99 | 9.50 % | 59.7 | 11.67 % | 0, 1 |

The latches spread about as much as the flops. The CLK to Q delay of `sg13g2_dfrbpq_2` is shorter than that of `sg13g2_dfrbp_1` at every supply, with an output stage twice as wide, while its sigma over mean is larger at every supply. `sg13g2_dllrq_1` rises more slowly than it falls at every supply. Only the spread bench of `sg13g2_dfrbp_1` is compared with a second simulation, so the spread of these three cells has no second simulation yet.

### The scan flop and the clock gate

The sweep of the two cells below is from `fivmin -j 2 --build DIR mc --cell sg13g2_sdfbbp_1 --cell sg13g2_slgcp_1` with the other defaults (100 samples, base seed 1, so seeds 2,001 to 2,100 for the scan flop and 5,001 to 5,100 for the clock gate, periods 10 to 100 ns), simulated on 2026-12-25 on the tree of commit 11d5a4b, in 53 minutes on 2 workers beside a release build on the other six cores. Its 2,040 sample decks took 5,384 ngspice CPU s. Every sample from 1.20 V to 0.50 V was judged in the short window, and every one at 0.45 V and 0.40 V in the long window. No edge was wrong or missing. The nominal sample agreed with the delay deck at all 80 checks, the largest error being 0.18 % (0.077 ns of 42.35 ns, GCLK rising at 0.40 V).

`sg13g2_sdfbbp_1`, CLK to Q, with SCE and SCD low and SET_B high:

| Supply (V) | Rise mean (ns) | Rise sigma/mean | Fall mean (ns) | Fall sigma/mean | Late at 100 ns (rise, fall) |
|---|---|---|---|---|---|
| 1.20 | 0.3366 | 1.41 % | 0.2892 | 1.36 % | 0, 0 |
| 1.00 | 0.5249 | 1.69 % | 0.452 | 1.65 % | 0, 0 |
| 0.90 | 0.7151 | 1.93 % | 0.6177 | 1.90 % | 0, 0 |
| 0.80 | 1.07 | 2.32 % | 0.9286 | 2.31 % | 0, 0 |
| 0.70 | 1.848 | 2.96 % | 1.617 | 3.01 % | 0, 0 |
| 0.60 | 4.058 | 4.18 % | 3.591 | 4.34 % | 0, 0 |
| 0.55 | 6.957 | 5.22 % | 6.198 | 5.49 % | 0, 0 |
| 0.50 | 13.81 | 6.78 % | 12.4 | 7.18 % | 0, 0 |
| 0.45 | 33.05 | 8.79 % | 29.94 | 9.34 % | 0, 0 |
| 0.40 | 95.06 | 10.52 % | 86.94 | 11.12 % | 47, 40 |

`sg13g2_slgcp_1`, CLK to GCLK, enabled by GATE with SCE low:

| Supply (V) | Rise mean (ns) | Rise sigma/mean | Fall mean (ns) | Fall sigma/mean | Late at 100 ns (rise, fall) |
|---|---|---|---|---|---|
| 1.20 | 0.1287 | 2.08 % | 0.1197 | 1.67 % | 0, 0 |
| 1.00 | 0.2048 | 2.42 % | 0.184 | 2.00 % | 0, 0 |
| 0.90 | 0.2826 | 2.75 % | 0.249 | 2.32 % | 0, 0 |
| 0.80 | 0.4297 | 3.30 % | 0.3703 | 2.83 % | 0, 0 |
| 0.70 | 0.7581 | 4.28 % | 0.6358 | 3.66 % | 0, 0 |
| 0.60 | 1.712 | 6.14 % | 1.38 | 5.10 % | 0, 0 |
| 0.55 | 2.986 | 7.75 % | 2.337 | 6.22 % | 0, 0 |
| 0.50 | 6.045 | 10.13 % | 4.544 | 7.80 % | 0, 0 |
| 0.45 | 14.78 | 13.06 % | 10.61 | 9.95 % | 0, 0 |
| 0.40 | 43.36 | 15.35 % | 30.16 | 12.19 % | 0, 0 |

The scan flop is the slowest of the six cells at every supply, its rising edge 1.43 times that of `sg13g2_dfrbp_1` at 1.20 V and 1.65 times at 0.40 V, where almost half its samples settle after 100 ns. The clock gate's GCLK is the fastest edge of the six cells, and both its edges have the largest spread over the mean at every supply. As for the latches, these spreads have no second simulation yet.

