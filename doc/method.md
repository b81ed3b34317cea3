# Liberty characterisation

`fivmin liberty` measures every table of a cell in ngspice decks of its own, run on the kit's schematic netlists (`sg13g2_stdcell.spice`), which hold no layout parasitics, so the tables and samples leave out the wiring of the drawn cells. It writes one Liberty file per supply corner. Delay and transition tables come from one deck a table point. Setup, hold, recovery, removal and pulse width tables come from a bisection a table point, and each constraint table is checked against direct bisections at points between its grid points before it is written. Pin capacitance comes from the charge that a pin draws over a full swing. The options of the command are in the README, and the measured errors are in `doc/results.md`.

## Thresholds, index and time step

Thresholds and units are read from the header of the kit's typical Liberty file (`sg13g2_stdcell_typ_1p20V_25C.lib`): delays at 50 % and transitions between 20 % and 80 %, in ns and pF. The load index is the kit's, with 3, 6 and 12 fF added because the output transitions bend sharply below 23.4 fF. The slew index of a corner is the kit's index times the corner's slew scale, which is the transition of an `sg13g2_inv_1` driving 10 fF, after a second inverter, at that supply over the same figure at the nominal supply. The maximum time step of every deck is a twentieth of that transition. A delay deck's step grows with its load above 10 fF, up to three times that step from 30 fF on, because the output edge there is slow and the settle time long. At the first slew, `scripts/step_probe.py` found the largest shift in the transitions of `sg13g2_dfrbpq_2` at 23.4 fF and 1.20 V, 0.39 % for a step three times as long and 0.15 % for twice (2.34 times is used there), against a tenth of the 5 % bound. The step moved no delay or transition entry of `sg13g2_dfrbp_1` by more than 0.11 % at 1.20 V and 0.18 % at 0.50 V against the tables of commit 916e9b9, while it cut the CPU time of a 300 fF deck to about a third.

## Delay and transition arcs

Each table point is one deck, and the arcs that share a stimulus (CLK to Q and CLK to Q_N, RESET_B to Q and RESET_B to Q_N) share the deck. Every output carries the table point's load, whether it is measured or not, because the delay of Q depends on the load of Q_N. For clock arcs the flop stores a 1 and then a 0. For the reset arcs the flop is cleared from a stored 1 under each of the four states of CLK and D.

The two latches have an arc from the enable, one from D and one from RESET_B to Q.

| Arc | Liberty timing type | Sequence | Side states |
|---|---|---|---|
| GATE to Q (`sg13g2_dlhrq_1`), GATE_N to Q (`sg13g2_dllrq_1`) | `rising_edge`, `falling_edge` | D set while the latch is opaque, then the enable opens; a 1 and then a 0 | none |
| D to Q | `combinational`, positive unate | the latch held open, D rises and then falls | none |
| RESET_B to Q | `clear`, Q falling. The rising table is written too, but OpenSTA reads only the falling edge of a clear arc (`report_lib_cell` shows RESET_B to Q falling alone), so the release of RESET_B is not timed | RESET_B asserted over a 1, and released with the latch open and D high | falling: opaque with D low or high, transparent with D high; rising: transparent with D high |

A transparent latch with D low already shows 0, so it is no side state of the reset arc. Q rises on the release only while the latch is open with D high. The library writes each latch with a `latch` group (`enable`, `data_in`, `clear`), and the enable pin carries `clock : true`.

The scan flop `sg13g2_sdfbbp_1` has a clock arc for each setting of its scan mux, and arcs from both asynchronous pins. The clock gate `sg13g2_slgcp_1` has one arc, CLK to GCLK.

| Arc | Liberty timing type | Sequence | Side states |
|---|---|---|---|
| CLK to Q and Q_N, `when : "!SCE"` | `rising_edge` | D stores a 1 and then a 0 | SCD low and high |
| CLK to Q and Q_N, `when : "SCE"` | `rising_edge` | SCE high, SCD stores a 1 and then a 0 | D low and high |
| RESET_B to Q (`clear`) and Q_N (`preset`) | Q falling, Q_N rising | SET_B stores a 1, then RESET_B falls | CLK, SCE and D = SCD, each low and high (8) |
| SET_B to Q (`preset`) and Q_N (`clear`) | Q rising, Q_N falling | RESET_B stores a 0, then SET_B falls | the same 8 |
| CLK to GCLK | `combinational`, positive unate | CLK rises and falls with the gate enabled | enabled by GATE, by SCE and by both |

The scan flop's `ff` group has `next_state : "(SCE*SCD)+(!SCE*D)"`, `clear : "!RESET_B"`, `preset : "!SET_B"`, and `clear_preset_var1 : H` and `clear_preset_var2 : L`, because with both pins low Q is high and Q_N low. `tests/test_scan_gate.py` reads that from ngspice, with RESET_B low first and SET_B low first. A `test_cell` group holds the flop without its mux (`next_state : "D"`) and the signal types of SCD (`test_scan_in`), SCE (`test_scan_enable`), Q (`test_scan_out`) and Q_N (`test_scan_out_inverted`). OpenSTA and Yosys read it without a warning, in `signoff run` and alone. The clock gate is written with `clock_gating_integrated_cell : "latch_posedge_precontrol"`, `clock_gate_clock_pin`, `clock_gate_enable_pin`, `clock_gate_test_pin` and `clock_gate_out_pin` on CLK, GATE, SCE and GCLK, a `latch` group open while CLK is low (`enable : "!CLK"`, `data_in : "GATE+SCE"`), and GCLK's function `CLK*IQ`.

## Table entries and pin capacitance

Each delay entry is the slowest state's delay, and each transition entry is the widest state's transition, taken separately so that a table never jumps where the slowest state changes. Input capacitance is the charge that the pin's source delivers over a full rising and falling swing, divided by the supply. It is measured with the other inputs held in each of their states (two for CLK and D, four for RESET_B), and the largest rise and the largest fall figure are written.

## Constraints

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

The scan flop has the flop's tables for each data pin of its mux and for SCE, and recovery, removal and a pulse width for SET_B too. Every related edge is CLK rising.

| Table | Pin | Trial | Pass rule |
|---|---|---|---|
| setup and hold, rise and fall | D (SCE low), SCD (SCE high) | as the flop's D tables; the other data pin holds the level that Q must not take | capture |
| setup rise | SCE | SCE rises before CLK, selecting SCD high over D low | capture |
| setup fall | SCE | SCE falls before CLK, selecting D high over SCD low | capture |
| hold rise | SCE | D high is captured, then SCE rises toward SCD low | capture |
| hold fall | SCE | SCD high is captured, then SCE falls toward D low | capture |
| `recovery_rising`, `removal_rising` | RESET_B | as the flop's, with D high | capture, no change (Q stays low) |
| `recovery_rising`, `removal_rising` | SET_B | SET_B is released before or after CLK rises with D low | capture (Q falls), no change (Q stays high) |
| `min_pulse_width` | CLK, RESET_B | as the flop's, RESET_B with CLK low and high | capture |
| `min_pulse_width` fall | SET_B | a low pulse that sets a stored 0, with CLK low and high | capture |

The clock gate's tables are against CLK rising. In each trial CLK stays high for 240 calibration delays after its ramp (363 ns at 0.50 V), then goes back low, so that GCLK ends its pulse. An enable that changes close to the CLK edge leaves the gate's latch near its balance point, and at 0.50 V the latch can resolve to the enabled state tens of ns into the high phase, when GCLK rises. The high time lets the latch settle before the no-change rule stops watching GCLK, so an entry holds for any longer high time of the clock (Results, section High time of a returning clock).

| Table | Pin | Trial | Pass rule |
|---|---|---|---|
| setup rise | GATE, SCE | the enable rises before CLK: GCLK must pulse | pulse |
| setup fall | GATE, SCE | the enable falls before CLK: GCLK must stay low | no change |
| hold rise | GATE, SCE | the enable rises after CLK: GCLK must stay low | no change |
| hold fall | GATE, SCE | the enable falls after CLK: GCLK must pulse whole | pulse |

The other enable pin stays low in each trial.

### Data pin history

Every trial starts from the operating point, and its prelude events (releasing reset, storing a value, opening a latch) come 10 calibration delays apart, 0.45 ns at 1.20 V and 15.1 ns at 0.50 V, with the test edges 10 calibration delays after the last. The hold a cell needs depends on how recently its data pin moved: a pin that has just reached its level leaves the cell's internal nodes less settled than one at rest since the operating point. So you get each hold table searched in three histories, and the entry written is the greatest of them:

| History | Data pin before the hold edge | Pass rule | Side state in the run's output |
|---|---|---|---|
| at rest | at its held level from the operating point, or as the table's trial above sets it | the hold table's, against its long-skew trial | none |
| moved | at the other level from the operating point, reaching the held level as the last prelude event | the hold table's, against its long-skew trial | `PIN-moved`, for example `D/hold_falling/rise_constraint/D-moved` |
| late | at the other level, moving to the held level at the entry of the setup table of that move, at the same grid point | the setup table's, against the setup trial at that entry | `PIN-late` |

The late history is the latest move that STA accepts. Its trial is the setup table's trial at its entry with the hold edge added after the related edge, so a latch's capture is timed from D and a clock gate's from CLK, as in setup. A move at the setup entry already pushes the capture out by up to 10 % of the long-skew delay, and a rule against the long-skew delay would leave the hold edge no room at all. The late history therefore lets the hold edge push the capture out by at most 10 % of the setup trial's delay, about 21 % of the long-skew delay in all. Its trial is watched for the hold table's tail, 120 calibration delays where the hold table's rule is no change. Its search never places the hold edge before the move: its floor is half a stop width after it, so setup plus hold is positive at every grid point of the written tables. The late history waits for its setup table, so it is searched after every other table, and each of its unseen points moves the pin at the direct setup value of that point. `--constraint-table` refuses a hold table without the setup tables of its pin.

A hold table whose at-rest trial already ends its prelude with the move (the rise tables of `sg13g2_dfrbp_1` and `sg13g2_dfrbpq_2`) has no moved state. Each history has its own long-skew or setup trials and unseen points, and a class is left out when any of them misses. The push-out spread and the second method have no deck for the late history, so they report its points as failed (`signoff/pending`, `survey:late-history`).

### Pass rules

A capture passes when Q reaches the new value with a CLK to Q (or RESET_B to Q) delay at most 10 % above the delay of a trial at a long skew, and stays within 10 % of the new rail once it has reached it. The long skew starts at 12 calibration delays plus 3 for the 10 fF load and both full ramps. It is doubled, up to 10 times, until doubling it once more moves the delay by less than 0.1 %, and a table point whose long-skew delay never settles is an error. No change passes when Q stays within 10 % of its rail over the whole window. A pulse passes when GCLK reaches the high rail and returns, its width is within 10 % of the long-skew trial's and its CLK to GCLK delay is at most 10 % above the long-skew delay, so that a GCLK cut short and a GCLK that starts late both fail. Every trial is classified as pass, late, wrong or no edge, and an ngspice failure ends that search with an error.

### Search

A search starts from a bracket around a prediction. Inside a table, the prediction is the entry to the left plus the step between the same two columns in the row above. In the first row and the first column it is the entry before plus the step between the two entries before it, scaled by the ratio of the index intervals. The half-width is twice the miss of the previous prediction in that row, or in the first column down that column (a quarter of the step where there is none yet), and at least 32 stop widths (16 ps). An entry with only one neighbour, or none, starts around that neighbour, or zero, with a half-width of 4 calibration delays. Both ends are simulated and must bracket the change. While they do not, the bracket grows, doubling its distance from the start, up to 16 times. The bracket is then halved until it is 0.5 ps wide or less, at every corner, and its passing end is the table entry. The number of halvings is limited to one more than the first bracket needs, and reaching the limit is an error. The run prints the trials a search took on average.

### Unseen points

Each table is compared with direct bisections at its unseen points, the centres of every diagonal grid cell and of the two off-diagonal corner cells (first constrained and last related interval, and the reverse), and of every interval of a pulse width table. Each comparison is held to the specification's bound at that point, 5 % of the direct value or 2 ps, whichever is larger. A class (setup, hold, recovery, removal, pulse width) with any point over its bound is left out of the library with all its tables. The errors measured are in `doc/results.md`.

## The CI sample and the release build

The CI sample holds `sg13g2_dfrbp_1` at 1.20 V and 0.50 V, and `sg13g2_dlhrq_1` and `sg13g2_slgcp_1` at 1.20 V, as the table in the README lists. The clock gate is built with `--no-constraints`, its delay tables and pin capacitance only. Every other constraint table of the sample comes from `CI_TABLES` in the `Makefile`, the one place that names them. Each name is `CELL:TABLE` as `--constraint-table` takes it. `make sample` first checks the whole list with `fivmin liberty --check`, so a name that the cell does not have, a class named only in part, or a sample cell with no table named stops the build before any simulation. `sg13g2_dfrbpq_2`, `sg13g2_sdfbbp_1`, `sg13g2_dllrq_1`, the latch and the clock gate at 0.50 V and every other constraint table are built only by `make release`, which searches every table of the first four cells at both corners into `build/release/lib/`, and of the scan flop and the clock gate into `build/release2-1p20V/lib/` and `build/release2-0p50V/lib/`, one command a corner (`make release2-1p20V`, `make release2-0p50V`). At 0.50 V the command names its tables, `RELEASE2_050_TABLES` in the `Makefile`: every table of the scan flop and the setup tables of the clock gate, whose hold class it does not search there (`signoff/pending`, `arc:sg13g2_slgcp_1/hold/tt_0p50V_25C`). `make release-check` signs off the CI sample with its three CI configurations and the release libraries with `signoff/fivmin_release.toml`, `signoff/fivmin_release2_1p20V.toml` and `signoff/fivmin_release2_0p50V.toml`. The sample searches no hold table, because the flop's D hold tables, in their three histories, were 405 of its 567 searches and kept `.ci/run` over 60 minutes on 2 cores. Instead `tests/test_late_search.py` searches D hold fall of `sg13g2_dfrbp_1` at 1.20 V in its three histories, with the setup rise table that places the late move, on the first two points of the kit's index (16 searches), and each table at its one unseen point. `signoff/pending` lists what CI does not build under `ci:` rows.

Beside the sample, `make test` runs 100 Monte Carlo samples of `sg13g2_dfrbp_1` at 0.50 V (`make mc-sample`), the 100-sample spread bench of `signoff run`, and the two Monte Carlo cross-checks (`make crosscheck`). It does not run `fivmin vddmin`, which needs the whole sweep and about 3,500 ngspice CPU s, or its tail check, which needs about 11,000 more (`doc/performance.md`), but their tests and the planted fault of the yield function run there. `make run` searches constraints at every corner into `build/lib/`. `.ci/run` also installs the Debian packages that the build uses (`make`, `python3-venv`, `patch`). At the end it prints the wall and CPU time of each step (`build/steps.txt`) and the ngspice CPU s of each group of fivmin's runs. `make cpu` prints the same table for `build/`, `build/latch/` and `build/gate/`, and `build/venv/bin/python -m fivmin.sim.cputime DIR ...` for any build folders.
