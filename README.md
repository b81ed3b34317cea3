# fivmin

fivmin characterises the sequential cells of the IHP SG13G2 standard-cell library from the kit's nominal supply down to 0.4 V. Every table comes from fivmin's own ngspice runs on the kit's transistor netlists, and each supply corner is written as a Liberty file that OpenSTA and Yosys read.

This release characterises the flops `sg13g2_dfrbp_1` and `sg13g2_dfrbpq_2` and the latches `sg13g2_dlhrq_1` and `sg13g2_dllrq_1` at 1.20 V and 0.50 V: delay and transition tables, setup, hold, recovery, removal and minimum pulse width tables found by bisection, and pin capacitance. It also samples the CLK to Q delay of the flops and the enable to Q delay of the latches under local mismatch from 1.20 V down to 0.40 V (`fivmin mc`, described in `doc/montecarlo.md`). For `sg13g2_dfrbp_1` it turns those samples into the failure ratio of one flop and the VDDmin of a design of N flops, by three model estimates that it compares with Monte Carlo, and `fivmin vddmin --deep` checks the two tails against 4,000 samples where they differ (`doc/yield.md`). `fivmin mc --floor` follows the flop below the sweep to its functional floor, where a sample fails whatever the period, and `fivmin report` puts the answer on one page with its plots (`doc/report.md`). The committed CI samples in `lib/` and `lib/latch/` hold a fixed list of constraint tables at 1.20 V. The release build searches every table of four cells at both corners into `lib/release/`, and at 0.50 V it keeps the classes whose unseen points pass, although the constraint survey finds the bound missed between some of them (`doc/results.md`). What is not built or not met yet is listed, a row each, in `signoff/pending`.

## Set up and run

On a fresh machine, from a clone of this repository:

```
make test      # installs the Python packages, runs the tests, builds the sample and signs it off
make run       # characterises the default cells and corners into build/lib/, runs the Monte Carlo sweep and the floor search into build/mc/, VDDmin and the tail check into build/yield/ and the report into build/report/
make release-check   # builds the CI sample and the release libraries, and signs off both
```

`make` creates a virtual environment in `build/venv`. `make test` builds the CI sample and signs it off. The sample is chosen to keep `.ci/run` within 45 minutes on 2 cores.

| Cell | Corners | Tables | Build folder | Sign-off |
|---|---|---|---|---|
| `sg13g2_dfrbp_1` | 1.20 V, 0.50 V | delay, transition, pin capacitance; D setup and D hold, rise and fall, at 1.20 V | `build/` | `signoff/fivmin.toml` |
| `sg13g2_dlhrq_1` | 1.20 V | delay, transition, pin capacitance; D setup, rise and fall | `build/latch/` | `signoff/fivmin_latch.toml` |

The constraint tables come from `CI_TABLES` in the `Makefile`, the one place that names them. Each name is `CELL:TABLE` as `--constraint-table` takes it. `make sample` first checks the whole list with `fivmin liberty --check`, so a name that the cell does not have, a class named only in part, or a sample cell with no table named stops the build before any simulation. `sg13g2_dfrbpq_2`, `sg13g2_dllrq_1`, the latch at 0.50 V and every other constraint table are built only by `make release`, which searches every table of four cells at both corners into `build/release/lib/`. `make release-check` signs off the CI sample with both CI configurations and the release libraries with `signoff/fivmin_release.toml`. `signoff/pending` lists what CI does not build under `ci:` rows.

`make test` also runs 100 Monte Carlo samples of `sg13g2_dfrbp_1` at 0.50 V (`make mc-sample`), the 100-sample spread bench of `signoff run`, and the two Monte Carlo cross-checks (`make crosscheck`). It does not run `fivmin vddmin`, which needs the whole sweep and about 3,500 ngspice CPU s, or its tail check, which needs about 11,000 more (`doc/performance.md`), but their tests and the planted fault of the yield function run there. `make run` searches constraints at every corner into `build/lib/`. `.ci/run` also installs the Debian packages that the build uses (`make`, `python3-venv`, `patch`). At the end it prints the wall and CPU time of each step (`build/steps.txt`) and the ngspice CPU s of each group of fivmin's runs. `make cpu` prints the same table for `build/` and `build/latch/`, and `build/venv/bin/python -m fivmin.sim.cputime DIR ...` for any build folders.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread a run |
| OpenSTA (`sta`) | reads every Liberty file in sign-off |
| Yosys | reads every Liberty file in sign-off |
| `signoff` | the project's sign-off command (`signoff run signoff/fivmin.toml`) |
| Python 3.11 | numpy, scipy, pandas, matplotlib, liberty-parser, pytest |

The kit must be installed under `$PDK_ROOT/ihp-sg13g2`. fivmin sets `PDK=ihp-sg13g2` for every ngspice process, whatever the shell's `PDK` says, and copies the kit's `.spiceinit` beside every deck.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which must be empty before a release.

## Command

```
fivmin [-j N] [--build DIR] [--keep-raw] liberty [--supply V ...] [--constraint-supply V ...] [--constraint-slew NS ...] [--cell NAME ...] [--constraint-table CELL:TABLE ...] [--check]
fivmin [-j N] survey [--supply V ...] [--cell NAME ...] [--part all|delay|constraint|spread|second]
fivmin [-j N] mc [--cell NAME ...] [--supply V ...] [--samples N] [--seed S] [--period NS ...] [--floor]
fivmin [-j N] vddmin [--cell NAME] [--period NS ...] [--flops N ...] [--target Y] [--deep] [--deep-samples N]
fivmin report
fivmin run
```

`liberty` characterises the cells and writes one library per supply. `survey` simulates the centre of every grid cell of the delay and transition tables that `liberty` wrote, bisects the centre of every grid cell of every constraint table (every interval of a pulse width table), and compares each with the interpolated table, to show where the grid needs more points. `--part spread` searches three rows of every capture table (the first, middle and last) and every pulse width entry again with the push-out limit at 9 % and at 11 %, and reports how far each class's entries move. `--part second` bisects two grid points of every constraint table again with a deck, stimulus and measurements of its own (`fivmin/liberty/second.py`), and compares them with the table within a tenth of the bound. `survey` exits 1 when a table entry or a point cannot be measured. You run it by hand; CI does not. `mc` runs the Monte Carlo sweep, and its options are in `doc/montecarlo.md`. `vddmin` adds Monte Carlo supplies across each period's failure transition and writes the failure ratio, the three model estimates and VDDmin, as `doc/yield.md` describes. With `--deep` it also runs the tail check. `mc --floor` adds the supplies below the sweep and finds each cell's functional floor. `report` writes the summary of `doc/report.md` from the files of `mc --floor` and `vddmin`, and fails when one is missing or garbled. `run` is `liberty`, `mc --floor`, `vddmin --deep` and then `report`, each with the defaults.

`build/venv/bin/python scripts/supply_steps.py [-j N] [--supply V ...]` measures the CLK to Q delay of `sg13g2_dfrbp_1` at 6 fF and the first slew point between 0.50 and 0.40 V, to show how fast delay grows per supply step.

`build/venv/bin/python scripts/compare_sweeps.py OLD NEW` compares two `fivmin mc` output folders (`build/mc` of two builds) sample by sample. It reports every outcome that differs and every delay, transition, mean and sigma over mean that moved by more than 0.1 %, and exits 1 when there is one, or 2 when a file is missing or garbled.

| Option | Meaning | Default |
|---|---|---|
| `-j N` | ngspice runs at a time, one run folder each | number of cores |
| `--build DIR` | folder for runs, results and libraries | `build` |
| `--keep-raw` | keep each raw file beside its result | off |
| `--supply V` | corner supply in volts, 0.2 to 1.5 (0.1 to 1.5 for `mc`) | 1.20 and 0.50 |
| `--constraint-supply V` | corner whose constraint tables are searched, one of the `--supply` corners | every corner |
| `--constraint-slew NS` | constraint index point to try at every corner, in ns before the corner's slew scale | none beyond the built-in points |
| `--part P` | what `survey` compares: `all`, `delay`, `constraint`, `spread` or `second` | `all` |
| `--cell NAME` | cell to characterise (repeatable) | `sg13g2_dfrbp_1`, `sg13g2_dfrbpq_2`, `sg13g2_dlhrq_1` and `sg13g2_dllrq_1`; `vddmin` takes the first |
| `--constraint-table CELL:TABLE` | constraint table to search, with every side state of it, for example `sg13g2_dfrbp_1:D/setup_rising/rise_constraint`; CELL must be a `--cell` name, and a class (setup, hold, recovery, removal, pulse width) must be named whole, because it is judged on all of its tables | every table of every cell |
| `--check` | check the cells and constraint tables against the kit, print the tables to search, and stop before any simulation | off |

Each cell is checked against the kit's netlist before anything runs: its ports must be the subcircuit's ports in order, and every function, state group, arc and constraint must name only pins the cell has. A mismatch stops the command with the cell and the offending name.

Before each group of runs fivmin prints how many simulations it needs and how many are already stored, then reports progress. Results are stored in `build/results/`, keyed by the deck text, the kit's model and netlist files, the measurement code (the text of `rawfile.py`, `waveform.py`, `measure.py` and `rules.py` in `fivmin/sim/`) and the module path and name of the function that measures the run, so an interrupted run resumes where it stopped. A stored result is not reused once any of these changes, and that includes moving the measuring module to another package.

## Outputs

| File | Content |
|---|---|
| `build/lib/fivmin_sg13g2_tt_<V>_25C.lib` | the Liberty file of one corner, whose header names the command that wrote it |
| `build/lib/fivmin_sg13g2_tt_<V>_25C.json` | the measured tables, the side state behind each entry, calibration figures and misses |
| `build/lib/fivmin_sg13g2_tt_<V>_25C.CELL.unseen.csv` | each constraint table of one cell at a point between grid points, against a direct bisection there |
| `build/lib/misses.txt` | every table point, arc, constraint or pin that failed, with its reason |
| `build/survey/CELL_CORNER.csv`, `.png` | grid survey: table against ngspice at each grid cell's centre, as a table and a heat map |
| `build/survey/CELL_CORNER_constraints.csv`, `.png` | constraint survey: table against a direct bisection at each grid cell's centre, with the bound there |
| `build/survey/CELL_CORNER_spread.csv` | entries found again with the push-out limit at 9 % and 11 %, with their spread and bound |
| `build/survey/CELL_CORNER_second.csv` | table against the second bisection at two grid points of every constraint table |
| `build/latch/lib/` | the CI sample's latch library and its records, from `make sample` |
| `build/cpu.csv` | the simulations each group of runs made in that build folder and their ngspice CPU s |
| `build/release/lib/` | the release libraries and their records, from `make release` |
| `build/mc/` | Monte Carlo samples, statistics with their intervals, nominal checks, histograms and the functional floor (see `doc/montecarlo.md`) |
| `build/yield/` | failure ratios and their estimates, VDDmin, the alpha-power fits, the method checks and misses, the tail check (`deep.csv`, `deep_samples.csv`) and a plot (see `doc/yield.md`) |
| `build/report/` | `summary.md`, its tables as CSV and its plots (see `doc/report.md`) |
| `lib/`, `lib/latch/` | committed samples of the CI libraries, compared with the rebuilt ones in sign-off |
| `lib/release/` | committed release libraries, compared with those of `make release` in the release sign-off |

An arc with any failed point is left out of the library and named in `misses.txt`, and so is every table of a constraint class with an unseen point over its bound. A failed ngspice run is never given a value.

## Source layout

The package is laid out by stage. A module imports only from its own stage or an earlier one, in the order of the table, and `tests/test_layout.py` checks that for every import. The cell table and the pending list import nothing of fivmin, so every stage may read them.

| Path | Content |
|---|---|
| `fivmin/sim/` | kit access (`kit.py`), deck building (`deck.py`) and templates (`decks/*.sp`), the job pool and result store (`jobs.py`), raw files, waveform measurements, constraint pass rules (`rules.py`), ngspice CPU time by group (`cputime.py`) |
| `fivmin/liberty/` | table characterisation (`characterise.py`), constraint searches (`constraint.py`), table interpolation, the grid and constraint surveys, the push-out spread, the second bisection, and the Liberty writer (`writer.py`) |
| `fivmin/montecarlo/` | the Monte Carlo sweep and its files (`distributions.py`), intervals of mean and spread, the cross-checks (`crosscheck.py`) |
| `fivmin/vddmin/` | the yield of N cells (`yieldmodel.py`), the alpha-power law, the estimates and VDDmin (`estimates.py`), the tail check and the estimate to use (`deep.py`), the functional floor (`floor.py`) |
| `fivmin/` | the cell table (`cells.py`), the pending-list guard (`pending.py`), the report (`report.py`) and the command (`cli.py`) |
| `scripts/` | probes that are run by hand, not by `make` |
| `signoff/` | the sign-off configurations, the locked limits, the benches and `pending` |
| `tests/` | `test_*.py`, test inputs that fivmin writes (`cases/`), files from elsewhere (`fixtures/`), planted faults (`faults/`) |

## Method

Thresholds and units are read from the header of the kit's typical Liberty file (`sg13g2_stdcell_typ_1p20V_25C.lib`): delays at 50 % and transitions between 20 % and 80 %, in ns and pF. The load index is the kit's, with 3, 6 and 12 fF added because the output transitions bend sharply below 23.4 fF. The slew index of a corner is the kit's index times the corner's slew scale, which is the transition of an `sg13g2_inv_1` driving 10 fF, after a second inverter, at that supply over the same figure at the nominal supply. The maximum time step of every deck is a twentieth of that transition. A delay deck's step grows with its load above 10 fF, up to three times that step from 30 fF on, because the output edge there is slow and the settle time long. At the first slew, `scripts/step_probe.py` found the largest shift in the transitions of `sg13g2_dfrbpq_2` at 23.4 fF and 1.20 V, 0.39 % for a step three times as long and 0.15 % for twice (2.34 times is used there), against a tenth of the 5 % bound. The step moved no delay or transition entry of `sg13g2_dfrbp_1` by more than 0.11 % at 1.20 V and 0.18 % at 0.50 V against the tables of commit 916e9b9, while it cut the CPU time of a 300 fF deck to about a third.

Each table point is one deck, and the arcs that share a stimulus (CLK to Q and CLK to Q_N, RESET_B to Q and RESET_B to Q_N) share the deck. Every output carries the table point's load, whether it is measured or not, because the delay of Q depends on the load of Q_N. For clock arcs the flop stores a 1 and then a 0. For the reset arcs the flop is cleared from a stored 1 under each of the four states of CLK and D.

The two latches have an arc from the enable, one from D and one from RESET_B to Q.

| Arc | Liberty timing type | Sequence | Side states |
|---|---|---|---|
| GATE to Q (`sg13g2_dlhrq_1`), GATE_N to Q (`sg13g2_dllrq_1`) | `rising_edge`, `falling_edge` | D set while the latch is opaque, then the enable opens; a 1 and then a 0 | none |
| D to Q | `combinational`, positive unate | the latch held open, D rises and then falls | none |
| RESET_B to Q | `clear`, Q falling and rising | RESET_B asserted over a 1, and released with the latch open and D high | falling: opaque with D low or high, transparent with D high; rising: transparent with D high |

A transparent latch with D low already shows 0, so it is no side state of the reset arc. Q rises on the release only while the latch is open with D high. The library writes each latch with a `latch` group (`enable`, `data_in`, `clear`), and the enable pin carries `clock : true`.

Each delay entry is the slowest state's delay, and each transition entry is the widest state's transition, taken separately so that a table never jumps where the slowest state changes. Input capacitance is the charge that the pin's source delivers over a full rising and falling swing, divided by the supply. It is measured with the other inputs held in each of their states (two for CLK and D, four for RESET_B), and the largest rise and the largest fall figure are written.

### Constraints

Each constraint entry is the shortest skew at which the cell still works, found by bisection between the constrained pin's edge and the related pin's edge, measured between their 50 % crossings. Both outputs carry 10 fF. The grid is the kit's 4-point constraint index with five points added (0.07, 0.16, 0.30, 0.85 and 1.80 ns), times the corner's slew scale, in both the constrained and the related transition. The constraint survey placed the added points, and the library header lists them. Pulse widths are one-dimensional tables over the pin's own transition, and a pulse narrower than its ramps is a triangle that does not reach the far rail.

| Table | Pin, related pin | Trial | Pass rule |
|---|---|---|---|
| `setup_rising` rise and fall | D, CLK | D moves before CLK rises, the flop holding the other value | capture |
| `hold_rising` rise and fall | D, CLK | D moves after CLK rises, the flop holding the value opposite to the one captured | capture |
| `recovery_rising` | RESET_B, CLK | RESET_B is released before CLK rises with D high | capture |
| `removal_rising` | RESET_B, CLK | RESET_B is released after CLK rises with D high | no change |
| `min_pulse_width` rise and fall | CLK | a high pulse that captures D high, or a low pulse between two rising edges | capture |
| `min_pulse_width` fall | RESET_B | a low pulse that clears a stored 1 with CLK low and D high | capture |

The latches are constrained against the edge that closes them, GATE falling or GATE_N rising, so their timing types end in `_falling` or `_rising` to match.

| Table | Pin, related pin | Trial | Pass rule |
|---|---|---|---|
| setup rise and fall | D, enable | D moves while the latch is open, before it closes | capture, timed from D |
| hold rise and fall | D, enable | D moves after the latch closes on the other value | no change |
| recovery | RESET_B, enable | RESET_B is released while the latch is open with D high, before it closes | capture, timed from RESET_B |
| removal | RESET_B, enable | RESET_B is released after the latch closes with D high | no change |
| `min_pulse_width` | GATE (rise), GATE_N (fall) | a pulse that opens the latch with D high | capture |
| `min_pulse_width` fall | RESET_B | a low pulse that clears a stored 1 with the latch opaque | capture |

A latch's setup capture is timed from the D edge, because Q follows D through the open latch before it closes, so its long-skew trial is taken at each constrained slew rather than each related slew.

A capture passes when Q reaches the new value with a CLK to Q (or RESET_B to Q) delay at most 10 % above the delay of a trial at a long skew, and stays within 10 % of the new rail once it has reached it. The long skew starts at 12 calibration delays plus 3 for the 10 fF load and both full ramps. It is doubled, up to 10 times, until doubling it once more moves the delay by less than 0.1 %, and a table point whose long-skew delay never settles is an error. No change passes when Q stays within 10 % of its rail over the whole window. Every trial is classified as pass, late, wrong or no edge, and an ngspice failure ends that search with an error.

A search starts from a bracket around a prediction. Inside a table, the prediction is the entry to the left plus the step between the same two columns in the row above. In the first row and the first column it is the entry before plus the step between the two entries before it, scaled by the ratio of the index intervals. The half-width is twice the miss of the previous prediction in that row, or in the first column down that column (a quarter of the step where there is none yet), and at least 32 stop widths (16 ps). An entry with only one neighbour, or none, starts around that neighbour, or zero, with a half-width of 4 calibration delays. Both ends are simulated and must bracket the change. While they do not, the bracket grows, doubling its distance from the start, up to 16 times. The bracket is then halved until it is 0.5 ps wide or less, at every corner, and its passing end is the table entry. The number of halvings is limited to one more than the first bracket needs, and reaching the limit is an error. The run prints the trials a search took on average.

Each table is compared with direct bisections at its unseen points, the centres of every diagonal grid cell and of the two off-diagonal corner cells (first constrained and last related interval, and the reverse), and of every interval of a pulse width table. Each comparison is held to the specification's bound at that point, 5 % of the direct value or 2 ps, whichever is larger. A class (setup, hold, recovery, removal, pulse width) with any point over its bound is left out of the library with all its tables. The errors measured are in `doc/results.md`.

Design review findings are in `doc/design_review.rst`, the Monte Carlo guide in `doc/montecarlo.md`, the VDDmin guide in `doc/yield.md`, the guide to the report in `doc/report.md`, measured accuracy in `doc/results.md`, and run counts and times in `doc/performance.md`.
