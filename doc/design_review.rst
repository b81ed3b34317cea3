Design review
=============

The plan went through a design review before design work, with only the requirements and the plan as input. Each finding below was accepted and the plan carries its fix. Rows R1 to R12 come from the first review. Rows S1 to S3 come from a second reading of the plan and were found by reasoning, with nothing simulated. Row S4 was found by simulation after the first build. A finding whose part is not built yet stands on ``signoff/pending`` under the key given, and its rule goes in with that part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A trial on the failing side of a bracket, or a 0.40 V sample whose Q stops at 68 % of the supply, has no output edge. Treating that as a tool error drops the commonest low-supply failure from the failure ratio.
     - high
     - Every trial and sample is classified as pass, late, wrong or no edge. Only an ngspice failure is an error, and errored samples widen the failure ratio to the range k/n to (k+u)/n.
     - ``tests/test_waveform.py`` (each outcome, Q stuck at 68 %), ``tests/test_comparisons.py`` (0.40 V deck with Q held off the rail by a resistor), ``tests/test_yieldmodel.py`` (an errored sample is unknown unless its other edge fails, and counts at the upper end).
   * - R2
     - The Monte Carlo window followed the inverter time scale while failure was judged at a 100 ns period, so a sample settling after the window but before the period was misjudged.
     - high
     - The long window follows each capture by at least the largest period, and the period is part of the result key. A shorter first window judges only the samples whose outputs have held their rails in it (T4).
     - ``tests/test_montecarlo.py`` (the window is the longest period or 40 calibration delays, each just past the other), ``tests/test_montecarlo_runs.py`` (a sample that settles 1 % after its window is rerun and measured).
   * - R3
     - With no failure in 100 samples at 0.45 V, a zero failure ratio gave a yield of 1 for any N, and the probit of 0 was infinite.
     - high
     - VDDmin uses the 95 % Clopper-Pearson upper limit. A target that n samples cannot resolve is reported as not resolved. The probit is interpolated only between supplies with 0 < k < n.
     - ``tests/test_yieldmodel.py`` (the interval at 0 and 12 of 100 by hand, 0 failures next to 12, every sample failing, a target just past what 100 samples resolve) and the ``fivmin vddmin`` run in ``doc/yield.md``, where every Monte Carlo VDDmin at 99 % is "not resolved with 100 samples".
   * - R4
     - CI at the plan's per-run times needed 38 to 118 minutes on 2 cores.
     - high
     - Run counts come from the cell table and are printed before each group of runs. The CI sample is ``sg13g2_dfrbp_1`` at 1.20 V and 0.50 V, sized from measured times.
     - ``doc/performance.md`` (measured ``.ci/run`` with 2 workers).
   * - R5
     - A maximum step of a tenth of clock-to-Q read the 0.50 V smallest-load transition 24 % to 66 % high.
     - high
     - The maximum step follows the calibration inverter's transition at the corner. The plan's tenth still moved the 1 fF rise transition at 0.50 V by 1.06 % when halved, so the step is a twentieth.
     - ``tests/test_comparisons.py`` (halving the step at 0.50 V moves the smallest-load transition and delay by less than 1 %).
   * - R6
     - A stop width of 0.5 % of the time scale stopped constraint searches at 15 ps (0.50 V) and 97 ps (0.40 V), coarser than the constraints themselves.
     - high
     - The stop width is 0.5 ps at every corner, the step limit is derived from the first bracket, and reaching it is an error.
     - ``tests/test_search.py`` (a bracket that never brackets, the step limit reached, first brackets just over and just under 0.5 ps, the pulse-width floor), ``tests/test_unseen.py`` (class bounds), ``tests/test_pushout.py`` (push-out crossing against the bisection at 1.20 V), and the unseen-point bisections that ``fivmin liberty`` runs in CI at both corners.
   * - R7
     - A clock-gate hold trial passed a GCLK pulse cut short, and several constraints have no output edge when they pass.
     - high
     - Each constraint table names its pass rule (capture, no change, pulse).
     - ``tests/test_rules.py`` (each rule with a passing, a glitching and a truncated case, push-out and width just inside and just past 10 %, a full-width pulse that starts late, garbled figures), and ngspice trials of ``sg13g2_slgcp_1`` in ``tests/test_scan_gate.py``: GATE falling 100 ps before CLK in a hold trial that must pulse fails, and GATE falling 100 ps after CLK in a setup trial where GCLK must stay low fails as wrong.
   * - R8
     - The 0.50 V corner had no ``unlike_kit``, so the reference check looked for a kit table that does not exist.
     - medium
     - Every corner that the kit does not ship sets ``unlike_kit`` with its reason.
     - ``signoff/fivmin.toml``, checked by ``signoff validate`` and by the CI ``signoff run``.
   * - R9
     - The counter was launched on the 0x7F to 0x80 edge, where only bit 0 switches, so no carry edge reached d7.
     - medium
     - The path is launched on the 0x7E to 0x7F edge and d7 rising is measured.
     - Not built: ``usecase:3:counter``.
   * - R10
     - Twenty Monte Carlo samples against a 20-sample bench could not separate a correct spread from a factor-2 fault.
     - medium
     - 100 samples each side and a stated factor of 1.4.
     - ``make crosscheck`` in CI, after the ``spread`` bench of ``signoff run`` at 0.50 V. ``tests/test_crosscheck.py`` (a ratio just inside and just past 1.4 each way, and a factor of 2, which fails).
   * - R11
     - The full library was estimated at 7 CPU hours, while the kit's arc count gives about 11.
     - medium
     - The budget uses counted runs, and measured times replace estimates as parts are built.
     - ``doc/performance.md``.
   * - R12
     - An interrupted run could leave a torn result whose key was intact, and the key covered only the deck text.
     - medium
     - Each result is written to a temporary file and renamed. The key covers the deck text, the kit's model, netlist and start-up files, the measurement code and the measurement's arguments. An unreadable result is run again.
     - ``tests/test_jobs.py`` (a torn result is run again, the key follows deck and arguments).
   * - S1
     - With ``--period 50`` a nominal flop at 0.40 V settles in 50 to 100 ns, so slower samples have no edge in a 50 ns window and mean and sigma come from the fast samples only. At 0.25 V a 100 ns window reports no edge for a flop that captures in 1.6 us.
     - high
     - The window is the larger of the longest period and a multiple of the calibration delay that covers slow samples, and a sample with no edge is rerun in a longer window before it is classified. Delay statistics never depend on the period.
     - ``tests/test_montecarlo_runs.py`` (a 0.40 V run at periods of 100 and 800 ns gives the same mean and sigma, and a sample that settles 1 % after its window is rerun and measured). The case holds for the nominal flop: ``scripts/supply_steps.py`` (commit ee90f9d, 6 fF, first slew point) measured CLK to Q at 0.40 V as 44.6 ns rising and 58.5 ns falling.
   * - S2
     - Steps of 50 mV between 0.50 and 0.40 V are about a factor 2.6 in delay, so few supplies have 0 < k < n, VDDmin snaps to a swept supply, and an estimate that ignores mismatch still lands within one step.
     - high
     - Supplies about 10 mV apart are added across the failure transition of each period until several have 0 < k < n, and the alpha-power bound is stated in millivolts below the shift that mismatch causes.
     - ``tests/test_vddmin.py`` (midpoints on a 10 mV grid, the stop at three partial supplies and at 10 mV gaps, the round limit) and the ``fivmin vddmin`` run in ``doc/yield.md``, which added 10 supplies from 0.41 to 0.52 V. The transitions proved 20 to 30 mV wide, so no period reached three supplies with 0 < k < n, and the rounds stopped at 10 mV gaps. ``scripts/supply_steps.py`` measured the slower CLK to Q edge growing 2.46 times from 0.50 to 0.45 V and 2.94 times from 0.45 to 0.40 V.
   * - S3
     - The clock-gate pulse rule passes a GCLK pulse that starts late, because the pulse width is set by the deck's clock high time. The library then allows a GATE arrival whose CLK to GCLK delay has doubled.
     - high
     - Where GCLK must pulse, the CLK to GCLK rising delay must also be at most 10 % above its long-skew value.
     - ``tests/test_rules.py`` (a full-width pulse whose delay has doubled fails the pulse rule) and ``tests/test_scan_gate.py::test_late_gate_with_a_doubled_delay_fails``, which bisects the GATE arrival of a ``sg13g2_slgcp_1`` setup trial at 1.20 V until GCLK still pulses full height with at least twice the long-skew delay (209.3 against 101.1 ps, 51.9 ps before CLK) and finds that trial late.
   * - S4
     - The first build left Q_N open while Q was measured, and the sign-off bench loads both outputs alike. At 1.20 V, 174 ps slew and 23.4 fF, CLK to Q rising read 307.0 ps with Q_N open and 297.2 ps with Q_N loaded, about 3 % at every CLK to Q grid point.
     - medium
     - Every output that a deck does not measure carries the same load as the measured one. The Liberty comment and the user guide say so, and the change is measured at each corner.
     - ``tests/test_characterise.py`` (every output of a delay deck carries the load). ``doc/results.md`` gives the change at three grid points per corner (297.3 ps at the point above).

A third reading of the plan, after the first builds, gave rows T1 to T7. Rows T4 and T5 concern the Monte Carlo window, and rows T1 to T3 and T6 the constraint grid, its searches and its bounds. Row T7 concerns the long-skew reference and what sets a 0.50 V entry.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T1
     - With one point added at about 0.098 ns, the unseen point moves to the centre of the new first interval, where the 1.20 V hold rise error is about 0.25 ps, while the old failing point (0.267 ns, +10.0 ps against a 5.2 ps bound) lies inside a cell that nothing compares. The class would be kept with a 6.8 ps error between points.
     - high
     - Unseen points at the centre of every diagonal grid cell, of the two off-diagonal corner cells and of every interval of a pulse width table. ``fivmin survey --part constraint`` bisects the centre of every grid cell, and the index of each corner is placed from it.
     - ``tests/test_unseen.py`` (the places on a 5-point index, a 2-point index and a pulse width table), ``tests/test_survey.py`` (every cell surveyed, a table with holes, missing tables). ``doc/results.md`` gives the unseen-point table per class and corner and the survey of three indexes. On the kit's index, the off-diagonal corner cell was the worst unseen point of all six two-dimensional tables at 1.20 V. At 0.50 V on the 9-point index, the survey finds misses in setup, recovery and removal between unseen points that pass, and those classes stand on the pending list.
   * - T2
     - At 0.50 V, neighbouring entries lie 2 to 20 ns apart, so a first bracket of a quarter step needs 11 to 15 halvings even with a perfect prediction, and a prediction that ignores unequal index intervals is off by up to 4.3 steps after a point is added. A target of 12 trials a search could not be met.
     - medium
     - The first bracket is centred on the entry before plus a predicted step, with a half-width of twice the last miss in the row (a quarter of the step where there is none), never below 32 stop widths. In the first row and column the step is the one along the line, scaled by the ratio of the index intervals. Inside the table it is the step between the same two columns in the row above, because on the kit's index at 0.50 V the step along the first row missed the third entry by 3.2 ns (setup rise) to 7.9 ns (hold rise) where the rows bend. Entries without a step start with 4 calibration delays each way. The targets are 12 trials a search at 1.20 V and 14 at 0.50 V.
     - ``tests/test_prediction.py`` (equal and unequal steps and index intervals in both orders, one neighbour, none, the row above, a failed neighbour, a prediction outside the final bracket). The run prints trials a search; ``doc/performance.md`` gives 8.4 at 1.20 V and 12.2 at 0.50 V on the 9-point index.
   * - T3
     - Reaching the 8.8 ps bound of 0.50 V hold from a 431.5 ps miss needs several added points if the error falls with the square of the interval, and the index is shared by every table, so the searches grow several times over. Comparing the corner cells also tightens the 1.20 V setup bound to about 4 ps, because setup rise crosses zero there.
     - medium
     - Five points are added at both corners (0.07, 0.16, 0.30, 0.85 and 1.80 ns before the slew scale), which take 513 searches a corner. CI holds the 1.20 V constraints, and ``make release-check`` with ``signoff/fivmin_release.toml`` judges both corners. A class that misses stays out and listed.
     - ``tests/test_constraint_index.py`` (added points keep the corner values, interpolation off the grid and in the last interval). The release run in ``doc/results.md``: every class passes at 1.20 V, and 0.50 V hold (9 of 20 points) and pulse width (2 of 24) miss and are listed.
   * - T6
     - The first build set a class's bound at twice the specification's wherever its own error needed it (setup at 1.20 V, +7.0 ps; recovery at 0.50 V, +705.5 ps). A bound widened by the error it judges always passes, so the check could not fail on that class.
     - high
     - Every unseen point is held to the specification's bound at that point, 5 % of the direct value or 2 ps. No class carries a wider bound. The push-out spread of row T7 is the measured property that one could rest on, and no class uses it.
     - ``tests/test_unseen.py`` (a point just past its bound and one just inside, the 2 ps floor, the worst against each point's own bound in both orders, a failed search, a garbled row).
   * - T7
     - At 0.50 V, hold rise at (D 16.64 ns, CLK 40.71 ns), a grid point, read 4.256 ns in the table and 3.699 ns from a second bisection with its own decks. Pass and fail are monotonic there, and the CLK to Q delay falls only 0.35 ns per ns of skew, so the 10 % push-out boundary moves 0.56 ns when the long-skew delay differs by 0.6 % (30.64 against 30.82 ns). The entry is set by the method, not by the cell.
     - high
     - The long skew is doubled, up to 10 times, until doubling it once more moves the delay by less than 0.1 %. ``fivmin survey --part spread`` finds each class's entries again at push-out limits of 9 % and 11 %, and a class whose spread exceeds twice the bound is a listed miss. ``fivmin survey --part second`` bisects two grid points of every table again with its own deck, stimulus and measurements. The second method showed two more things that set 0.50 V entries. A removal trial near its entry flips Q long after the test edges, so Q is now watched for 120 calibration delays, where the entry stops moving (it moved 413 ps). The hold rise entry falls as the quiet time after the prelude grows (4256 ps at 10 calibration delays, 3649 ps at 160), and that is not fixed.
     - ``tests/test_reference.py`` (a change just past and just under 0.1 %, each slew on its own, a delay that never settles, a failed, garbled or missing long-skew trial at either skew, a table without a reference), ``tests/test_spread.py`` (spread in both orders, the worst in both orders, just past twice the bound, failed and garbled rows), ``tests/test_second.py``. ``doc/results.md`` gives the reference per corner, the spread table, the second-method table and the quiet-time and watch-time runs. At 0.50 V, setup rise, recovery and the CLK low pulse needed up to 7 doublings (3.16 µs), and their entries grew by up to 217 ps. Hold at both corners, setup at both corners and recovery at 0.50 V miss on their spread, and three 0.50 V points miss the second method. All stand on the pending list.
   * - T4
     - A rail band alone is also met by an output that has not moved yet. At 0.40 V with ``--period 1000``, a sample whose Q falls at 450 ns would be judged in the 396.7 ns short window as no edge and left out of the statistics, without the rerun of S1.
     - medium
     - The short deck judges a sample only when every output (Q at the captured value, Q_N at its complement) has stayed within 10 % of the rail that the captured value requires over the last half of the window. Any other sample is run again in the long window.
     - ``tests/test_montecarlo_window.py`` (an output still at its old rail, an output at the wrong rail, the band entered at exactly half the window and one step later, one and two outputs), ``tests/test_montecarlo_runs.py`` with ``tests/cases/mc_drifting_output.sp`` (an output that settles at the right rail, leaves it in the last half of the short window and is back by its end, so that the short deck alone reads pass, is run again and classified wrong, because it drifts to the wrong rail later).
   * - T5
     - Judged capture by capture, a 0.50 V sample whose rise settles in the short window but whose fall does not would take its two figures from two decks, while the specification asks for one deck a sample.
     - medium
     - The short deck is kept only when both captures hold their rails. Otherwise the whole sample is run again, so every figure of a sample comes from one deck, and ``samples.csv`` names the window that judged it.
     - ``tests/test_montecarlo_window.py`` (one capture held and the other not, so both rows come from the long deck).

Rows F1 and F2 come from the first run of the extended sweep of ``sg13g2_dfrbp_1``, 100 samples and seed 1, in the build folder of the work on the floor search.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - Every one of the 100 samples captures both values at 0.20 V (CLK to Q about 6.1 µs rising and 7.4 µs falling), so the extended sweep of the plan, which ends there, finds no floor and can only report "0.20 V or lower". At 0.15 V, 11 samples fail and at 0.10 V all 100 do.
     - high
     - While every sample still captures at the lowest supply, the floor search goes on down in 50 mV steps to 0.10 V, then runs every 10 mV step between the last clean supply and the first failure. The floors of the mismatch samples and of the nominal flop are found apart. ``fivmin mc`` takes supplies down to 0.10 V.
     - ``tests/test_floor.py`` (the search goes down only to 0.10 V and only while the floor is a bound, then fills the gap, the floor in both orders of the supplies, a cell that never fails, one that fails at the highest supply, an ngspice error). The run of ``doc/report.md``.
   * - F2
     - The first calibration run of a corner has a fixed 2 µs window. At 0.20 V the inverter is too slow for it, so no edge is found and the calibration, and with it the whole sweep, stops.
     - high
     - While an edge is missing, the first window grows eight times with its time step, at most twice (16 and 128 µs). An ngspice failure is never retried.
     - ``tests/test_characterise.py`` (windows of 2, 16 and 128 µs, an inverter too slow for the third, an ngspice failure tried once).

Rows L1 to L5 come from adding ``sg13g2_dfrbpq_2``, ``sg13g2_dlhrq_1`` and ``sg13g2_dllrq_1``, and from the first release build with the three cells. Row L6 comes from the clock gate's tables, row L7 from the hold tables of every cell, row L8 from the CI time they cost, and row L9 from the second release build's 0.50 V library.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - A latch's setup and recovery captures are timed from D or RESET_B, because Q follows them through the open latch before it closes. Their delay depends on the constrained pin's slew, so a long-skew reference taken at each related slew with the constrained pin at the first slew would fail every slower constrained edge for push-out.
     - high
     - The long-skew trial is taken at each slew of the pin the capture is timed from (the constrained pin for latch setup and recovery and for every pulse width, the related pin otherwise), and the related pin's test edge is given by the table (the closing edge of the enable).
     - ``tests/test_constraint_decks.py`` (reference slews of a latch and a flop, the skew against the closing edge of both latches), ``tests/test_cells.py`` (a recovery that captures at a long skew and is late 12 ps after the closing edge).
   * - L2
     - The kit's Liberty file gives ``sg13g2_dllrq_1`` a Q_N pin, which its transistor netlist does not have.
     - low
     - Every cell's ports are read from the kit netlist and must match the cell table in order, so ``sg13g2_dllrq_1`` has Q only.
     - ``tests/test_cells.py`` (every cell against the netlist, ports out of order, a missing port, an extra port).
   * - L3
     - Released while the latch is open with D high, RESET_B makes Q rise, an arc that the sign-off command expects and the kit's library omits.
     - medium
     - The latch's reset deck measures that release, so the ``clear`` arc has a rising table from that one state and a falling table from the slowest of three.
     - ``tests/test_cells.py`` (the reset deck clears Q in every state, and Q rises on the release).
   * - L4
     - With three more cells the CI sample needs twice the delay decks, and a 300 fF deck spends most of its time stepping through the settle time at the corner's fine step.
     - medium
     - A delay deck's maximum step grows with its load above 10 fF, to at most three times the corner's step. The largest shift found was 0.39 % in a transition of ``sg13g2_dfrbpq_2`` at 23.4 fF and 1.20 V, against a tenth of the 5 % bound.
     - ``tests/test_deck.py`` and ``tests/test_characterise.py`` (the step at, just below and just above its limit, and in the deck), ``scripts/step_probe.py``.
   * - L5
     - Every cell of a corner wrote its unseen points to the same file, so only the last cell's were kept there.
     - medium
     - The file is written once a cell, ``fivmin_sg13g2_tt_<V>_25C.CELL.unseen.csv``.
     - ``tests/test_cli.py`` (the file of the cell is written).
   * - L6
     - At 0.50 V the clock gate's hold entries let GCLK pulse late in a long CLK high phase.
     - high
     - CLK stays high 240 calibration delays, until the gate's latch settles.
     - ``tests/test_scan_gate.py`` (a committed hold entry, CLK high 400 ns).
   * - L7
     - Hold entries were searched with the data pin at rest from the operating point, and failed after a late move.
     - high
     - Each hold table is searched again with the pin moving last and with it moving at the setup entry, and takes the greatest entry.
     - ``tests/test_hold_history.py``, ``tests/test_constraint_decks.py`` (the late history's move and hold edge).
   * - L8
     - The flop's hold tables, searched in three histories, kept ``.ci/run`` over 60 minutes on 2 cores.
     - medium
     - The CI sample searches no hold table; one hold table is searched in every history on two index points.
     - ``tests/test_late_search.py``; ``doc/performance.md``, CI time.
   * - L9
     - The committed 0.50 V scan-flop hold tables predated the late history, and the flop lost pulses that STA passed.
     - high
     - ``make release2-0p50V`` writes that corner again with the late history.
     - ``tests/test_release2_hold.py`` (each written hold table at 0,0).

Rows V3 and V4 come from a reading of the plan's tail check and log-normal tail, with the requirements and the plan as input and nothing simulated. They go in with the tail check (``fivmin vddmin --deep``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - V3
     - The 100 ns deep supply, 0.41 V, lies inside the 50 ns transition (Y about 0.9 there). 3,600 of 4,000 gives the interval 0.890 to 0.909, ±0.054 in probit, while a log-normal tail from 100 sweep samples has a probit error of about 0.135, so a correct estimate would lie inside only about 30 % of the time.
     - high
     - A deep supply is compared only for the periods whose deep ratio (k + u)/n is below 1 %, which includes the period that chose it. The alpha-power law keeps its 10 mV bound on VDDmin, and its Y beside the deep interval has no verdict.
     - ``tests/test_deep.py`` (deep ratios of 39, 40 and 41 of 4,000, compared only below 1 %, and a row not compared gives no miss). The run of ``doc/yield.md``, where 50 ns at 0.41 V is not compared.
   * - V4
     - With one seed block for both deep supplies, the slow flops at 0.41 V are the slow ones at 0.44 V, so two checks see a failure with 63 to 78 % chance, not 86 %. With zero counts, the estimate nearest the upper end of the interval wins, so an alpha-power Y of 8e-4 beats a correct 2.5e-4. A period with no sweep failure would check at 0.40 V with the same decks as another.
     - medium
     - Each deep supply has a seed block of its own (base seed + 10,000,000 + 1,000,000 × deep index + 10,000 × cell index + k). Qualifying estimates are ranked by the binomial log-likelihood of the compared deep counts, and nothing is ranked when every compared count is zero. A period with no sweep failure at the lowest supply gets no deep check, and the report says so.
     - ``tests/test_deep.py`` (the seed blocks against each other and the sweep's, the ranking of two qualifying estimates in both orders, all-zero counts, none qualifying, a period without a transition, two periods that choose one supply).

Rows Z0 to Z7 come from the eighth reading, of the plan's importance sampling in the tail: Z0, Z6 and Z7 from a pilot with the hold-out's decks, Z1 to Z5 from a reading with the requirements and the plan alone. ``fivmin vddmin --tail`` builds the explicit variables and the failure points. The sampling, its interval, its checks against brute force and its VDDmin come with the next issue and stand on ``signoff/pending`` under ``usecase:2:importance-sampling``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - Z0
     - Scaled-sigma sampling fitted as ln Y(s) = a + b·ln s − c/s² left Y(1) at 0.41 V and 100 ns uncertain from 3.9e-6 to 4.3e-2, and by more than ten decades at 0.44 V.
     - high
     - Importance sampling on the kit's mismatch variables made explicit, with its own interval.
     - ``tests/test_explicit.py`` (the rewrite of the 48 draws against the kit's text, a copy with one draw removed and one garbled, the deck's z against the stored z in both orders, z = 0 against ``mos_tt`` and a sample that moves the settle time, both in ngspice). The estimator's linear-rule test and the deep comparison: next issue.
   * - Z1
     - Walking every period up from the lowest deep supply searches a period whose nominal flop already misses it, where the linear distance is negative and doubling never fails.
     - high
     - Each period walks from its own deep supply and is searched only where the nominal sample passes it. The search doubles at most four times, and one that never fails is "not resolved".
     - ``tests/test_failpoints.py`` (a rule that fails just past the last doubling and just inside it, a run without a verdict, a start that is not positive), ``tests/test_tail.py`` (a supply whose nominal sample misses the period is not searched and the walk goes on above it). The named run stops at the spread check (``doc/yield.md``).
   * - Z2
     - A target met at the lowest importance-sampling supply was printed as a value.
     - medium
     - It is a bound ("0.41 V or lower").
     - next issue
   * - Z3
     - A zero deep count made the reported ratio divide by zero.
     - medium
     - The ratio is reported only where k > 0.
     - next issue
   * - Z4
     - The result key did not hold the rewritten model files, so a corrected rewrite would reuse old runs.
     - medium
     - The key holds the text of both files in ``build/kit/`` as read when the key is made, and a missing file is an error.
     - ``tests/test_explicit.py`` (one character of the rewritten model changed: the key changes and the deck runs again; the file removed: an error).
   * - Z5
     - The clock gate and the shift test need failure points of their own decks and failure modes.
     - medium
     - The searches take a verdict function per mode and points tagged by supply and period, so a rule whose deck depends on T can run its gradient per supply and period, with a point per mode.
     - the clock gate's and the shift test's own issues
   * - Z6
     - An interval that reaches zero passed the rule of 30 failing samples.
     - medium
     - Such a result is "not resolved", and so is one whose odd and even samples disagree.
     - next issue
   * - Z7
     - The failure region curves, so the point found along the gradient at z = 0 lies off the nearest one.
     - high
     - Two Hasofer-Lind and Rackwitz-Fiessler steps refine the nearer edge's point, each printing its turn and distance.
     - ``tests/test_failpoints.py`` (a curved rule whose nearest point lies off the first direction: both steps bring the distance and the point closer, and each turn equals the hand calculation). The named run stops at the spread check. The development probe ``scripts/tail_walk_probe.py``, which leaves that check out, ran the steps on the cell: the second step still turns the point by 11.0° at 0.43 V and 100 ns, which stands on ``signoff/pending`` (``method:tail-refinement-steps``).
