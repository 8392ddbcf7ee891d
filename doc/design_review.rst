.. ---------------------------------------------------------------------------
.. design_review.rst : findings against the plan and what covers them
.. ---------------------------------------------------------------------------

=====================
Epav design review
=====================

1. Findings
===========

Rows 1 to 10 are the findings of the design review of the plan, and rows 11 to 15 are the
cases of a second reading of the plan and the specification. Rows 16 to 21 are kept for the
review of the Monte Carlo plan, and row 22 is a case met while building the latch constraints. Each finding below gives its failing case, its severity, the fix or the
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
     - ``.ci/run`` prints cpu-seconds per part and the 2-core figure. With the latch
       constraints, ``taskset -c 0,1 bash .ci/run`` on a clean clone at commit e554465 took
       1,134 cpu-s (697 of them characterisation, about 240 of those the constraints) and
       663 s wall. The Monte Carlo parts are not built yet.
   * - 2
     - Sigma gate at clkinvkapwr_4 cell_fall, slew 1.5 ns, load 0.78 pF (sigma 62 ps). A plain
       200-sample reference spreads by about 3 ps, and a reference sharing the product's code
       lets the planted faults pass.
     - high
     - The check takes its switch lines from section ``tt_mm`` and its estimator from its own
       code. Table points are raised from 50 to 200 samples where the spread exceeds 0.5 ps.
     - Not built yet (part:sigma).
   * - 3
     - The ten-stage path timed with the depth derates was missing, so no derate reached a
       timed path.
     - high
     - ``tcl/aocv.tcl`` derates each instance at depth 10 against ngspice mean plus and minus
       3 sigma over 200 samples.
     - Not built yet (part:timed-paths).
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
     - Test ``seeds_differ_by_every_part``. The printed ``delvto`` test comes with the
       factorial (part:factorial).
   * - 8
     - The switch-swap fault changes every Monte Carlo deck and reruns the whole budget.
     - medium
     - A fault's build remakes only the part it tests on one cell.
     - The enable-sense fault remakes lpflow_inputiso1p_1 alone
       (``tests/cases/fault_cells.toml``). The other faults come with their parts.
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
     - Not built yet (part:dies).
   * - 11
     - CI's ten-stage path mixes six cells, but CI makes sigma and derates for three. The
       other stages would be timed with derate 1 and sigma 0, and the gate would pass on a
       partly derated path.
     - high
     - CI's path is to be built from the cells of CI's Monte Carlo sample, the six-cell path
       runs outside CI, and a missing derate or sigma table is an error in both path scripts.
     - Not built yet. The rule stands in the part:timed-paths row of ``signoff/pending``.
   * - 12
     - The planned Monte Carlo work at 50 samples sums to about 7,400 cpu-s, 62 minutes at
       2 cores, before NLDM, signoff and the faults.
     - high
     - Each Monte Carlo part is to be budgeted by run count before it lands, with CI's share
       cut to fit 45 minutes at 2 cores and the full set left to ``make check``.
     - Not built yet. The rule stands in the part:sigma and part:dies rows. Without the Monte
       Carlo parts, ``taskset -c 0,1 bash .ci/run`` on a clean clone at commit bc669fb took
       695 cpu-s (452 of them NLDM) and 394 s wall.
   * - 13
     - The reference sigma of the unseen-point gate is undefined. A plain 200-sample sigma at
       62 ps spreads by 3.1 ps against a 1.5 ps gate, and a regression sharing the product's
       AGAUSS evaluation scales both sides alike.
     - high
     - The check is to use its own draw-regression estimator, each variable's sigma measured
       from many printed draws, with the plain sigma required to agree within its bootstrap
       interval.
     - Not built yet. The rule stands in the part:sigma row.
   * - 14
     - Grid points are added only where signoff's delay and slew check needs them, so a last
       interval where sigma interpolates 3% wrong passes that check and fails the 1.5 ps
       sigma gate.
     - high
     - The sigma tables are to add grid points where their own between-point check needs
       them, from runs at points other than the gate's, counted in the run budget.
     - Not built yet. The rule stands in the part:sigma row. The NLDM grids already grow by
       their own between-point check (``char::characterise``).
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
