.. ---------------------------------------------------------------------------
.. design_review.rst : findings against the plan and what covers them
.. ---------------------------------------------------------------------------

=====================
Epav design review
=====================

1. Findings
===========

Rows 1 to 10 are the findings of the design review of the plan, and rows 11 to 15 are the
cases of a second reading of the plan and the specification. Rows 16 to 21 are the findings of
the review of the Monte Carlo plan, and rows 22 and 23 are cases met while building the latch
constraints and the sigma tables, and row 24 one met while building the factorial. Rows 25 to
29 are the findings of the review of the budget revision, and row 30 a case met while building
the die study. Rows 31 to 33 are the findings of the review of the process-draw change that row
30 led to, and rows 34 to 36 are cases met while building the AOCV chains and their check.
Rows 37 and 38 are cases met while building the ring oscillator and the variation report.
Rows 39 to 44 are the findings of the review of the next-release plan, rows 45 and 46 are
cases met while building the distance derates and their check, and row 47 a case of the first
``make check`` run with them. Row 48 is a case found between the latch's constraint grid points. Each finding below gives its failing case, its severity, the fix or the
reason for none, and the test or run that covers it. Where the part is not built yet, the row
names the part, and the rule stands in that part's row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CI over 60 minutes at 2 cores. The first budget summed to about 7,450 cpu-s before the
       build, signoff's runs and the fault builds, and costed chains as single points.
     - high
     - NLDM, constraints and signoff run on all six cells, and the Monte Carlo parts on the
       fixed sample of spec/limits.toml. Every limit is a count. CI prints cpu-seconds per part.
     - ``.ci/run`` prints cpu-seconds and wall seconds per part. With the sigma tables, their
       check and the factorial on lpflow_clkinvkapwr_4 and lpflow_inputiso1p_1, the numpy
       cross-check and four faults, ``taskset -c 0,1 bash .ci/run`` on a clean clone at commit
       1cd9b42, the rest of the machine idle, took 1,394 s (23.2 min) for 2,687 cpu-s: char
       1,473 (810 of them in the two cells' sigma decks), steprule 347, signoff with its four
       faults 289, check 122, factorial 89. At a9cc076, before refinement on shared samples, it
       took 26.7 min. At f82bea4, with the die study and the reference dies, it took 1,991 s
       (33.2 min) for 3,846 cpu-s (Epav, section 17). At d7bf149, with the chains of both CI
       cells (311 cpu-s), their check at depths 1, 3 and 6 (459) and seven faults (signoff 799),
       it took 2,631 s (43.9 min) for 5,035 cpu-s. At f508aec, with the ring (254 cpu-s with
       the report) and the timed path (417), every part in, it took 2,684 s (44.7 min) for
       5,184 cpu-s, after the release profile dropped the local ThinLTO pass that took most of
       each fault copy's rebuild. At 6512701, with the process chains and the distance check at
       one point (213 cpu-s), after the fault copies at opt-level 0 and the cut model files, it
       took 2,111 s (35.2 min) for 4,065 cpu-s on an idle machine, and at 2cf6be6, with only a
       test changed, 2,496 s (41.6 min) for 4,795 cpu-s (Epav, section 18).
   * - 2
     - Sigma gate at clkinvkapwr_4 cell_fall, slew 1.5 ns, load 0.78 pF (sigma 62 ps). A plain
       200-sample reference spreads by about 3 ps, and a reference sharing the product's code
       lets the planted faults pass.
     - high
     - The check takes its switch lines from section ``tt_mm`` and its estimator from its own
       code (``src/check``). Table figures are raised where their analytic spread exceeds the
       specification's ``raise_spread_ps``, to the count predicted to meet it and at most
       ``raised_samples`` (row 28).
     - ``epav check`` on lpflow_clkinvkapwr_4 (check seed 2, 200 samples, tables of commit
       c9d0bcd): 16 of 16 figures within 1.5 ps, worst 0.567 ps at fall delay, slew 1.217 ns,
       load 0.028 pF, reference spread 0.250 ps. The faults linear-sigma and variance-sigma
       must fail it on a value (``signoff/epav.toml``).
   * - 3
     - The ten-stage path timed with the depth derates was missing, so no derate reached a
       timed path.
     - high
     - ``tcl/aocv.tcl`` derates each instance at depth 10 against ngspice mean plus and minus
       3 sigma over 200 samples.
     - ``epav path`` derates every instance of the timed path at depth 10 with ``tcl/aocv.tcl``
       and holds the early and late arrivals to ngspice mean minus and plus 3 sigma over 200
       samples within 10%, and CI fails on a miss (Epav, section 15). CI's path ``ci``:
       +2.05% and +0.63% (rising launch), +1.86% and +0.53% (falling); ``make check``'s
       path ``six``: -0.66% and +0.04%, +0.37% and +0.54%.
   * - 4
     - Latch SLEEP_B to Q with SLEEP_B low is bistable, so a DC start picks Q at random. If Q
       already equals D no edge is measured, and a mid-rail start gives a small delay silently.
     - high
     - ``decks/arc.sp`` with the latch stimulus writes the opposite value first (enable high
       with the old D, enable low, new D), then measures on the enable edge. A point whose
       output is not within 10% of its starting rail before the edge fails.
     - Tests ``latch_edge_measured_when_q_starts_at_new_value`` (Q forced to the new D by
       ``.ic``), ``latch_mid_rail_start_fails`` (Q held at mid-rail) and ``start_level_check``.
   * - 5
     - Every shipped hold_falling of the latch is negative, so a search from zero never
       brackets it and returns about 0 with no error.
     - high
     - The search spans from minus the sum of both ramps and the D to Q delay up to a relaxed
       offset, simulates both ends first, and leaves out an unbracketed timing group, which then
       stands on ``signoff/pending``.
     - Tests ``negative_hold_of_made_up_latch`` (a made-up latch with a slow data path, holds of
       -0.31 and -0.49 ns found), ``unbracketed_range_misses`` (the kit latch with ranges that
       miss the boundary at either end) and ``bisect`` unit tests. The kit latch's
       ``fall_constraint`` of ``hold_falling`` came out between -0.51 and +0.05 ns.
   * - 6
     - One pass rule for setup, hold and pulse width puts hold on the flip boundary, which
       signoff's run 30% short then fails.
     - medium
     - Hold passes when Q moves less than 10% of its swing. Setup and pulse width use
       ``violation_delay_degrade_pct``.
     - ``epav confirm`` runs the largest figure of each of the five tables again in a deck of
       its own and needs it to work at the figure and fail 30% short. signoff's ``arcs`` items
       for the latch's setup, hold and pulse width pass.
   * - 7
     - Seeds from run, cell and sample alone repeat draws across factorial cells and dies.
     - medium
     - The seed is a hash of run seed, study, factorial cell or die, cell and sample.
     - Test ``seeds_differ_by_every_part``. Tests ``sample_decks_draw_per_sample`` (two
       sample decks print different ``delvto`` of X2 of lpflow_clkinvkapwr_4, and another deck
       of the same sample prints the same draws) and the check's own deck test. Test
       ``factorial_decks_draw_per_cell_and_replicate`` (design cells G-L+ and G+L+, two
       replicates each, four different ``delvto`` of X2). Test ``dies_freeze_and_sample``
       (two local samples of one die print different ``delvto`` of stage 1 and stage 2 and the
       same process values, and the same sample of another die prints another ``delvto`` and
       other process values).
   * - 8
     - The switch-swap fault changes every Monte Carlo deck and reruns the whole budget.
     - medium
     - A fault's build remakes only the part it tests on one cell.
     - The enable-sense fault remakes lpflow_inputiso1p_1 alone
       (``tests/cases/fault_cells.toml``, no sigma tables), and the linear-sigma and
       variance-sigma faults remake the sigma tables of lpflow_clkinvkapwr_4 alone
       (``tests/cases/sigma_fault_cells.toml``). The linear-sigma bug sat in the estimator,
       where it also moved the raised and refined points, so its build ran 502 new decks (305
       ngspice cpu-s in CI at efbeec3). It now sits where the tables are written, its build
       takes every deck from the cache (0.2 cpu-s at faa3ec8), and the check still fails on a
       value. The switch-swap build remade those tables under the swapped switches in 602
       new decks (397 ngspice cpu-s), and signoff runs a fault on one core, so at caebaeb that
       one fault took 610 s of signoff's 626 s in CI at two cores. It now fails the cargo test
       ``sample_decks_draw_per_sample``, whose printed delvto of X2 is 0 in both samples
       under the swap. Its AOCV entry, switch-swap-aocv, remakes the chains of
       lpflow_clkinvkapwr_4 alone and fails on the rules on depth, and the early-late swap
       fails the derate rules and the AOCV check (Epav, section 16).
   * - 9
     - A clean clone with an empty HOME cannot choose a Rust toolchain.
     - medium
     - ``.ci/run`` sets RUSTUP_HOME=/root/.rustup, CARGO_HOME in the clone and
       CARGO_TARGET_DIR=build/target, and builds once in release.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - 10
     - The pooled fit has about 17 times a die's points, so the count of per-die intervals
       inside the pooled one is near 0 whatever the split of variation.
     - medium
     - The report adds the per-die intervals that hold the pooled slope, the die by depth
       F test and the between-die slope variance with its interval.
     - ``epav dies`` (``src/variation/dies.rs``) gives all four figures in section 1 of its
       report, tested by ``containment_ends_included``, ``counts_on_interval_ends``,
       ``common_slope``, ``slope_spread_recovered``, ``slope_variance_by_hand`` and
       ``f_test_by_hand``. In ``make check`` at f1d1bd0 (17 dies, 50 samples, table seed 1)
       the pooled interval held 0 of 17 die slope intervals, 4 of 17 held the pooled
       slope, the die×depth F was 84.0 on 16 and 3,366 degrees of freedom, and the
       between-die slope variance 0.241 ps² (0.132 to 0.562), so the count alone would have
       read as a failed split where the other three show a die-to-die slope of 0.49 ps a
       stage.
   * - 11
     - CI's ten-stage path mixes six cells, but CI makes sigma and derates for three. The
       other stages would be timed with derate 1 and sigma 0, and the gate would pass on a
       partly derated path.
     - high
     - CI's path is built from the cells of CI's Monte Carlo sample, the six-cell path runs
       outside CI, and a missing derate or sigma table is an error in both path scripts.
     - Path ``ci`` of ``cells/paths.toml`` uses only the two cells of CI's sample, and path
       ``six`` runs in ``make check``. Both runs of ``tcl/path.tcl`` fail on a cell without
       its derates or any of its four sigma tables (test ``missing_tables_fail``).
   * - 12
     - The planned Monte Carlo work at 50 samples sums to about 7,400 cpu-s, 62 minutes at
       2 cores, before NLDM, signoff and the faults.
     - high
     - Each Monte Carlo part is to be budgeted by run count before it lands, with CI's share
       cut to fit 45 minutes at 2 cores and the full set left to ``make check``.
     - ``.ci/run`` prints the cpu and wall seconds of every part, among them the char part
       with the sigma tables, the checks, the die study (3 dies), the chains, the ring and the
       timed path (Epav, section 17).
   * - 13
     - The reference sigma of the unseen-point gate is undefined. A plain 200-sample sigma at
       62 ps spreads by 3.1 ps against a 1.5 ps gate, and a regression sharing the product's
       AGAUSS evaluation scales both sides alike.
     - high
     - The check is to use its own draw-regression estimator, each variable's sigma measured
       from many printed draws, with the plain sigma required to agree within its bootstrap
       interval.
     - ``src/check``: device sigmas from 200,000 printed draws a geometry
       (``tests/cases/device_draws.toml``), its own least squares, and the regression sigma
       held inside the plain sigma's percentile bootstrap interval at a family-wise 95%.
       Unit tests in ``check::regression`` and ``check::gate``.
   * - 14
     - Grid points are added only where signoff's delay and slew check needs them, so a last
       interval where sigma interpolates 3% wrong passes that check and fails the 1.5 ps
       sigma gate.
     - high
     - The sigma tables are to add grid points where their own between-point check needs
       them, from runs at points other than the gate's, counted in the run budget.
     - Each edge's sigma grid runs the centres of cells with a corner above 1.2 ps and, where
       a centre misses by more than ``refine_ps``, gains the axes its edge midpoints call for,
       for one round (``sigma::grid``, tests ``centre_rule_just_past_its_bar``,
       ``centre_needed_past_its_sigma`` and the axis tests of row 28). The check's points are
       never table, centre or dyadic points (``check::points`` tests).
   * - 15
     - No gate compares pin capacitance itself, so a factor of 2 in the charge integral or
       the swing would pass.
     - medium
     - Pin capacitance is compared with a second simulation. The pin and an ideal capacitor
       of the written value are each stepped through 20 kohm, and their times to 90% of the
       swing must agree within 20%.
     - Test ``pin_capacitance_matches_rc_delay`` (lpflow_clkinvkapwr_4 pin A, rise and fall,
       and a doubled capacitor that must fail). signoff's ``arcs`` also compares each pin
       within a factor of 1.35.
   * - 16
     - A depth-8 chain of lpflow_clkinvkapwr_4 has 80 draws against 50 samples, so a fit draw
       by draw has no solution, and a plain sigma spreads by 10%.
     - high
     - Fingers of one transistor share a regressor (their summed standardised draws), a fit
       needs three samples a regressor, and the bias of fitted coefficients is taken out by
       the trace of the inverse normal matrix.
     - For the tables: ``kit::mismatch::finger_groups`` (lpflow_clkinvkapwr_4 has 2 groups
       of 10 devices), estimator tests ``three_samples_a_regressor`` and
       ``hand_calculation``, and the latch's 66 samples (three for each of its 22
       regressors). A chain sums one finger group's draws over the stages whose input
       switches the same way (4 regressors for lpflow_clkinvkapwr_4, 22 for the latch; Epav,
       section 12).
   * - 17
     - The 1.5 ps budget of the sigma gate did not close at 0.5 ps raising and no grid
       refinement, and would fail about 23% of the time under fixed seeds.
     - high
     - ``raise_spread_ps`` 0.25 and ``refine_ps`` 0.3 in the specification, with the error
       budget printed by the check at its worst figure.
     - ``epav check`` prints the budget at the worst figure. In ``make check`` at f6d777c
       (six cells, 160 figures, all within 1.5 ps) the worst is 0.968 ps at the latch's D to Q
       rise delay (slew 1.217 ns, load 0.0139 pF): table spread 0.219 ps, reference spread
       0.168 ps, device sigma 0.101 ps, interpolation 0.267 ps, Monte Carlo step 0.093 ps,
       margin 1.039 ps (``reports/check.md``). At 433549e, before refinement on shared
       samples, the worst was 0.829 ps at the same arc (load 0.0053 pF).
   * - 18
     - A device sigma from the mismatch term alone drops the NMOS geometry factors (4.15 at
       w 0.42 um), 13.4 mV where 55.4 mV is printed.
     - high
     - ``kit`` evaluates the whole printed expression in ngspice with AGAUSS at 1 and 0. The
       check's device sigmas come from 200,000 printed draws a geometry, redrawn 2,000 a
       geometry in CI, and the two routes must agree within ``device_sigma_pct``.
     - Test ``device_sigmas_from_the_whole_expression`` (55.45 mV, and 13.37 mV must fail),
       ``tests/cases/device_draws.toml`` (seed 20261222, commit 5a5a337), and
       ``epav draws --verify`` in CI (fresh draws and the route comparison; the worst route
       difference, nfet_01v8 w 0.42, is 0.31%).
   * - 19
     - A pairs bootstrap at 22 regressors and 50 samples doubles the spread and raises every
       latch point, and the latch's enable arc was not costed.
     - high
     - Raising uses the analytic (delta-method) spread. Both latch arcs are costed. The latch
       has since left CI's Monte Carlo sample for ``make check`` (row 29).
     - Estimator test ``delta_spread_against_simulation`` (the delta spread within 1% of the
       spread of 400 simulated fits at 50 and 200 samples). ``build/report/sigma.md`` counts
       the raised points by their count, and ``.ci/run`` prints the cpu-seconds of each part.
   * - 20
     - The early/late swap writes late derates below 1, which a miss rule would drop quietly,
       and the depth gate compared fitted, not written, derates.
     - high
     - A late derate below 1 or an early one above 1 fails the write, and the gate reads the
       derates back from the written Liberty.
     - ``qa::derate_rules`` before the write and ``epav coverage`` on the merged library, and
       the AOCV check's own reader. Faults early-late-swap ("is below 1") and
       early-late-swap-check (a MISS at depth 1) in ``signoff/epav.toml``.
   * - 21
     - OpenSTA 3.1.0 ends a path at the D pin of a transparent latch, so a ten-stage path
       through the latch's D is not timed as one path.
     - medium
     - The timed path launches at the latch's enable edge and runs through nine data arcs
       of the other cells.
     - Path ``six`` in ``cells/paths.toml`` starts with the latch's enable arc (SLEEP_B rises with
       D at the new level, ``chain::path``) and OpenSTA times it as a clock launch; ``make
       check`` times it (Epav, section 15).
   * - 22
     - A pulse width search that starts at the full ramp (the narrowest pulse that reaches both
       rails) passes at its low end at 0.5 and 1.5 ns, where a pulse cut at 54% of the supply
       already writes the latch. The range then does not bracket, and the arc is a miss or a
       figure clamped to the ramp, as the kit's 0.833 and 2.5 ns are.
     - medium
     - A pulse narrower than its ramps is cut where the rising and falling ramps meet, and the
       search starts from zero width, which peaks at half the supply and fails.
     - Unit test ``pulses_full_and_cut``. ``epav confirm`` at 1.5 ns: the written 0.178 ns
       works and 0.125 ns fails.
   * - 23
     - The plan's Monte Carlo step, 0.05 of the smaller of the input and output 20-80% times,
       runs a fast input into a large load at a step set by the input over a window set by
       the output. With it the latch's sigma tables took 3,377 cpu-s in CI and the whole CI
       about 55 minutes at 2 cores. At slew 1.5 ns and load 0.78 pF the same rule gave a
       75 ps step, and the rise transition sigma of lpflow_clkinvkapwr_4 moved by 0.22 ps
       against the table step.
     - medium
     - The sample step is 0.05 of the output 20-80% time, capped at 20 ps. The Monte Carlo
       step test adds a fourth point an arc, the first slew at the last load, where this
       step differs most from the plan's.
     - ``epav steprule`` holds the change of sigma and the draw-explained difference on the
       table's own samples (row 26). ``make check`` at f6d777c: 160 of 160 figures within
       0.15 ps, worst 0.093 ps.
   * - 24
     - The plan's factorial fits the squared deviation by least squares with one pooled
       residual variance, while the design cells differ in spread (none at G-L-). At
       lpflow_clkinvkapwr_4 cell_fall, where sigma_L is near 3.4 ps and sigma_G near 0.6 ps,
       sigma_G² from the fit carries a standard error of 1.8 ps² against its 0.35 ps², so a
       comparison of the fitted sigma_G with a global-only run cannot catch a factor of 2.
     - medium
     - The fit stays as the plan has it, in Table II form, with the variance interval printed
       where the estimate falls below zero. The cross-check adds the G+L- design cell's own
       mean square deviation against the global-only run, whose spread is that cell's alone.
     - ``epav factorial``: the G+L- comparison at cell_fall has a bar of 0.21 ps² against
       0.35 ps², and the fitted sigma_G² one of 5.1 ps². Tests ``agreement_bars`` and
       ``known_sigmas_recovered``.
   * - 25
     - The POCV path-sigma gate on a ten-stage chain of lpflow_clkinvkapwr_4 at fan-out one:
       ngspice path sigma 3.37 ps (rising launch) and 3.00 ps (falling), against 2.59 ps from
       the stages' table sigmas in quadrature as OpenSTA adds them (-23% and -14%). A sound
       library fails a 20% gate, because a stage's mismatch also moves its output slew and the
       next stage's delay.
     - high
     - The gated figure is the path sigma composed from the written library with slew
       propagation: each stage adds its delay sigma plus its transition sigma times the slope
       of the path's remaining delay against its output slew, from the NLDM tables at the
       path's own slews and loads, delay and transition sigma of one arc taken as fully
       correlated. OpenSTA's own POCV sigma and the plain sum are reported beside it.
     - ``epav path`` against the check's regression sigma over 200 samples, within
       ``[timed_paths] sigma_error_pct`` (Epav, section 15). Path ``ci``: composed +2.55%
       (rising launch) and +1.83% (falling), OpenSTA's POCV sigma -2.66% and -4.48%; path
       ``six``: +2.55% and +0.54%, -1.62% and -3.82%. Tests ``composition_on_two_stages_by_hand``,
       ``opensta_on_two_stages`` (OpenSTA's sigma is the root sum of squares of the stage
       sigmas) and ``gates_on_two_stages``.
   * - 26
     - The step test as a bound on the per-sample difference: at lpflow_clkinvkapwr_4
       fall_transition (1.5 ns, 0.7846 pF, 50 seeds) the difference spread by 0.261 ps against
       0.15 ps, while the written sigma moved by 0.037 ps. The spread is step jitter
       uncorrelated with the draws.
     - high
     - ``epav steprule`` holds two figures on the table's own samples and draws, each within a
       tenth of ``error_ps``: the change of the estimator's result between the steps, and the
       draw-explained part of the difference (the root of its summed squared slopes on the
       standardised draws, less their bias). The residual and plain deviations are printed.
     - Unit tests ``jitter_alone_leaves_both_figures_small`` (0.26 ps of jitter, plain
       difference above 0.15 ps, both figures under it), ``shift_with_one_draw_fails_the_explained_figure``
       (0.3 ps a unit of one draw), ``step_figures_just_past_the_bar``,
       ``missing_seed_at_one_step_fails``, ``draws_that_differ_between_steps_fail`` and
       ``explained_figure_by_hand``. ``make check`` at f6d777c: 160 of 160 figures pass, worst
       0.093 ps (latch SLEEP_B to Q fall delay, slew 0.01 ns, load 0.162 pF), largest residual
       0.124 ps. At caebaeb the same run failed 4 figures, up to 0.336 ps: the sample
       step (20 ps) was longer than a 0.01 ns input edge, and at slew 1.5 ns the table step
       (34 ps) was coarser than the sample step. The sample step is now at most the input
       20-80% time and the reference at most a quarter of the sample step.
   * - 27
     - The budget took its ratio of wall to cpu-seconds from a busy machine, and the step test
       ran on 20 samples against the 50 to 200 that CI takes.
     - medium
     - The budget is the wall time of ``taskset -c 0,1 bash .ci/run`` on a clean clone with an
       empty HOME. ``.ci/run`` prints cpu-seconds and wall seconds of every part, and the step
       test runs on the table's own 50 samples.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME at f82bea4, the
       rest of the machine idle: 1,991 s (33.2 min) for 3,846 cpu-s with the factorial's
       reference dies, where the same sigma decks took 1.28 times the cpu-seconds they took at
       c72fa97 (Epav, section 17). At c72fa97, the
       rest of the machine idle: 1,484 s (24.7 min) for 2,875 cpu-s with the die study's 3
       dies (121 s), every part's cpu and wall seconds printed (Epav, section 17); at 1cd9b42,
       before the die study, 1,394 s (23.2 min), and at a9cc076 1,601 s (26.7 min). With ``make check`` on the six other cores it
       took 33.0 min at 3d689a0, and 36.5 min at caebaeb, 626 s of it in signoff, where the
       switch-swap fault remade sigma tables on one core (row 8).
   * - 28
     - Refinement at the corner cell of lpflow_clkinvkapwr_4 cell_fall near (1.5 ns, 0.78 pF):
       raised corners against a 50-sample centre leave about 0.49 ps of unshared spread
       against the 0.3 ps bar, so a cell with no curvature misses about half the time.
     - medium
     - Every refinement decision uses the first samples that the corners, the centre and the
       edge midpoints share (50, or 66 for the latch). A grid gains each axis whose edge
       midpoint misses by more than half of ``refine_ps``, both where neither does, and a
       point is raised to its predicted count (``sigma::grid``).
     - Tests ``curvature_in_one_axis_adds_that_axis``,
       ``centre_miss_without_a_midpoint_miss_adds_both``,
       ``midpoint_either_side_of_half_the_bar``, ``predicted_count_either_side_of_the_bar``,
       ``predicted_count_rounds_up_to_ten``, ``predicted_count_above_the_cap`` and
       ``raising_takes_the_larger_figure_then_the_cap``. In ``make check`` at f6d777c the 58
       judged centres of lpflow_clkinvkapwr_4 ran again on table seed 3: on all each point's
       samples 16 missed on both seeds, 3 on seed 1 only and none on seed 3 only, with a
       spread of 0.091 ps (delay) and 0.077 ps (transition); on the shared samples 16 missed
       on both and no other, spread 0.014 and 0.017 ps (``reports/check.md``, section 5).
       Over the six cells its sigma tables took 148,728 figure-samples and 4,536 ngspice cpu-s
       (sample decks in ``build/char/runs.tsv``), against 188,384 and 5,539 in ``make check``
       at 743b9df, whose reports were not committed (``reports/sigma.md`` has the counts per
       cell and arc at f6d777c).
   * - 29
     - With lpflow_clkinvkapwr_4 alone in CI's Monte Carlo sample, CI's timed path would be a
       chain of that cell and its derated gate would nearly repeat the chain fit.
     - medium
     - CI's Monte Carlo sample is the specification's ``[ci] cells``, lpflow_clkinvkapwr_4 and
       lpflow_inputiso1p_1, read by ``epav`` from ``spec/limits.toml`` with no second list.
       CI's path alternates the two.
     - ``MC=ci`` in ``.ci/run`` (test ``every_section_read`` holds the two names, and
       ``ci_cells_outside_the_list_fail`` a name the cell list lacks). CI's path ``ci`` in
       ``cells/paths.toml`` alternates the two cells, five stages each, and CI times it
       (Epav, section 15).
   * - 30
     - ngspice draws a ``.param`` that calls AGAUSS again at each reference, and the kit's model
       cards sit inside every device subcircuit. With the kit's own FET parameter file and
       MC_PR_SWITCH=1, each device therefore takes its own process draw, and a run is not one
       die. The factorial's G factor and its global-only run used the kit's file, so sigma_G
       was the spread of per-device draws.
     - high
     - One function, ``bench::models``, builds the model lines of every bench. With the process
       switch on it includes the drawn-once copy of the FET parameter file
       (``kit::process::draw_once``, written to ``build/models/``), and it refuses the process
       switch over any file that is not exactly that copy, and a die file with the switch on,
       before a deck is run. The factorial's G+ decks are one die each. The ring and the paths
       will take the same function.
     - Tests ``factorial_decks_draw_one_die`` (the leff of two NMOS fingers of
       lpflow_clkinvkapwr_4 equal in a G+L- and a G+L+ deck, and apart with the kit's own file
       under the same seed), ``process_switch_over_the_kit_file_fails`` (no ngspice run is
       made) and ``kit_redraws_each_reference``. ``make check`` at c87dd61 reran the factorial
       on the six cells; ``reports/factorial.md``, section 4, sets each sigma_G and sigma_L
       beside the per-device run at f1d1bd0 (``reports/factorial-per-device.md``). Over 32
       figures sigma_G grew by 0.76 to 2.92 times, 1.51 at the median.
   * - 31
     - With one die a sample, the switch-swap fault flattens a chain's 3σ/mean near 0.054, which
       lies within 0.02 of the local figures at depths 3 and 6 on lpflow_clkinvkapwr_4 (0.0695
       and 0.0498), so the AOCV check at unseen depths alone passes the fault. At depth 1 the
       two differ by 0.07.
     - high
     - The AOCV check also holds the written derate at depth 1, on its own seeds and
       regression, within the same 0.02, and the switch swap keeps the sample-deck test.
     - The switch swap fails ``sample_decks_draw_per_sample`` (signoff's ``switch-swap``
       fault). Under the swap at fd8ed32 the chains of lpflow_clkinvkapwr_4 wrote a late
       derate of 1.0525 at depth 1 against 1.1267 from direct chains (error 0.0743), while
       depths 3 and 6 passed with errors 0.0179 and 0.0075, as this row foresaw. At 4537e94,
       with both edges of a depth in one deck, the fitted late derate rose from 1.0535 at depth
       1 to 1.0589 at depth 2, so the rules on depth left the derates out before the check
       (``switch-swap-aocv``, row 35). Test ``one_die_a_sample_fails_at_depth_one`` holds the
       check's side on synthetic chains.
   * - 32
     - Holding sigma_G to the plain sigma of 200 global-only decks catches neither a factor of
       2 nor per-device draws, because the fitted sigma_G² spreads by about 1.8 ps² at
       lpflow_clkinvkapwr_4 cell_fall, and reference decks built by the same include function
       move with it.
     - medium
     - The G+L- design cell is held to 200 reference dies by an F test of the two variances at
       a family-wise 95%. A reference die is drawn by a deck that reads the kit's own file and
       prints each process term once, frozen into a file, and the cell is run on that file with
       both switches off (``variation::reference``). CI holds the study cell, ``make check``
       every figure.
     - ``make check`` at c87dd61 (and at 77693bb): all 40 F tests passed, ratios 0.639 to 1.768 inside 0.447 to
       1.965. Test ``reference_dies_catch_doubled_and_per_device_draws`` on 50 dies: the sound
       replicates 1.09 and 1.22 inside 0.52 to 1.91, the process switch at 2 gave 3.94 and
       5.09 and the kit's own file 0.20 and 0.31, both failing; a die whose run fails and a
       missing or garbled die file fail by name. Unit tests ``f_quantile_by_hand`` (the closed
       form of F(2, 10)), ``bounds_just_past_each_end`` and ``doubled_and_per_device_fail``
       (both orders of the variances).
   * - 33
     - The rule that a module imports only modules below it in the flow cannot be met, because
       kit and cell run ngspice through spice, and a report-copy helper in report would make
       variation import a module downstream of it. Two loops broke it (char and sigma through
       the refinement verdict; check, flow and variation through the run set-up and the
       report-copy helper).
     - medium
     - One import order, lowest first: spec, deck, spice, stats, kit, bench, cell, char, chain,
       sigma, aocv, variation, liberty, qa, report, check, flow, main. The shared types moved
       down (Epav, section 18). The run set-up sits in bench, not in spec or deck, because it
       holds the kit's header and the ngspice runner.
     - Test ``crate_holds_import_order`` in ``tests/imports.rs`` with its planted sources (a
       loop between files, an import up the order, a check importing sigma, an inline path, a
       grouped use over lines, an unknown module, a loop inside one module and a commented
       import that must not count).
   * - 34
     - The plan runs chains "through the cell's data arc", but three of the six cells
       (lpflow_inputiso1p_1, lpflow_inputiso0n_1 and lpflow_isobufsrc_2) have two combinational
       arcs, and the chain bench refused a cell with more than one.
     - medium
     - The cell list names the chain's input pin with ``chain`` (A for all three), and a latch
       uses its data pin. A cell with several arcs and no name still fails, by name.
     - Test ``chain_pin_named_or_data``; ``make check`` at fd8ed32 wrote derates for all six
       cells.
   * - 35
     - A straight line in depth cannot hold a variance that grows as the square of the depth,
       as it does with one die a sample, and it can leave a variance at or below zero at small
       depth. On lpflow_clkinvkapwr_4 the falling launch fits v0 = -0.86 ± 0.03 ps² with v1 =
       0.97 ps², so its fitted variance at depth 1 is 0.11 ps², near the 0.10 ps² of its direct
       chain, and no larger edge would hide a negative one there.
     - medium
     - The variance fit weights each depth by one over the variance of its sigma², (2σ·s)²,
       so the fit follows the short chains where the derate is largest. A ratio that is not
       finite on either edge makes the derate not finite, and the write fails instead of taking
       the other edge or clamping. The report gives each fit's chi-square (2.4 to 3.5 for the
       sound chains of the CI cells at fd8ed32, 16.8 and 24.1 under the switch swap). Weighted
       so, a line through a variance that grows as the square of the depth puts the ratio at
       depth 2 near or above that at depth 1, so the switch swap mostly meets the rule that a
       late derate never rises with depth before it meets the check.
     - Test ``negative_variance_is_not_finite``; the derate rules' tests. No cell of
       ``make check`` at fd8ed32 gave a variance at or below zero at a table depth.
   * - 36
     - The switch swap's AOCV catch needs the chains of the die cell remade under the swap,
       400 decks, and a fault's build sees one core.
     - low
     - The fault's build remakes the chains of that one cell and nothing else (``make aocv``
       with the fault cell list), and its check's decks, whose switch lines are the kit's own,
       come from CI's cache. The early-late swap remakes no deck.
     - ``switch-swap-aocv``, ``early-late-swap`` and ``early-late-swap-check`` in
       ``signoff/epav.toml``; their cost is in the CI budget (Epav, section 17).
   * - 37
     - The ring's window at the Monte Carlo step rule (0.99 ps on its 20 ps transitions) over
       three settling and ten measured cycles ran 7.1 ns a deck, and its 150 samples took 507
       ngspice cpu-s against the 200 planned.
     - medium
     - The ring settles at once from alternate levels: in every run the first cycle lay within
       0.09 ps of the mean of the next four. One settling cycle and four measured ones bring
       the window to 2.9 ns, and each measured cycle must still lie within 0.2% of their mean,
       so a ring that has not settled fails. The step rule stands.
     - Tests ``start_up_cycles_are_left_out`` and ``one_cycle_just_past_the_settled_share``.
       The ring's cost in CI is in the CI budget (Epav, section 17).
   * - 38
     - The NLDM error against the kit runs to -161% where the written delay at the slowest slew
       and least load nears zero, so equal bins from the least to the greatest error put nearly
       all of about 2,000 figures in four of twenty bins.
     - low
     - The NLDM histogram's bins leave out the farthest 1% of the figures at each end and count
       them apart in its table. The other two kinds bin every figure.
     - Test ``tails_left_out_at_each_end``; every figure stays in the CSV.
   * - 39
     - The distance check's spatial-variance test held a 100-sample variance to the model's
       2(1 − ρ)·g_N² with a chi-square interval that takes g_N as exact, though g_N was a
       50-sample plain sigma spread by about 20% in g_N². A sound build failed one of two points
       in 31% of 400,000 simulated trials.
     - high
     - The product's g_N is the regression of each process-only chain on its deck's printed
       process terms, standardised by the sigma of each term's whole expression, fitted as
       g0 + N·g1 with its variances scaled by the reduced chi-square where that exceeds 1. The
       check's variance is its own regression on the pair's draws, whose covariance it knows.
       The bounds combine both spreads at a family-wise 95% over the points.
     - Test ``sound_pairs_pass_at_their_rate``: on synthetic draws near lpflow_clkinvkapwr_4
       through the product's estimator, fit and writer and the check's regression and bounds, a
       sound table fell inside its bounds at 379 of 400 seeds (binomial floor of 95%: 367).
       In ``make check`` at commit 1896c9e all twelve points of the six cells passed, the table's
       spatial variance inside its bounds at each (``reports/distance-check.md``).
   * - 40
     - The variance test compared the check with the model's own term, and only the derate,
       with its 0.02 bar, read the written Liberty. At depth 6 and 1,500 um on
       lpflow_clkinvkapwr_4 a writer that doubles the spatial variance moves the derate by about
       +0.015 and one that halves it by −0.009, so both passed.
     - high
     - The spatial variance is backed out of the written table,
       ((late(N,D) − 1)² − (late(N,0) − 1)²)·(mean/3)² with the check's mean, and held to the
       check's. Every run also holds copies of the written table with the spatial variance
       doubled and halved, each of which must fall outside the bounds.
     - Tests ``sound_table_passes_and_planted_ones_fail``,
       ``planted_tables_scale_the_spatial_variance``, ``scaled_process_sigma_fails`` and
       ``sound_pairs_pass_at_their_rate`` (the planted copies outside at 400 of 400 seeds).
       In ``make check`` at commit 1896c9e the doubled and halved copies fell outside their bounds
       at all twelve points; on lpflow_clkinvkapwr_4 at depth 6 and 1,750 um the table gave
       8.755 ps² against 8.538 (7.724 to 9.351) direct, and the copies 17.51 and 4.377.
   * - 41
     - The check points were said to lie off both indices, but the depth index holds every depth
       from 1 to 16; with Xcorr at 2,000 um every derate at 2,000 um equalled the one at
       4,000 um, so a reader clamped at 2,000 um gave the same numbers.
     - medium
     - The distance index ends at Xcorr (0 to 2,000 um), and ``tcl/aocv.tcl`` and the check's
       reader hold the last column past it. The points are depth 3 at 750 um and depth 6 at
       1,750 um, off the distance index, and the specification's parser refuses a point on it.
     - Tests ``interpolation_off_the_grid`` (a made-up 3 × 3 table whose cells all differ, off
       the grid in both axes, the last interval of each, past the index),
       ``distance_interpolation_by_hand`` (the same in OpenSTA) and ``distance_figures_held``.
   * - 42
     - The distance check was planned at 210 cpu-s, but its chains are 2.7 times the depth
       check's work, with four to six model loads at 0.27 cpu-s, so 500 to 580 cpu-s, which put
       CI at 60 to 68 minutes before savings.
     - medium
     - Far without and with mismatch share one deck (``alterparam`` and ``reset`` on the frozen
       die). CI holds one point, ``make check`` both. The fault copies rebuild the crate at
       opt-level 0 and the decks load only the model bins they use, both landed and measured
       before the distance parts.
     - CI at commit f78ed1d: the distance check 159 cpu-s (83 s) at one point, the whole run
       1,590 s (26.5 min) on two pinned cores with ``make check`` beside; at commit 6512701 on
       an idle machine 213 cpu-s (108 s) and 2,111 s (35.2 min) (Epav, section 18, which gives
       every part). ``make check`` at commit 1896c9e: the distance check 3,834 ngspice
       cpu-s for twelve points at seven jobs.
   * - 43
     - The sg13g2 typ Liberty has no ``normalized_driver_waveform``, ``voltage_map``, ``pg_pin``
       or ``related_power_pin``, and sg13g2_inv_4's ports are Y A VDD VSS, so a writer that
       takes these as for tt stops, or keeps tt's 1.8 V map, waveform and sky130 pg_pins.
     - medium
     - The typ corner of the specification gives a straight ramp, the voltage map from its
       voltage and the pg_pins VDD and VSS; ``spec::parse_spec`` reads them and a test holds
       them. The sg13g2 kit is not built yet.
     - The sg13g2 part, which stands on ``signoff/pending`` as ``kit:sg13g2``: a build of the
       typ library with no sky130 file opened and its header against the corner's
       specification. Until then test ``every_section_read`` holds the corner's figures.
   * - 44
     - The table is written to depth 32 from chains of depth 1 to 8, and nothing checked a depth
       past 8; at depth 16 of lpflow_clkinvkapwr_4 the written late derate (rising launch) lay at
       the lower end of the falling launch's direct interval.
     - medium
     - ``make check``'s AOCV check also holds depth 16 (``epav aocv-check --beyond-fit``), both
       launching edges run and reported, the written derate against the edge with the larger
       3σ/mean as at the other depths, and the AOCV reports name the edge that sets each derate.
       Holding the written derate to each edge alone was tried first and dropped: the written
       derate bounds the larger edge by design, and on lpflow_clkbufkapwr_8 the two edges' 3σ/mean
       at depth 16 are 0.0341 and 0.0141, so a sound table stood 0.0200 from the smaller.
     - ``make check`` at commit 1896c9e held depth 16 on all six cells within 0.0008 of the
       direct derates (``reports/aocv-check.md``).
   * - 45
     - The spatial variance backed out of the table with late interpolated between distance
       points, as STA takes it, falls short of the model because late is the root of a variance
       linear in distance: by 0.25% at 1,750 um on synthetic draws near lpflow_clkinvkapwr_4,
       about the check's own spread where the draws explain the delay closely, so a sound table
       fell inside its bounds at only 346 of 400 seeds.
     - medium
     - The variance figure interpolates (late − 1)² between distance points, in which the model
       is linear; the derate figure keeps STA's interpolation of late. The bounds were not
       widened.
     - Tests ``interpolating_late_falls_short`` (the shortfall kept, 0.1 to 0.5%),
       ``table_variance_by_hand`` and ``sound_pairs_pass_at_their_rate`` (379 of 400 with the
       fix).
   * - 46
     - A path launched by the latch's enable: OpenSTA also reports the short paths from the
       enable and data ports that end on the latch's input pins. Each has its own bounding box,
       so the latch would stand on three paths of different distances, which the script refuses.
     - low
     - An instance takes a path's distance only where the path runs through one of its outputs
       (or the instance launches it); every instance on a path still counts in the path's box.
     - Test ``latch_placement_as_written``: the main paths at 300 um and the side paths at 0 on
       a latch netlist of the form ``epav path`` writes.
   * - 47
     - The latch at depth 3 and 750 um in ``make check`` at 121f6dd: its rising launch has the
       larger local ratio and its falling launch the larger process ratio, so the table's rise
       from distance 0 (63.2 ps²) held the two edges' local difference as well as the falling
       edge's spatial variance, which the check measured at 83.1 ps² (78.7 to 87.6), and the
       sound table missed.
     - high
     - The check reads from the product's process fit file which edge sets the derate at the
       point and at distance 0 and takes the product's local difference between them out of the
       table's figure, which it then holds to the spatial variance of the edge that sets the
       table at the point. The product's spread adds both local variance fits where the edges
       part, and the check's mean's spread enters the bounds. A composition of both edges'
       figures on the check's side with a pairs-bootstrap spread was tried first at f78ed1d:
       its bounds (23.0 to 75.4 ps²) held the halved copy, so the check failed for want of power.
     - Test ``parted_edges_pass_at_their_rate`` (399 of 400 seeds, the planted copies outside at
       400) and ``product_share_by_hand``. In ``make check`` at commit 1896c9e the latch
       passed at both points: at depth 3 and 750 um the table gave 81.26 ps² against 82.73
       (75.35 to 90.11) direct, and the copies 144.5 and 49.66 fell outside.
   * - 48
     - Latch constraint tables kept the kit's 3x3 grid, missing the arc bar between points by
       up to 15.1 ps.
     - high
     - Grids refined as the NLDM tables; ``epav constraint-check`` searches a third into each
       interval.
     - Fault constraint-kit-grid; CI runs the check.
   * - 49
     - Refined latch tables missed the bar along their outer grid lines, where cell centres
       passed.
     - high
     - Every edge midpoint is tested and splits its interval; the check searches the outer lines
       and listed points.
     - Tests ``edges_split_their_interval_and_a_lone_centre_both``; CI runs the check.
