# fivmin

fivmin characterises the sequential cells of the IHP SG13G2 standard-cell library from the kit's nominal supply down to 0.4 V. It answers two questions: how low a design of N flops can run, and which estimate of that supply you can trust. Every table comes from fivmin's own ngspice runs on the kit's schematic netlists (`sg13g2_stdcell.spice`), which hold no layout parasitics, so the tables and samples leave out the wiring of the drawn cells. Each supply corner is written as a Liberty file that OpenSTA and Yosys read.

This release characterises the six sequential cells of the specification at 1.20 V and 0.50 V: the flops `sg13g2_dfrbp_1` and `sg13g2_dfrbpq_2`, the scan flop with set and reset `sg13g2_sdfbbp_1`, the latches `sg13g2_dlhrq_1` and `sg13g2_dllrq_1`, and the integrated clock gate `sg13g2_slgcp_1`. It writes delay and transition tables, setup, hold, recovery, removal and minimum pulse width tables found by bisection, and pin capacitance. It samples the CLK to Q delay of the flops, the enable to Q delay of the latches and the CLK to GCLK delay of the clock gate under local mismatch from 1.20 V down to 0.40 V. For `sg13g2_dfrbp_1` it turns those samples into the failure ratio of one flop and the VDDmin of a design of N flops, by three model estimates that it compares with Monte Carlo and with a tail check of 4,000 samples. What is not built or not met yet is listed, a row each, in `signoff/pending`.

## Set up and run

On a fresh machine, from a clone of this repository:

```
make test      # installs the Python packages, runs the tests, builds the sample and signs it off
make run       # characterises the default cells and corners into build/lib/, runs the Monte Carlo sweep and the floor search into build/mc/, VDDmin and the tail check into build/yield/ and the report into build/report/
make release-check   # builds the CI sample and the release libraries, and signs off all of them
make release2-1p20V  # builds one corner of the scan flop and the clock gate (60,888 ngspice CPU s at 1.20 V)
```

`make` creates a virtual environment in `build/venv`. `make test` builds the CI sample below and signs it off. The sample is chosen to keep `.ci/run` within the specification's 60 minutes on 2 cores (`doc/performance.md`, CI time), and `doc/method.md` says what it leaves to the release build.

| Cell | Corners | Tables | Build folder | Sign-off |
|---|---|---|---|---|
| `sg13g2_dfrbp_1` | 1.20 V, 0.50 V | delay, transition, pin capacitance; D setup, rise and fall, at 1.20 V | `build/` | `signoff/fivmin.toml` |
| `sg13g2_dlhrq_1` | 1.20 V | delay, transition, pin capacitance; D setup, rise and fall | `build/latch/` | `signoff/fivmin_latch.toml` |
| `sg13g2_slgcp_1` | 1.20 V | delay, transition, pin capacitance; no constraint table | `build/gate/` | `signoff/fivmin_gate.toml` |

From an empty build folder, `make run` took 10,187 s of wall time and 52,917 ngspice CPU s with 6 workers at commit b7b7a4b (`doc/performance.md`, Stored results after a module moves). That was before it ran the tail check, whose own run took 10,974 ngspice CPU s more (`doc/performance.md`, Tail check). Results are stored as they finish, so you can stop it and start it again.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread a run |
| OpenSTA (`sta`) | reads every Liberty file in sign-off |
| Yosys | reads every Liberty file in sign-off |
| `signoff` | the project's sign-off command (`signoff run signoff/fivmin.toml`) |
| Python 3.11 | numpy, scipy, pandas, matplotlib, liberty-parser, pytest, pytest-xdist (which runs the tests on JOBS workers, a test file each) |

The kit must be installed under `$PDK_ROOT/ihp-sg13g2`. fivmin sets `PDK=ihp-sg13g2` for every ngspice process, whatever the shell's `PDK` says, and copies the kit's `.spiceinit` beside every deck.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. No release is cut while `signoff/pending` holds a row.

## Command

```
fivmin [-j N] [--build DIR] [--keep-raw] liberty [--supply V ...] [--constraint-supply V ...] [--constraint-slew NS ...] [--cell NAME ...] [--constraint-table CELL:TABLE ...] [--no-constraints] [--check]
fivmin [-j N] survey [--supply V ...] [--cell NAME ...] [--part all|delay|constraint|spread|second]
fivmin [-j N] mc [--cell NAME ...] [--supply V ...] [--samples N] [--seed S] [--period NS ...] [--floor]
fivmin [-j N] vddmin [--cell NAME] [--period NS ...] [--flops N ...] [--target Y] [--deep] [--deep-samples N]
       [--tail] [--tail-supplies N] [--tail-check-supply V]
fivmin report
fivmin run
```

`liberty` characterises the cells and writes one library per supply. `survey` simulates the centre of every grid cell of the delay and transition tables that `liberty` wrote, bisects the centre of every grid cell of every constraint table (every interval of a pulse width table), and compares each with the interpolated table, to show where the grid needs more points. `--part spread` searches three rows of every capture table (the first, middle and last) and every pulse width entry again with the push-out limit at 9 % and at 11 %, and reports how far each class's entries move. `--part second` bisects two grid points of every constraint table again with a deck, stimulus and measurements of its own (`fivmin/liberty/second.py`), and compares them with the table within a tenth of the bound. `survey` exits 1 when a table entry or a point cannot be measured. You run it by hand; CI does not. `mc` runs the Monte Carlo sweep, and its options are in `doc/montecarlo.md`. `vddmin` adds Monte Carlo supplies across each period's failure transition and writes the failure ratio, the three model estimates and VDDmin, as `doc/yield.md` describes. With `--deep` it also runs the tail check, and with `--tail` it makes the kit's mismatch variables explicit and finds each edge's nearest failure point along each checked period's walk. `mc --floor` adds the supplies below the sweep and finds each cell's functional floor. `report` writes the summary of `doc/report.md` from the files of `mc --floor` and `vddmin`, and fails when one is missing or garbled. `run` is `liberty`, `mc --floor`, `vddmin --deep` and then `report`, each with the defaults.

| Option | Meaning | Default |
|---|---|---|
| `-j N` | ngspice runs at a time, one run folder each | number of cores |
| `--build DIR` | folder for runs, results and libraries | `build` |
| `--keep-raw` | keep each raw file beside its result | off |
| `--supply V` | corner supply in volts, 0.2 to 1.5 (0.1 to 1.5 for `mc`) | 1.20 and 0.50 |
| `--constraint-supply V` | corner whose constraint tables are searched, one of the `--supply` corners | every corner |
| `--constraint-slew NS` | constraint index point to try at every corner, in ns before the corner's slew scale | none beyond the built-in points |
| `--part P` | what `survey` compares: `all`, `delay`, `constraint`, `spread` or `second` | `all` |
| `--cell NAME` | cell to characterise (repeatable) | the six cells `sg13g2_dfrbp_1`, `sg13g2_dfrbpq_2`, `sg13g2_sdfbbp_1`, `sg13g2_dlhrq_1`, `sg13g2_dllrq_1` and `sg13g2_slgcp_1`; `vddmin` takes the first |
| `--constraint-table CELL:TABLE` | constraint table to search, with every side state of it, for example `sg13g2_dfrbp_1:D/setup_rising/rise_constraint`; CELL must be a `--cell` name, and a class (setup, hold, recovery, removal, pulse width) must be named whole, because it is judged on all of its tables | every table of every cell |
| `--no-constraints` | characterise delay tables and pin capacitance only; it takes no other constraint option | off |
| `--check` | check the cells and constraint tables against the kit, print the tables to search, and stop before any simulation | off |

Each cell is checked against the kit's netlist before anything runs: its ports must be the subcircuit's ports in order, and every function, state group, arc and constraint must name only pins the cell has. A mismatch stops the command with the cell and the offending name.

Before each group of runs fivmin prints how many simulations it needs and how many are already stored, then reports progress. Results are stored in `build/results/`, keyed by the deck text, the kit's model and netlist files, the measurement code (the text of `rawfile.py`, `waveform.py`, `measure.py` and `rules.py` in `fivmin/sim/`) and the module path and name of the function that measures the run, and, for the decks of `--tail`, the text of the rewritten model files in `build/kit/` as read at run time, so an interrupted run resumes where it stopped. A stored result is not reused once any of these changes, and that includes moving the measuring module to another package.

`build/venv/bin/python scripts/supply_steps.py [-j N] [--supply V ...]` measures the CLK to Q delay of `sg13g2_dfrbp_1` at 6 fF and the first slew point between 0.50 and 0.40 V, to show how fast delay grows per supply step.

`build/venv/bin/python scripts/compare_sweeps.py OLD NEW` compares two `fivmin mc` output folders (`build/mc` of two builds) sample by sample. It reports every outcome that differs and every delay, transition, mean and sigma over mean that moved by more than 0.1 %, and exits 1 when there is one, or 2 when a file is missing or garbled.

`build/venv/bin/python scripts/explicit_spread.py [-j N] [--supply V] [--samples N] [--build DIR]` compares the settle-time spread of explicit samples, drawn as the tail check draws them, with `agauss` samples of the sample deck at one supply.

`build/venv/bin/python scripts/tail_walk_probe.py [-j N] [--supplies N] [--build DIR]` runs the walk of `fivmin vddmin --tail` on a build folder that `fivmin vddmin` filled, without the checks at the check supply. It is a development probe: its figures are not an answer of fivmin, and it writes no file of `build/yield/`.

`build/venv/bin/python scripts/hold_window.py LIB [LIB ...]` reads Liberty files and prints, for each data pin, the least sum of setup and hold over the grid for each level held, with its grid point and the number of negative entries. It exits 1 on a missing or garbled file.

`build/venv/bin/python scripts/late_hold.py LIB --cell CELL --table TABLE --supply V --row R --column C [-j N] [--build DIR]` searches one hold entry of a Liberty file again in the late history: the pin moves at the library's own setup entry of that grid point, and the run prints the library's entry, the late one, their difference and the specification's bound there. It exits 1 on a missing or garbled file, a point off the table or a failed search.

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
| `build/latch/lib/`, `build/gate/lib/` | the CI sample's latch and clock-gate libraries and their records, from `make sample` |
| `build/cpu.csv` | the simulations each group of runs made in that build folder and their ngspice CPU s |
| `build/release/lib/`, `build/release2-1p20V/lib/`, `build/release2-0p50V/lib/` | the release libraries and their records, from `make release`: the first four cells, and the scan flop and the clock gate a corner each (`make release2-1p20V`, `make release2-0p50V`) |
| `build/mc/` | Monte Carlo samples, statistics with their intervals, nominal checks, histograms and the functional floor (see `doc/montecarlo.md`) |
| `build/yield/` | failure ratios and their estimates, VDDmin, the alpha-power fits, the method checks and misses, the tail check (`deep.csv`, `deep_samples.csv`), the failure points (`tail_checks.csv`, `tail_points.csv`, `tail_variables.csv`) and a plot (see `doc/yield.md`) |
| `build/kit/` | the kit's mismatch model with its draws as explicit variables, and the corner section that includes it, written at run time by `--tail` |
| `build/report/` | `summary.md`, its tables as CSV and its plots (see `doc/report.md`) |
| `lib/`, `lib/latch/`, `lib/gate/` | committed samples of the CI libraries, compared with the rebuilt ones in sign-off |
| `lib/release/`, `lib/release2/` | committed release libraries, compared with those of `make release` in the release sign-offs `signoff/fivmin_release.toml`, `signoff/fivmin_release2_1p20V.toml` and `signoff/fivmin_release2_0p50V.toml` |

The committed CI samples in `lib/`, `lib/latch/` and `lib/gate/` hold a fixed list of constraint tables at 1.20 V. The release build searches every table of the six cells at both corners, but the clock gate's hold class at 0.50 V, the first four cells into `lib/release/` and the scan flop and the clock gate into `lib/release2/`, and at 0.50 V it keeps the classes whose unseen points pass, although the constraint survey finds the bound missed between some of them (`doc/results.md`). The classes of the other five cells, which no survey has checked, can miss it there too (`signoff/pending`, `survey:new-cells`).

Each hold entry is the greatest of three searches: with the data pin at rest from the operating point, with it moving 10 calibration delays before the test edges, and with it moving at the setup entry of the same grid point, the latest move that STA accepts (`doc/method.md`, Data pin history). Its tables grow steeply with slew, and on the 9-point index every hold class of `lib/release/`, of the CI sample and of `lib/release2/` misses its unseen points, so those libraries hold no hold tables (`signoff/pending`, the `hold` rows). `scripts/hold_window.py LIB` prints setup plus hold for each data pin, and `scripts/late_hold.py LIB --cell CELL --table TABLE --supply V --row R --column C` searches one hold entry of a library again after a move at its setup entry.

An arc with any failed point is left out of the library and named in `misses.txt`, and so is every table of a constraint class with an unseen point over its bound. A failed ngspice run is never given a value.

## Source layout

The package is laid out by stage. A module imports only from its own stage or an earlier one, in the order of the table, and uses no underscored name of another module. `tests/test_layout.py` checks the order in every module of `fivmin/`, and the underscored names there and in `scripts/`. The cell table and the pending list import nothing of fivmin, so every stage may read them.

| Path | Content |
|---|---|
| `fivmin/sim/` | kit access (`kit.py`), the explicit mismatch variables (`explicit.py`), deck building (`deck.py`) and templates (`decks/*.sp`), the job pool and result store (`jobs.py`), raw files, waveform measurements, constraint pass rules (`rules.py`), ngspice CPU time by group (`cputime.py`) |
| `fivmin/liberty/` | table characterisation (`characterise.py`), constraint searches (`constraint.py`), table interpolation, the grid and constraint surveys, the push-out spread, the second bisection, and the Liberty writer (`writer.py`) |
| `fivmin/montecarlo/` | the Monte Carlo sweep and its files (`distributions.py`), intervals of mean and spread, the cross-checks (`crosscheck.py`) |
| `fivmin/vddmin/` | the yield of N cells (`yieldmodel.py`), the alpha-power law, the estimates and VDDmin (`estimates.py`), the tail check and the estimate to use (`deep.py`), the failure points (`failpoints.py`, `tail.py`), the functional floor (`floor.py`) |
| `fivmin/` | the cell table (`cells.py`), the pending-list guard (`pending.py`), the report (`report.py`) and the command (`cli.py`) |
| `scripts/` | probes that are run by hand, not by `make` |
| `signoff/` | the sign-off configurations, the locked limits, the benches and `pending` |
| `tests/` | `test_*.py`, test inputs that fivmin writes (`cases/`), files from elsewhere (`fixtures/`), planted faults (`faults/`) |

## Documents

| Document | Content |
|---|---|
| `doc/method.md` | how the Liberty tables are measured, and what the CI sample and the release build hold |
| `doc/montecarlo.md` | the Monte Carlo sweep and the functional floor |
| `doc/yield.md` | the failure ratio, the three estimates, VDDmin and the tail check |
| `doc/report.md` | the one-page summary of `fivmin report` |
| `doc/results.md` | measured accuracy of the libraries and the sign-off runs |
| `doc/performance.md` | run counts, ngspice CPU time and CI time |
| `doc/design_review.rst` | the failing cases found by the design reviews and their fixes |
