# Epav

Epav characterises the sky130_fd_sc_hd lpflow cells in ngspice and writes Liberty that OpenSTA
and Yosys read. The kit ships these cells with no on-chip-variation data. Every number in the
written library comes from Epav's own ngspice runs on the kit's netlists and device models.
These netlists carry no layout parasitics (no junction areas and no wiring capacitance), so the
library describes the cells before layout: its delays, transitions and pin capacitances are
smaller than those of the laid-out cells, most at light loads, and its latch constraints differ
from theirs. The kit's shipped Liberty is read for its conventions and index grids, and its
tables serve only as a reference.

## 1. Set-up

Two commands set up a fresh machine and run the work.

| command | what it does |
|---|---|
| `make` | builds `epav`, characterises the cells of `cells/lpflow.toml` at the tt corner of `spec/limits.toml`, writes `build/lib/cells/CELL.lib`, adds the derates by depth and distance from local and process-only chains of each Monte Carlo cell (`build/report/aocv.md`), merges them into `build/lib/epav__tt_025C_1v80.lib`, and runs the factorial of global and local variation with its global-only cell against reference dies (`build/report/factorial.md`), the die study (`build/report/dies.md`) and the ring oscillator (`build/ring/ring.tsv`) |
| `make test` | the least-squares cross-check against numpy, cargo tests, the step rules, the second simulation of the latch constraints, the latch constraints between their grid points (`build/report/constraint-check.md`), the fresh device draws, the sigma check at unseen points, the AOCV check at depths 1, 3 and 6, the distance check at the unseen points of depth and distance (`build/report/distance-check.md`), the timed path (`build/report/paths.md`), the factorial, the die study, the ring, the variation report (`build/report/variation.md`), the OpenSTA read, the Yosys map, the pending-list check, the arc coverage and `signoff run signoff/epav.toml` |

`.ci/run` runs both on a clean clone with `MC=ci` and prints the cpu-seconds and wall seconds
of each part and `signoff/pending`. `make check` is the full proof: `make` and `make test` with
every Monte Carlo part on every cell of `cells/lpflow.toml`, the AOCV check at depth 16 besides,
and the six-cell path timed again with its cells at `[timed_paths] distance_um` from its launch
(`build/report/paths-far.md`).

The variable `MC` chooses the cells of the Monte Carlo parts (sigma tables, the Monte Carlo step
test, the sigma check, the chains of depth with their check, the distance check and the
factorial), and the table below gives which cells those are in each run. With `MC=ci` the die
study also runs only the first `[ci] dies` of its dies, the distance check holds only the
deepest of `[aocv] unseen_points` on the first of `[ci] cells`, and the timed path is CI's path
of the two cells in place of the six-cell path.

| run | `MC` | cells of the Monte Carlo parts |
|---|---|---|
| `make`, `make test`, `make check` | `all` (default) | all six cells of `cells/lpflow.toml` |
| `.ci/run` | `ci` | the cells of the list that the specification's `[ci] cells` names, now lpflow_clkinvkapwr_4 and lpflow_inputiso1p_1 |

`epav` reads `[ci] cells` from `spec/limits.toml` itself, so no second list is kept. In CI the
other four cells are written with their NLDM tables, pin capacitances and latch constraints and
no sigma tables or depth derates. The cargo test `sample_deck_of_each_cell_outside_ci` runs one Monte Carlo
sample deck of each of those four cells at the middle grid point of every arc, so a fault in
their sample decks still fails CI.

The tools below must be on the machine. `.ci/run` installs the Debian packages among them.

| tool | used for |
|---|---|
| Rust (cargo) | building `epav` |
| Python 3 with numpy | the least-squares cross-check (`tests/numpy_ols.py`) |
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | reading every written library and timing a POCV arrival (`tcl/read.sh`) |
| Yosys | mapping `tests/cases/iso_map.v` onto the merged library (`tcl/map.sh`) |
| `signoff` | the project's sign-off |
| sky130A in `$PDK_ROOT` | netlists, device models, the shipped Liberty and LEF |

## 2. Sign-off

The sign-off is the machine's `signoff` command, configured in `signoff/epav.toml`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands on `signoff/pending`, the list of unmet figures, and no release is cut while that
list holds a row.

`epav pending` holds that list to its rules. No row names an accuracy gate, and no row key
holds a wildcard, because every row must name what fails. Every arc that the last run missed
stands as `arc:CELL/RELATED->PIN/TIMING_TYPE` with its measured error, and every such row is a
current miss. A cell whose derates missed the rules on depth or distance stands as
`derate:CELL` with its values, and a cell that missed whole as `epav:liberty:CELL/tt/present`.

The specification names the whole next release: the ss and ff corners of sky130A and the typ
corner of the sg13g2 kit beside tt, each with its cells. Each part of it that is not built stands
on the list under its own key from the locked list, and `epav pending` reads the corners'
libraries in `build/lib` to tell which are built. A row must stand while its part is missing and
must go once the part is there, so the list names the whole release until the release is whole.
The table below gives the keys and what builds each.

| key | built when `build/lib` holds |
|---|---|
| `part:distance-aocv` | the tt library, every derate table of it indexed by depth and distance |
| `epav-corners:liberty:ss/present`, `epav-corners:liberty:ff/present` | `epav__ss_100C_1v60.lib`, `epav__ff_n40C_1v95.lib` |
| `part:ocv-ss`, `part:ocv-ff` | that library with sigma tables and derates |
| `kit:sg13g2` | `epav_sg13g2__typ_1p20V_25C.lib` |
| `part:ocv-sg13g2` | that library with sigma tables and derates |

Any other row must be a miss of the kinds above or a fault of the sign-off tool, whose reason
starts with `tool:`. The epav-corners rows are signoff's own keys for a corner left out of a
configuration, but signoff judges no configuration of ss and ff yet: with no corner library at
all, `signoff run` on one stops with "no [[corner]] has a lib", so those rows are held by
`epav pending` alone until the first corner library is written. The limits files of both new
configurations are kept and parsed, and a test holds their corners to the specification's.

## 3. Flow

Each cell is read from the kit's netlist. Its supplies are the ports named in the shipped
voltage map, and each signal pin's related power and ground pins are found through the devices
that connect it. The function of a combinational cell comes from operating points over every
input vector, and each arc's timing_sense and sensitising side states follow from it. A storage
cell is named in the cell list and confirmed by a simulated write-and-hold sequence.

A deck includes only the files of the model section that define the devices the cell uses. All
points of one cell sample run in one deck, each as its own transient after `alterparam` and
`reset`. The input is the library's driver waveform. A coarse pilot run on the kit grid sets
each point's step and stop time, and the measured run then takes its largest step as 2% of the
smaller of the input and output 20-80% times. Tables start on the kit grid and gain an index
point where a cell's centre, simulated, misses bilinear interpolation by more than 0.8 of
signoff's arc bar.

Pin capacitance is the charge drawn from the input source over a rising and then a falling
ramp at the middle slew of the kit grid, with the middle load on the output, divided by the
supply. Each integral runs until the cell has settled, so it holds the Miller charge of the
output edge, and rise and fall differ only by leakage.

A file of the include set that defines a device the deck uses is cut first (`kit::bins`). The
cut copy, under `build/models/bins/` and named by a hash of its text, holds every `.param` and
`.option` line of the file and of everything it includes, the subcircuits the deck's devices
name and any they instantiate, and of the binned model cards only those whose bin holds one of
the deck's geometries (the netlist's w and l at the models' own `.option scale`, bin edges
inclusive, w/nf too where a device has fingers). models_fet.spice keeps 3 of its 373 cards for
lpflow_clkinvkapwr_4, and the latch's corners/tt.spice keeps one special-FET bin and four
unbinned diode cards. A geometry that no bin holds fails the bench, and a deck never falls back
to the whole file. The check's decks take the same cut on their own switch lines. The test
`cut_bins_equal_whole_files` holds the delay and transition of every arc of the six cells at its
middle grid point, both edges, a depth-2 chain and a chain on a frozen die file to the same
decks on the whole files within 1e-9, and they printed the same values. With mismatch or process
on, a cut deck takes other draws under the same seed, because the kit's AGAUSS calls in the cards
that are left out no longer consume random numbers.

The table below gives the ngspice cpu-seconds of one deck of each kind on the whole and the cut
files, the mean of six runs of each on one pinned core at the code of commit 6f3d136.

| deck | transients | whole | cut |
|---|---|---|---|
| lpflow_clkinvkapwr_4 nominal arc deck, one slew row | 7 | 0.416 | 0.238 |
| lpflow_clkinvkapwr_4 sample deck, middle point | 2 | 0.096 | 0.031 |
| lpflow_clkinvkapwr_4 sample deck, whole kit grid | 98 | 1.374 | 1.291 |
| chain sample deck, depth 1, both edges | 2 | 0.279 | 0.162 |
| chain sample deck, depth 8, both edges | 2 | 0.979 | 0.697 |
| latch nominal arc deck | 7 | 0.653 | 0.473 |
| latch sample deck, middle point | 4 | 0.219 | 0.118 |
| latch sample deck, whole kit grid | 196 | 6.58 | 6.11 |

A nominal deck, which resets before each point, saves about 0.025 cpu-s a point, and a sample
deck, which moves from point to point by `alter`, saves 0.06 to 0.1 cpu-s once.

The decks are SPICE templates in `decks/`, and results are cached in `build/cache`, keyed by
deck text, included files and the ngspice version.

One function, `bench::models`, writes the model lines of every bench (nominal tables, sigma
tables, the factorial, the dies and the chains). It sets the section's two Monte Carlo switches
and includes the cell's include set. ngspice draws a `.param` that calls AGAUSS again wherever
the parameter is referenced, and the kit's model cards sit inside each device subcircuit, so
the kit's own FET parameter file gives every device its own process draw. Where the process
switch is on, the function therefore includes the drawn-once copy of that file in its place,
which `kit::process::draw_once` writes to `build/models/` when a bench is built. Each process
term of the copy is drawn once into a parameter of its own and referenced from there, so one
deck is one die. The function refuses the process switch over any file that is not exactly the
drawn-once copy of the kit's own, and a frozen die file with the process switch on, before any
deck is run. A frozen die file stands in for the kit's file with the process switch off.
Mismatch stays per device, as the kit defines it. The kit's resistor and capacitor parameter
files keep their own process terms per reference, because no device of the six cells reads
them.

## 4. Latch constraints

The isolation latch is transparent while SLEEP_B is high, so its data pin D gets `setup_falling`
and `hold_falling` against SLEEP_B, and SLEEP_B gets `min_pulse_width` for a high pulse. Each
table is indexed by the related pin's transition and then the constrained pin's.
`rise_constraint` is for D rising (for the pulse width, the high pulse) and `fall_constraint`
for D falling. A figure is the time between the two edges at the input thresholds, and Q
carries the smallest load of its delay grid.

Each table starts on the grid of the kit's own timing group and is refined. The centre of
every grid cell and the midpoint of every edge of the grid, on the outer grid lines and the inner
ones, are tested against the table's bilinear value there, with 0.8 of signoff's arc bar (the
larger of 5% and 2 ps) as the margin. On an edge the bilinear value is the straight line between
the edge's two grid points. The figures within that margin form a band, and a point's figure
lies in it exactly when the run at the top of the band passes and the run at its foot fails, so
two runs decide a point where a search takes sixteen. An edge midpoint that misses splits the
interval it lies in, and a centre that misses splits both of its cell's intervals where none of
the cell's four edges missed; every new grid point is searched, and the new centres and edge
midpoints are tested. A verdict stands while the grid points around its point stay. A pulse
width table has one axis, so its centres are its only points and a missed one splits its
interval. After three refinements a centre or edge midpoint that still misses is searched for
its error, and its timing group is left out and listed with that error. A pulse width is the
wider of the figures for Q rising and Q falling, so its centre passes when both edges pass at the
top and one fails at the foot.

Every figure is found by bisection over the offset between the two edges. Both ends are run
first, and then the bracket is halved 14 times. The figure written is the passing end of the
last bracket, which is 1/16384 of the range. In `.ci/run` at commit e554465 it was 0.05 to
0.06 ps wide at 10 ps slews and at most 0.72 ps with 1.5 ns on both pins. The rules are listed
in the table below.

| figure | search range | passes when |
|---|---|---|
| setup | minus the sum of both full ramps and the nominal D to Q delay, up to the same sum plus 0.5 ns | Q crosses its output threshold within `violation_delay_degrade_pct` of its delay at the relaxed end, and stores the new level |
| hold | as setup | Q moves less than `hold_glitch_pct` of the swing toward the new level |
| pulse width | from zero width up to the full ramp, the SLEEP_B to Q delay and 0.5 ns | as setup, from SLEEP_B's rising edge, for both levels of D |

The relaxed end must pass and the low end must fail. A range that does not bracket the
boundary, or a run whose Q does not start within 10% of its old rail, gives no figure, and the
whole timing group is then left out and listed as `arc:CELL/SLEEP_B->D/setup_falling` (or the
group's own key) on `signoff/pending`.

Each run stops 0.3 of a step past a whole number of steps after the last edge and its settling
time. Runs at refined points that stopped on a whole or a half step failed now and then with
"timestep too small" at the stop itself, after every measurement, and the same runs stopped 0.3
of a step past ran clean and gave the same figures.

A pulse narrower than its ramps is cut where the rising and falling ramps meet, so it does not
reach the rail. The kit's pulse widths at 0.5 and 1.5 ns equal the full ramp (0.833 and 2.5 ns),
while at 1.5 ns a pulse that peaks at 54% of the supply already wrote this latch in the same
run (0.178 ns written). The written figures are therefore far below the kit's at those slews.

The step is 5% of the smaller of the searched inputs' and Q's 20-80% times, where the tables
use 2%. `epav steprule` holds this by searching the middle point of every constraint table again
at the tables' step, and the written figure must lie within that search's last bracket. `epav confirm` runs the largest
figure of each written table again in a deck of its own, at the tables' 2% step and with Q's
crossing found by `meas when`. The cell must work at the figure and fail 30% short of it (a
negative figure is moved 30% of its size further below zero).

`epav constraint-check` holds every written constraint table between its grid points. On each
axis it takes a third of the way into the first and into the last interval of the kit's index
(0.1733 and 0.8333 ns on the kit's 0.01, 0.5 and 1.5 ns). It searches each table at the four
points those values give inside the table, at those values on each of the table's four outer
grid lines (SLEEP_B or D at 0.01 or 1.5 ns, eight points), and at the points that
`cells/between.toml` lists for the table; a pulse width has one row, searched at its two check
values. Every search has the tables' own range, halvings and pass rules. A third is never a grid
point or a point that halving an interval can reach. The
table's bilinear value there must lie within the larger of 5% of the searched figure and 2 ps,
signoff's arc bars. A timing group with a point that misses, or that gives no figure, is taken
out of the cell's library, the library is merged again, and the group must stand on
`signoff/pending` under its `arc:` key with the measured errors, which `make pending-check`
holds. A point without a figure also fails the command. The report is written to
`build/report/constraint-check.md` and the groups that missed to
`build/check/constraint-misses.txt`.

The table below gives each table of lpflow_inputisolatch_1 from `make check` at commit e9b1c45,
with the point of the check nearest its bar (SLEEP_B's transition, then D's) and where it lies.

| table | grid (kit) | centres tested | edge midpoints tested | worst check point | place | error | bar |
|---|---|---|---|---|---|---|---|
| setup_falling `rise_constraint` | 9 × 9 (3 × 3) | 92 | 200 | 0.01, 0.1733 ns | outer line | 1.12 ps | 2.63 ps |
| setup_falling `fall_constraint` | 7 × 3 (3 × 3) | 20 | 44 | 0.1733, 0.8333 ns | inside | 8.28 ps | 18.53 ps |
| hold_falling `rise_constraint` | 7 × 9 (3 × 3) | 68 | 152 | 0.8333, 1.5 ns | outer line | 2.85 ps | 5.32 ps |
| hold_falling `fall_constraint` | 6 × 6 (3 × 3) | 40 | 84 | 1.5, 0.8333 ns | outer line | 6.43 ps | 7.76 ps |
| min_pulse_width `rise_constraint` | 5 (3) | 6 | – | 0.8333 ns | inside | 3.06 ps | 9.00 ps |

All 56 points of the check lay within the bar, the worst at 0.83 of it, and the six listed
points at 0.10 of it or less on hold_falling and 0.31 or less on setup_falling. With the tables
written on the kit's grid alone (the planted fault constraint-kit-grid, run on the latch from the
ngspice cache of its run at e9b1c45), 28 of the 56 points missed, the worst 19.5 ps against
6.1 ps (setup_falling `fall_constraint` on the outer line D 0.01 ns at SLEEP_B 0.1733 ns). The
latch's constraint decks took 1,001 ngspice cpu-seconds in CI's `epav char` at commit e9b1c45,
322 of them in the band tests, and the check took 186. `samples/epav_lpflow_inputisolatch_1.lib`
is the latch as written by that `make check`.

## 5. Arc coverage

`epav coverage` reads every timing group of the listed cells from the kit's library (pin,
related_pin, timing_type and timing_sense). Each must be written with the same pin, related pin
and timing type, or stand on `signoff/pending` under `arc:CELL/RELATED->PIN/TIMING_TYPE` with
its measured error, or belong to a cell that stands there whole. Anything else fails. The
findings (sense agreement, the median NLDM error against the kit's table, and each constraint
point against the kit's) are written to `build/report/proof.md`, and a copy is kept in
`reports/proof.md`. They are reported, not required to be zero.

## 6. POCV sigma tables

Each Monte Carlo cell gets `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`,
`ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` in every timing group, with
`sigma_type : "early_and_late"`. They carry local variation only: the sample decks set
MC_MM_SWITCH=1 and MC_PR_SWITCH=0 over section `tt`. One deck holds every arc, point and
output edge of one sample, and moves from point to point by `alter` on the input sources and
the load capacitor, without `reset`, so the sample's mismatch draws hold over all its points.
Its `.option seed` is the specification's `table_seed` hashed with the study, the cell and the
sample. Before its first transient the deck prints every device's mismatch variable: `delvto`
of the continuous FETs, and `vth0`, `toxe` and `voff` of the latch's special FET. A deck of the
same sample printed again must give the same draws, and draws that all sit at their nominal
value while mismatch is on are an error.

The largest step of a sample is 0.05 of the output 20-80% time, taken from the nominal
tables, never more than 20 ps and never more than the input 20-80% time. The input crossing
needs no finer step, because ngspice places a time point at each breakpoint of the driver
waveform and the crossing lies on a straight segment. A step longer than the input edge itself
did leave a step error that the draws explain: 0.27 ps in the cell_rise of lpflow_isobufsrc_2 at
slew 0.01 ns and load 0.143 pF with a 20 ps step, and 0.025 ps at 10 ps. The stop time is 1.3 times the nominal delay plus output 20-80% time past
the input ramp.

`epav steprule` holds this step to a reference step on the table's own samples and draws. The
reference is the nominal table step (0.02 of the smaller of the input and output times), but
never more than a quarter of the sample step, because where both times are slow the table step
is the coarser one (34 ps against 20 ps at slew 1.5 ns into the latch's largest load). There the
difference against the table step kept a residual deviation of 0.71 to 0.76 ps at sample
steps of 20, 10 and 5 ps, and 0.12 ps against a 5 ps reference. It runs four points of every arc (first,
middle and last of the kit grid, and the first slew at the last load), both output edges, and
takes the sample-step values from the table's first decks, which come from the cache. Two
figures of each delay and transition sigma are held within a tenth of the specification's
`error_ps`, and both must pass.

| figure | how it is found |
|---|---|
| change of sigma | the sigma estimator's result at the sample step less its result at the table step, same samples and side state |
| draw-explained difference | the per-sample difference of the two steps fitted on the standardised draws, as the sigma is, and taken as the root of the summed squared slopes less their bias (the residual variance times the trace of the slope block) |

The residual deviation and the plain deviation of the difference are printed beside them. They
are step jitter, uncorrelated with the draws, which moves a sigma only by about its square over
twice the sigma, so they are reported and not held. A sample missing at either step, or draws
that differ between the two decks of one sample, fail the test. The worst figure goes to
`build/char/sigma/step.txt`, where the sigma check's error budget reads it.

Each draw is standardised by its device sigma, which `kit` takes from the kit's own expression
for the printed variable. The model files are copied with every AGAUSS call set to a parameter,
and ngspice evaluates the whole expression with that parameter at 1 and at 0. Devices of one
model, geometry and nets (the fingers of one transistor) are summed into one regressor. The
sigma of a figure is a least-squares fit on those regressors: the sum of the squared
coefficients of unit-variance regressors plus the residual variance, less the residual
variance times the trace of the slope block of the inverse normal matrix. A regressor that does
not vary is left out, and fewer than three samples a regressor is an error. Each figure is
reported with the plain sample sigma, the analytic (delta-method) spread and the pairs-bootstrap
spreads of both, in `build/char/sigma/CELL.tsv`.

A point first takes the specification's `table_samples`, or three samples a regressor where
that is more (66 for the latch, whose 22 regressors are its 13 continuous FETs and three
variables of each of its three special FETs). These first samples are shared: every point of
a cell runs them with the same seeds and draws. Where the analytic spread of a point's delay or
transition sigma exceeds `raise_spread_ps`, the point takes the count at which that spread is
predicted to meet the bar. The spread scales with one over the root of the residual degrees of
freedom, so the count is the regressors plus one plus the residual degrees of freedom times the
squared ratio of the spread to the bar, rounded up to a multiple of ten and capped at
`raised_samples`. A point still over the bar at that count takes `raised_samples`. The written
sigma uses every sample its point took.

The rise tables and the fall tables of an arc each carry their own grid, which starts as the
kit grid. Refinement is decided on the shared first samples only, so that the sampling error
common to a centre and its corners cancels. A cell of the grid whose largest corner sigma
exceeds 1.2 ps has its centre run. Where the centre misses bilinear interpolation (the mean of
its corners) by more than `refine_ps` in delay or transition sigma, two edge midpoints are run:
half way along the slew edge at the cell's larger load, and half way along the load edge at its
larger slew. The grid gains each axis whose midpoint misses linear interpolation along its edge
by more than half of `refine_ps`, and both axes where neither does. The grid is refined for one
round, a count chosen for the CI budget.

The far edges were chosen from the 250 cells that the earlier rule refined in both axes in
`make check` at commit 743b9df, whose grids hold all four edge midpoints of each. The table
below gives the root mean square of each edge's miss over those cells, in ps, with the error
left when the centre's miss is taken as the sum of one slew edge's and one load edge's.

| figure | slew edge, smaller load | slew edge, larger load | load edge, smaller slew | load edge, larger slew | centre less the far edges | centre less the near edges |
|---|---|---|---|---|---|---|
| delay sigma | 0.278 | 0.304 | 0.200 | 0.409 | 0.180 | 0.227 |
| transition sigma | 0.203 | 0.248 | 0.234 | 0.340 | 0.151 | 0.146 |

The noise of these decisions was measured in `make check` at commit 1896c9e
(`reports/check.md`, section 5), which passes `--noise` and `--noise-seed 3` to `epav check`;
CI does not run it. Every centre of lpflow_clkinvkapwr_4 judged on table seed 1, 58 in all, ran
again on seed 3 with its corners at their written counts and its two edge midpoints. The table
below gives the centre misses on the two seeds and the spread of one seed's centre less
bilinear interpolation, from the root mean square of its change between the seeds over root
two. The rule before shared draws takes each point on all its samples (a centre at the count
that raising would give it).

| rule | misses on both seeds | seed 1 only | seed 3 only | spread, delay sigma | spread, transition sigma |
|---|---|---|---|---|---|
| each point on all its samples | 13 | 2 | 6 | 0.157 ps | 0.188 ps |
| shared first samples | 15 | 2 | 1 | 0.021 ps | 0.027 ps |

On the shared samples, 13 of the 15 centres that missed on both seeds added the same axes on
both. At commit f6d777c the same run gave 16, 3 and 0 with spreads of 0.091 and
0.077 ps before shared draws, and 16, 0 and 0 with 0.014 and 0.017 ps after.

`epav char` writes every judged centre, with its miss, its midpoints' misses and the axes it
added, to `build/char/sigma/CELL.centres.tsv`. It counts per cell, arc and edge the raised
points by their count, the judged and missed centres, the axes added and the cells of the final
grid that would still ask for a centre (left unjudged after the one round) in
`build/report/sigma.md`. The sigma check at unseen points judges the result. A negative or
non-finite sigma fails the write, and an arc whose samples fail is left out of the library and
named in `build/char/misses.txt`.

## 7. OpenSTA read

`tcl/read.sh` reads each library in a fresh OpenSTA with `sta::set_pocv_mode normal` set before
`read_liberty`, because switching POCV on after timing crashed OpenSTA 3.1.0. A Warning or Error
line fails the read. Where lpflow_clkinvkapwr_4 carries all four `ocv_sigma_*` tables, the
three-stage chain `tests/cases/pocv_chain.v` is timed from a 0.05 ns input ramp into 0.02 pF,
and the arrival at its output is printed for both edges as mean, sigma and the late arrival at
OpenSTA's quantile (3 by default). The merged library, given first, must report this arrival
with a sigma above zero. A per-cell library without sigma tables is read and says in one line
that it reports no arrival.

`tests/cases/pocv_clkinvkapwr_4.lib` is the written lpflow_clkinvkapwr_4 with made-up sigma
tables of 5% of each NLDM value (of its size, for the one negative cell_fall), read by
`make read` beside the written libraries. Its rise arrival is 0.1111090 ns with a sigma of
0.0032434 ns, which is 5% of the three stage delays (0.0407044, 0.0291797 and 0.0412249 ns)
added in quadrature, and doubling every sigma table doubles the sigma and leaves the mean
unchanged.

## 8. Sigma check at unseen points

`epav check` holds every written sigma table to a Monte Carlo run of its own. For each arc and
output edge it takes four points that no table run uses, one third of the way into the inner
interval (the one starting at index (n-2)/2 of the sigma table's own index) or into the last
interval of each axis. A third is never a table point, a cell centre or a point that
refinement could add, because refinement only halves intervals. Each cell sample is one deck
with every side state of every point, framed by `alter`, with the kit's mismatch section
(`tt_mm`) written as it stands, `check_seed` and `check_samples` from the specification, and a
step of 0.05 of the smaller of the input and output 20-80% times taken from the written
nominal tables. The deck prints every device's mismatch draw before its first transient.

The reference sigma is a least-squares fit of each figure on the draws, standardised by the
device sigmas of a committed table (`tests/cases/device_draws.toml`) and summed over the fingers
of one transistor. The variance is the sum of the squared slopes, less the residual variance
times the trace of the slope block of the inverse normal matrix, plus the residual variance.
A figure passes when it lies within the specification's `error_ps` of the table interpolated
at the point, and when the regression sigma lies inside the percentile bootstrap interval of
the plain sample sigma at a family-wise 95% over every checked figure. A missing table, a
failed point or deck, or an undecided fit fails its arc. The report is written to
`build/report/check.md`, with the error budget at the worst figure, and the arcs that miss to
`build/check/misses.txt`. Each arc that misses is taken out of its cell's library, the
library is merged again, and `make sigma-check` fails, because the check is an accuracy gate
and never stands on `signoff/pending`. The budget reads the tables' spreads from
`build/char/sigma/CELL.tsv` and the step figure from `build/char/sigma/step.txt`.

The device sigmas come from printed draws, not from the kit's expressions. `epav draws` runs
decks of 250 instances of one geometry with nothing but the draws printed, and writes their
count, mean, sample deviation and its standard error. The committed table holds 200,000 draws
a geometry (0.16% standard error), made with seed 20261222 in 6,137 cpu-seconds. The table
below gives its figures.

| geometry (um) | variable | sigma | standard error |
|---|---|---|---|
| nfet_01v8 w 0.42 l 0.15 | delvto | 55.62 mV | 0.088 mV |
| nfet_01v8 w 0.65 l 0.15 | delvto | 32.27 mV | 0.051 mV |
| pfet_01v8_hvt w 0.42 l 0.15 | delvto | 21.90 mV | 0.035 mV |
| pfet_01v8_hvt w 0.55 l 0.15 | delvto | 19.16 mV | 0.030 mV |
| pfet_01v8_hvt w 0.64 l 0.15 | delvto | 17.76 mV | 0.028 mV |
| pfet_01v8_hvt w 1 l 0.15 | delvto | 14.21 mV | 0.022 mV |
| special_nfet_01v8 w 0.36 l 0.15 | vth0 | 14.41 mV | 0.023 mV |
| special_nfet_01v8 w 0.36 l 0.15 | toxe | 0.0615 nm | 0.0001 nm |
| special_nfet_01v8 w 0.36 l 0.15 | voff | 30.25 mV | 0.048 mV |

`epav draws --verify tests/cases/device_draws.toml --count 2000 --seed M` draws afresh with
another seed and fails unless every fresh sigma lies within four standard errors (both
combined) of the table's. The same command then holds the table to the device sigmas of the
kit's expressions, the route the sigma tables use, within the specification's
`device_sigma_pct`, and fails where any geometry differs by more.

## 9. Least-squares cross-check

`tests/numpy_ols.py` makes four synthetic designs with known coefficients and normal noise of
a stated sigma, all drawn from one fixed seed, and fits each with numpy. The estimates come from
`numpy.linalg.lstsq`. Each standard error is the root of the residual variance times a diagonal
element of the inverse normal matrix, summed from the singular value decomposition so that the
condition number is not squared. `epav numpy` reads the written text, refits every design with
Epav's own least squares and compares each estimate, standard error, t ratio and R² with numpy's
by relative difference. Every figure must lie within `[regression] relative_error` of
`spec/limits.toml` (1e-9), and every known coefficient within four standard errors of its
estimate. A line out of place, a garbled number or a design without rows fails the check.
`make numpy` runs both steps, and `make test` runs it first.

The table below gives the designs and the worst relative difference of each in CI's
`make numpy` at commit efbeec3, with Debian's numpy 2.2.4.

| design | regressors | observations | noise sigma | condition number of X | worst relative difference |
|---|---|---|---|---|---|
| line | one, uniform over 0 to 10 | 40 | 0.5 | 10.2 | 1.2e-15 (t ratio of the intercept) |
| factorial | G, L and their interaction coded ±1, 10 replicates a cell | 40 | 0.4 | 1 | 3.0e-15 (estimate of the interaction) |
| continuous | three, of unequal scales and centres | 60 | 0.3 | 139 | 1.3e-14 (t ratio of the intercept) |
| collinear | two, the second the first plus 0.001 of a unit normal draw | 50 | 0.005 | 1728 | 1.6e-13 (estimate of the second) |

The worst difference over all designs is 1.6e-13, more than three orders of magnitude inside
the bound. With numpy 2.4.6 the same designs gave a worst of 4.6e-13 at commit c73a633.

## 10. Factorial of global and local variation

Global variation (G, the kit's MC_PR_SWITCH) and local variation (L, MC_MM_SWITCH) are the two
factors of a replicated full 2² design, coded -1 for a switch at 0 and +1 at 1, after the
ring-oscillator study (Analysis of Variation Sources in Ring Oscillator Layouts, sections II
and III). Each design cell holds the specification's `[study] replicates`, and each replicate is
one sample deck whose `.option seed` hashes `table_seed` with the study, the design cell, the
cell and the replicate. The decks are those of the sigma tables (section 6), with both output
edges of every arc at its reference point, the kit grid point nearest slew 0.12 ns at the fourth
load. The side state is the slowest with both switches off. A G+ deck reads the drawn-once copy
of the FET parameter file (section 3), so each replicate is one die.

Each figure (cell_rise, cell_fall, rise_transition and fall_transition of every arc) is fitted
twice by ordinary least squares on Intercept, G, L and GxL. The first response is the value,
whose terms are location effects. The second is the squared deviation from the nominal value,
the value with both switches off, which every G-L- replicate must give exactly. There
b_G = sigma_G²/2 and b_L = sigma_L²/2, the variance with both switches on is
Intercept + G + L + GxL, and b_GL tests that the two variances add. The report gives each fit in
the form of the study's Table II, with the study's published figures quoted beside it, not
recomputed.

The fitted sigma_G spreads widely where local variation dominates, so the global draw is held
at the global-only design cell (G+L-) instead. Its replicates are held to reference dies at the
same points. A reference die is drawn by a deck of its own (`decks/process.sp`) that reads the
kit's own FET parameter file with the process switch on and prints each process term once, so
each term is drawn once there. The printed values are frozen into a parameter file of the die
under `build/reference/`, and the cell runs on that file with both switches off. The draw never
passes through the drawn-once copy that it checks. The specification's `check_samples` dies are
drawn, each on a seed that hashes `check_seed` with the die, and every cell takes the same dies.
The variance of the 50 G+L- replicates over that of the reference dies must lie inside the
two-sided F bounds on 49 and 199 degrees of freedom at a family-wise 95%, Bonferroni over every
figure compared in the run. A reference die whose draw or run fails, or whose frozen file is
missing or garbled, fails the command by name. With `MC=ci` the study cell alone
(lpflow_clkinvkapwr_4, both edges of its one arc, delay and transition) is held, and otherwise
every figure of every cell.

The split is also cross-checked on the study cell (`[study] die_cell`). Its sigma_L² is held to
the POCV table's sigma² at the same point, within the normal quantile of a family-wise 95% times
the combined standard error of the two, and the G-L- value to the nominal table within 0.2%,
because the two runs differ only in their time step. `make factorial` runs it on the cells that
`MC` chooses and writes `build/report/factorial.md` and a short copy with the fits of the study
cell alone, which is committed as `reports/factorial.md`. Its section 4 sets each sigma_G and
sigma_L beside the figure of the run before one die a deck, read from
`reports/factorial-per-device.md` (`epav factorial --monte-carlo all` at commit f1d1bd0, kept
as it was written). A failed cross-check, F test or fit fails the command.

The table below gives lpflow_clkinvkapwr_4 at its reference point (slew 0.122474 ns, load
0.0198068 pF) from `make check` at commit 1896c9e in an empty build folder (run seed 1, 50
replicates, 200 reference dies on seed 2; `reports/factorial.md`), with the figures before one die
a deck from commit f1d1bd0. Sigma is in ps with its 95% interval.

| table | sigma_G before | sigma_G | sigma_L | sigma both | G+L- variance over the reference dies' |
|---|---|---|---|---|---|
| cell_rise | 0.434 (0.225 to 0.571) | 1.273 (1.054 to 1.459) | 0.706 (0.000 to 1.003) | 1.455 (1.269 to 1.621) | 1.518 / 1.607 = 0.944 |
| rise_transition | 0.288 (0.238 to 0.330) | 0.616 (0.497 to 0.715) | 0.100 (0.000 to 0.377) | 0.624 (0.507 to 0.722) | 0.356 / 0.557 = 0.639 |
| cell_fall | 0.887 (0.000 to 2.074) | variance below zero (−4.031 to 2.705 ps²) | 3.441 (2.911 to 3.900) | 3.343 (2.794 to 3.814) | 1.249 / 1.123 = 1.112 |
| fall_transition | 0.295 (0.214 to 0.358) | 0.460 (0.343 to 0.553) | 0.356 (0.182 to 0.470) | 0.582 (0.495 to 0.658) | 0.213 / 0.209 = 1.021 |

All 40 F tests of that run passed, each ratio inside 0.447 to 1.965 (Bonferroni over 40). The
ratios ran from 0.639 to 1.768. Over the 32 figures whose sigma_G is above zero in both runs,
sigma_G grew by a factor of 0.65 to 2.93, 1.53 at the median, because per-device draws partly
cancel over the devices of a cell. At cell_fall the fitted sigma_G² fell below zero, since its
spread there is larger than the change, while the G+L- cell's mean square deviation from
nominal rose from 0.337 ± 0.065 ps² to 1.227 ± 0.278 ps². At commit c87dd61 the same run gave
the same G+L- figures and F ratios and a sigma_G of 0.812 (0.000 to 1.952) ps at cell_fall; the
figures that the mismatch decks enter moved between the two runs. The reference dies took 132.8
ngspice cpu-seconds over the six cells in the run at 1896c9e.

The test `reference_dies_catch_doubled_and_per_device_draws` holds the comparison on 50
reference dies of lpflow_clkinvkapwr_4 with both edges' delay. The sound G+L- replicates gave
ratios of 1.09 and 1.22 inside 0.52 to 1.91, the process switch at 2 (the global sigma doubled)
3.94 and 5.09, and the kit's own file (per-device draws) 0.20 and 0.31, so both planted cases
fail on a value. The test `factorial_decks_draw_one_die` prints the effective channel length of
two NMOS fingers of one geometry: equal in a G+L- and a G+L+ deck, apart from the nominal, and
different when the same deck under the same seed reads the kit's own file.

## 11. Pooled versus individual dies

The die study repeats the ring-oscillator study's comparison of a pooled fit with the fits of
individual chips (Analysis of Variation Sources in Ring Oscillator Layouts, section III.D and
figures 7 and 8) on chains of `[study] die_cell`, lpflow_clkinvkapwr_4. A chain of depth N
holds N counted copies of the cell through its data arc (A to Y), driven through one uncounted
copy from a ramp of the kit grid's middle slew (0.122474 ns) and loaded by one uncounted copy.
Side inputs, where a cell has them, sit at the levels of the arc's first side state. The path
delay runs from the first counted input to the last output at the library's delay thresholds,
with a rising edge at the first counted input. Each depth of `[aocv] fit_depths` (1, 2, 4 and
8) is a deck of its own (`decks/chain.sp`), whose step and stop come from a coarse nominal
pilot run of that depth. The test `chain_step_rule` holds the nominal delay at that step to a
run at a 0.1 ps step within the larger of 0.1 ps and 0.2%, and the two were 0.004 ps apart at
depth 1 and 0.033 ps at depth 8. ngspice parses the models once for each circuit, so four
circuits in one deck would cost what four decks cost. In one-off decks of one sample outside
the templates, the four chains in one transient took 1.52 cpu-s and the four depths in decks of
their own 1.60 cpu-s. The AOCV chains reuse this bench.

A die is one global draw, made by ngspice with MC_PR_SWITCH=1 and MC_MM_SWITCH=0 on the die's
own seed. ngspice draws a `.param` that calls AGAUSS again wherever the parameter is
referenced, and the kit's model cards sit inside each device subcircuit, so the kit's own FET
parameter file gives every device its own process draw. In a one-off depth-8 chain deck outside
the templates, run while the study was built (seed 12345), the falling-output stage delays
agreed within 0.002% at nominal and spread by 0.6% with the kit's file and MC_PR_SWITCH=1. The
die draw therefore runs with the process switch on, so the include function of section 3 gives
it the drawn-once copy of that file, and the test `kit_redraws_each_reference` holds both
behaviours on a chain deck. The
values printed by the draw run are frozen into the die's parameter file under `build/dies/`,
which is the kit's FET parameter file with each process term replaced by its value. Every local
sample deck includes that file with MC_MM_SWITCH=1 and prints the process values again, which
must equal the die's. A die whose frozen file with mismatch off does not reproduce the draw
run's depth-8 delay within 1e-6, or whose parameter file is garbled, fails the study.

Each die runs `[study] local_samples` (50) samples at every depth, each deck on a seed that
hashes the table seed with the study, the die, the depth, the cell and the sample. `make dies`
runs the first `[ci] dies` (3) dies where `MC=ci` and all `[study] dies` (17) otherwise, on the
same seeds, so CI's dies are the first three of `make check`'s. A failed or missing sample
fails the study. The delays are fitted against depth by the stats module's least squares, per
die and pooled, with 95% intervals, and the report gives four figures:

1. the per-die slope intervals that the pooled interval holds whole, the study's count (16 of
   17 in the study);
2. the per-die slope intervals that hold the pooled slope;
3. the F test of the die×depth interaction, a slope a die against one slope, each with an
   intercept a die;
4. the between-die slope variance, the die slopes' variance less the variance a die's own
   samples give its slope, with the 95% interval that inverts the F ratio of the two.

Every interval includes its ends. The report (`build/report/dies.md`) also draws the delay
against depth with each die's line and the pooled line, and the slope and intercept intervals
after the study's figures 7 and 8, as SVG files drawn with the plotters crate. The first die's
delays are written as rows for `tests/numpy_ols.py`, and `epav numpy` holds its intercept,
slope, standard errors, t ratios, R² and interval ends to numpy's within `[regression]
relative_error`.

The table below gives the four figures from `make check` at commit f1d1bd0 (17 dies, 50
samples, table seed 1), beside the study's. `epav dies --dies all` at commit 2a53266 in an
empty build folder gave the same figures with 1,512 ngspice cpu-seconds (258 s on six cores).
`make check` at commit c87dd61 in an empty build folder, where the drawn-once copy comes from
the include function of section 3, gave them again with 1,576 ngspice cpu-seconds, and its short
report and plots are committed as `reports/dies.md`. CI's first three dies gave the same fits
for dies 1 to 3.

| figure | 17 dies | 3 dies (CI) | the study |
|---|---|---|---|
| per-die slope intervals inside the pooled interval | 0 of 17 | 0 of 3 | 16 of 17 |
| per-die slope intervals that hold the pooled slope | 4 of 17 | 0 of 3 | not given |
| die×depth interaction | F = 84.0 on 16 and 3,366 degrees of freedom, Prob>F <.0001 | F = 57.6 on 2 and 594, Prob>F <.0001 | not given |
| between-die slope variance, ps² | 0.241 (0.132 to 0.562) | 0.161 (0.041 to 6.48) | not given |

The pooled slope is 28.35 ps a stage (28.31 to 28.39), and the dies' slopes run from 27.40 to
29.09 ps with intervals about ±0.1 ps wide. The between-die standard deviation of the slope,
0.49 ps a stage (1.7% of the slope), is about nine times a die's own slope standard error
(0.054 ps). Global variation thus moves every stage of a die together, which a POCV sigma added
in quadrature along a path cannot carry, and the sigma tables keep local variation only. The
count of 0 of 17 against the study's 16 of 17 follows from the pooled interval (±0.04 ps) being
narrower than any die's (about ±0.1 ps), as row 10 of the Epav design review foresaw. The
within-die spread grows from 1.27 ps at depth 1 to 2.75 ps at depth 8, so the lines' residuals
are not of one variance. The fits are ordinary least squares, as the study's were.

## 12. AOCV depth derates

Every Monte Carlo cell carries early and late derates indexed by path depth, from chains of
the cell at the depths of `[aocv] fit_depths` (1, 2, 4 and 8). `epav aocv` runs them on the
chain bench of section 11, through the cell's data arc with its side inputs at their
sensitising levels. The data arc is the cell's only combinational arc, the arc from the pin
that the cell list names with `chain` (A of lpflow_inputiso1p_1, lpflow_inputiso0n_1 and
lpflow_isobufsrc_2), or a latch's D to Q arc with the enable held open. Both launching edges
run under local variation only, with the switches of the sigma tables. Both edges of one depth
and sample share a deck, on a seed that hashes the table seed with the study (`aocv`), the
depth, the cell and the sample. Each edge is a transient in its own window, and the ramp moves
to the second edge by `alter` with no `reset`, so both edges see the sample's draws. Loading
the models takes about 0.27 cpu-s of a deck, as much as a whole depth-1 transient, so the pair
costs one load where two decks cost two. The test `two_edges_share_one_deck` holds the second
transient's delay and transition to a deck of its own within 1e-15 s. A failed sample fails
the cell.

Each chain's sigma is the regression of section 6 on its printed draws. A regressor is one
finger group's variable summed over the stages whose input switches the same way, with the
number of draws summed as its population variance. An inverting cell thus has twice the
regressors of one stage from depth 2 on (4 for lpflow_clkinvkapwr_4), and a buffer as many as
one stage (6 for lpflow_inputiso1p_1, 22 for the latch). A cell takes `raised_samples` where its
chain with most regressors would have fewer than three samples a regressor, so the latch's
chains take 200 samples and the others 50. The log prints every chain's regressor count.

The mean and the variance of each launching edge are fitted against depth by weighted least
squares, mean = m0 + N·m1 with weights n/σ² and variance = v0 + N·v1 with weights one over
(2σ·s)², where s is the delta-method spread of the chain's sigma. At each depth of the table
(1 to 16, 24 and 32) the ratio 3·sqrt(variance)/mean is taken from the edge with the larger
one, and the late derate is 1 plus that ratio and the early derate 1 less it. The spread of
both comes from the standard errors of the two fits. A variance at or below zero gives no ratio,
and the write then fails, because no derate is clamped.

The derates are written into the cell's own library, as the fragment below shows. OpenSTA
3.1.0 reads them with no warning, and signoff's `liberty` check passes on them. `epav merge`
joins the `ocv_table_template` groups of the per-cell libraries as it joins their delay
templates. `samples/epav_lpflow_clkinvkapwr_4.lib` is one written cell with its derates,
made by `make sample` from the run that its first line names.

```
cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_4") {
    area : 8.7584;
    ocv_derate ("epav_lpflow_clkinvkapwr_4") {
        ocv_derate_factors ("aocv_depth_distance_18x6") {
            rf_type : "rise_and_fall";
            derate_type : "early";
            path_type : "clock_and_data";
            values("0.8732..., 0.8720..., ...", \
                   "0.9184..., 0.9163..., ...", ...);
        }
        ocv_derate_factors ("aocv_depth_distance_18x6") { ... derate_type : "late"; ... }
    }
    ocv_derate_group : "epav_lpflow_clkinvkapwr_4";
```

The template `aocv_depth_distance_18x6` and the distance column are those of section 13; a
row of the table is one depth, and its first column, at distance 0, is the depth derate.

The rules on derates run before the write and again on the merged library (`epav coverage`).
A late derate below 1, an early one above 1, or one that is not finite fails, because the fit
cannot produce it and only a fault can. A late derate that rises with depth, or an early one
that falls, makes the cell's table a miss. Its derates are then left out of the library, and
the cell stands on `signoff/pending` as `derate:CELL` with the values that broke the rule.

`epav aocv-check` holds the written derates at depth 1 and at the unseen depths of `[aocv]
unseen_depths` (3 and 6), which the fit never sees, to direct chain runs. Each chain takes
`[aocv] check_samples` (100) samples on the check seed with the kit's `tt_mm` switch lines as
they stand, both edges in one deck as above, and depth 1 runs on seeds of its own (study
`aocv-check-one`). Its sigma is the
check's own regression of section 8, on draws printed through the check's own device vectors
and standardised by the committed device sigmas, summed per finger group and switching
direction over the stages. The check reads the derates back from each cell's written library
with its own reader and takes the larger 3σ/mean of the two edges. A depth passes when the
late and the early derate both lie within `[aocv] error` (0.02) of the direct ones, and every
error is printed beside the bar. A cell that misses loses its derates from its library, which
is merged again, and `make aocv-check` fails, because the check is an accuracy gate. Depth 1
is held because a flat derate, as one die a sample gives, lies within 0.02 of the local figures
at depths 3 and 6 (row 31 of the Epav design review).

The table below gives the derates at distance 0 and the check of `make check` at commit 1896c9e
(table seed 1, check seed 2), with the check's error at depths 1, 3, 6 and 16, the larger of late
and early. Every late derate fell and every early one rose with depth, and no cell missed. The
chains, local and process-only, took 2,915 ngspice cpu-seconds and the check at four depths 5,004
(`reports/aocv.md` and `reports/aocv-check.md`).

| cell | late at 1, 2, 4, 8, 16 | early at 1, 2, 4, 8, 16 | spread at 1 | check error at 1, 3, 6, 16 |
|---|---|---|---|---|
| lpflow_inputiso1p_1 | 1.1598, 1.1098, 1.0765, 1.0537, 1.0378 | 0.8402, 0.8902, 0.9235, 0.9463, 0.9622 | 0.0025 | 0.0007, 0.0001, 0.0005, 0.0003 |
| lpflow_inputiso0n_1 | 1.1467, 1.1017, 1.0712, 1.0501, 1.0353 | 0.8533, 0.8983, 0.9288, 0.9499, 0.9647 | 0.0025 | 0.0064, 0.0002, 0.0003, 0.0008 |
| lpflow_isobufsrc_2 | 1.1613, 1.1128, 1.0793, 1.0559, 1.0395 | 0.8387, 0.8872, 0.9207, 0.9441, 0.9605 | 0.0023 | 0.0016, 0.0010, 0.0001, 0.0001 |
| lpflow_clkinvkapwr_4 | 1.1267, 1.0816, 1.0545, 1.0373, 1.0259 | 0.8733, 0.9184, 0.9455, 0.9627, 0.9741 | 0.0012 | 0.0011, 0.0035, 0.0016, 0.0006 |
| lpflow_clkbufkapwr_8 | 1.1314, 1.0947, 1.0676, 1.0480, 1.0340 | 0.8686, 0.9053, 0.9324, 0.9520, 0.9660 | 0.0013 | 0.0011, 0.0008, 0.0001, 0.0001 |
| lpflow_inputisolatch_1 | 1.1172, 1.0821, 1.0578, 1.0408, 1.0288 | 0.8828, 0.9179, 0.9422, 0.9592, 0.9712 | 0.0008 | 0.0005, 0.0007, 0.0007, 0.0002 |

The larger 3σ/mean came from the rising launch at every depth shown and every checked depth
of every cell. The plan's figures for lpflow_clkinvkapwr_4 (0.123, 0.070 and 0.050 at depths 1, 3
and 6) compare with 0.1279, 0.0676 and 0.0452 from its direct chains here.

`tcl/aocv.tcl` applies the derates in OpenSTA, which reads `ocv_derate` but applies none of it.
Sourced with `EPAV_AOCV_LIBS`, `EPAV_AOCV_NETLIST`, `EPAV_AOCV_TOP`, `EPAV_AOCV_DEPTH` and
`EPAV_AOCV_PLACEMENT` set, it reads each instance's derates at that depth and at its path's
distance (section 13) from the written libraries, linear between index points, and sets them
with `set_timing_derate -cell_delay -late` and `-early` on that instance. A cell without
`ocv_derate_group`, a group or factor that is not there, a template not indexed by
`path_depth`, a depth outside the index or a garbled values list stops it with an `Error:`
line. On the four-stage chain `tests/cases/aocv_chain.v` with made-up derates
(`tests/cases/aocv_clkinvkapwr_4.lib`), derating u2 alone at depth 3 (late 1.069282) moved the
late arrival from 0.091198 to 0.093075 ns, which is 0.069282 times u2's delay of 0.027098 ns,
and the other stages' delays did not change (`tests/sta.rs`).

The tests below cover the parts that no simulation re-runs.

| test | holds |
|---|---|
| `committed_derates_against_printed_chains` | the committed sample's derates at depths 1 and 8 within 0.002 of 1 ± 3σ/mean worked from the committed chain figures (`reports/aocv/`) |
| `one_die_a_sample_fails_at_depth_one` | chains whose sigma grows in proportion to depth give a flat derate, which passes at depths 3 and 6 and misses local chains at depth 1 by more than 0.06 |
| `line_against_a_hand_fit`, `larger_ratio_edge_either_order` | the weighted line against hand sums, and the larger edge taken in either order |
| `bar_just_past_in_both_directions` | the check's bar at 0.0199 and 0.0201 on both sides, late and early |
| `derate_invariants_just_past_each_bound`, `derates_against_depth_in_both_orders` | the rules at 0.999999 and 1.000001, and a rise or fall of 1e-7 |
| `derate_round_trip`, `garbled_derates_not_read`, `missing_or_garbled_derates_fail` | the writer, its reader and the check's reader, with a missing group, factor or template and a short values list |
| `one_failed_sample_fails_the_chain` | one failed sample of ten fails with its chain and sample named |

## 13. AOCV derates by distance

The derate tables carry a second index, path distance, the diagonal in um of the bounding box
that holds a path's cells and its launch. The kit's process terms are die to die only and the
kit publishes no within-die correlation, so the spatial model is the linear correlation of the
study Modeling the Impact of Process Variation on Critical Charge Distribution (section II,
equation 3). The process terms of two points D apart correlate by ρ(D) = 1 − (1 − ρmin)·D/Xcorr
below the correlation length Xcorr and by ρmin beyond it. The specification gives both,
`[aocv] correlation_length_um` (2000) and `distance_baseline` (0.5), as its own assumptions to be
replaced by foundry figures where a user has them. A path is timed against its corner, which
stands for the die, and a cell D away from the launch differs from it by the process field's
difference, whose variance is 2(1 − ρ(D)) times one point's process variance.

`epav aocv` runs a second set of chains for that term: the process switch on over the drawn-once
parameter file (section 3), so each deck is one die, mismatch off, both launching edges of each
fit depth in one deck, `[monte_carlo] table_samples` (50) samples on seeds of their own (study
`aocv-process`). Each deck prints the process terms that the cell's devices read, found through
the subcircuits of the devices and the global parameters those use (`kit::process::referenced_terms`).
For the sky130A FETs these are sw_polycd and sw_activecd. Each printed term is standardised by
the sigma of its whole expression, which ngspice evaluates with every AGAUSS of the kit's file at
0, 1 and 2 standard deviations (`kit::process::term_sigmas`). A term that the devices read must
be linear in its draw, and a term that no draw moves is left out. The chain's process sigma g_N
is the regression of section 6 on those terms, with its delta-method spread. One die moves every
stage alike, so g_N = g0 + N·g1 is fitted by weighted least squares over the fit depths, its
variances scaled by the reduced chi-square where that exceeds 1.

The late derate at depth N and distance D is 1 + 3·sqrt(var_N + 2(1 − ρ(D))·g_N²)/mean_N and the
early derate 1 less the same term, with var_N and mean_N the local fits of section 12, from the
launching edge with the larger ratio at that point. At distance 0 this is the depth derate. The
tables use `[aocv] distances_um` (0, 250, 500, 1000, 1500 and 2000 um), which ends at Xcorr,
past which every derate is flat, and the header gains `distance_unit : "1um"`.

```
ocv_table_template ("aocv_depth_distance_18x6") {
    variable_1 : "path_depth";
    variable_2 : "path_distance";
    index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 24, 32");
    index_2("0, 250, 500, 1000, 1500, 2000");
}
```

The rules of section 12 gain two. A late derate that falls with distance, or an early one that
rises, makes the cell's table a miss, as a rise with depth does. `epav aocv` writes each cell's
process-only chains to `build/aocv/CELL.process.tsv` and its fits to
`build/aocv/CELL.process-fit.tsv`, which the check reads for the spread of g_N.

`tcl/aocv.tcl` reads both kinds of table and takes the distance of each timing path from a
placement table (`NAME X_UM Y_UM` a line, given by `EPAV_AOCV_PLACEMENT` or
`EPAV_PATH_PLACEMENT`). The distance is the diagonal of the bounding box of the path's
startpoint and every instance on it. Each instance takes the derate at the script's depth and its
path's distance, bilinear inside the index and with the last column held past it. An instance
counts a path's distance where the path runs through one of its outputs, so the side paths that
OpenSTA reports from a latch's data and enable ports end on the latch and do not give it a second
distance. An instance or startpoint missing from the table, a garbled line, a name given twice,
an instance on two paths of different distances, a ragged table and a template not indexed by
`path_depth` and then `path_distance` each stop the script.

### 13.1 The check at unseen points

`epav distance-check` holds the written tables at `[aocv] unseen_points`, depth 3 at 750 um and
depth 6 at 1,750 um, which lie off the distance index. Each of `[aocv] check_samples` (100)
samples draws standard normal pairs for every process term of the kit's FET parameter file on
the check seed, the far die's correlated with the reference die's at ρ(D), and fixes them into
two die files (AGAUSS(a,b,n) written a+b/n·z, GAUSS(a,b,n) written a·(1+b/n·z), the process
switch taken out). This is the check's own code: it uses none of the product's process terms,
term sigmas or drawn-once copy. Each sample runs two decks with the kit's `tt_mm` model lines:
the far die with mismatch off, then after `alterparam MC_MM_SWITCH=1` and `reset` with mismatch
on, both launching edges each time, and the reference die with mismatch off. A term whose printed
values move must follow its draws at a correlation of 0.99 or more in both decks, the mismatch
draws must stay still before the reset, and the far die's draws after it are printed through the
check's own vectors.

Each edge's figures are regressions on the pair's draws, whose population covariance is known
(unit variances, ρ between the far and the reference draw of one term). The total variance T is
that of far with mismatch less reference, on both dies' draws and the far die's mismatch
regressors of section 12, and the spatial variance S that of far without mismatch less
reference, on both dies' draws alone. The variance of a figure is b'Pb less the bias of the
fitted slopes plus the residual variance, P the regressors' covariance, with its delta-method
spread. The table below gives the two figures held.

| figure | written | direct | limit |
|---|---|---|---|
| derate | late and early at the point, interpolated as STA takes them | 1 ± 3σ/mean of far with mismatch less reference (σ² = T) on the edge with the larger ratio, the mean that of the far die with mismatch | `[aocv] error` (0.02) |
| spatial variance | ((late(N,D) − 1)² − (late(N,0) − 1)²)·(mean/3)², (late − 1)² interpolated between distance points, the mean the check's own, less the product's local difference between the edges where they part | S of the edge that sets the written derate at the point | inside ± z of the spreads of S, of the check's mean and of the product's figures combined, z the normal quantile at a family-wise 95% over the points |

The table's rise from distance 0 is an edge's spatial variance only where one edge sets the
derate both at distance 0 and at the point. On the latch the rising launch has the larger local
ratio and the falling launch the larger process ratio, so at depth 3 and 750 um the rise also
holds the two edges' local difference. The check reads from the product's process fit file which
edge sets the derate at the point and at distance 0, and the two edges' local variance lines,
and takes the local difference out of the table's figure. The product's spread is then that of
g_N on the far edge and, where the edges part, of both local variance fits. A writer that gets
the distance term wrong still moves the figure, because the difference comes from the product's
fits and not from the written table. Between distance points the figure interpolates
(late − 1)², in which the model is linear in distance. Interpolating late itself, as STA does
for the derate, fell 0.25% short of the model at 1,750 um on synthetic draws near
lpflow_clkinvkapwr_4's figures, as large as the check's own spread where the draws explain the
delay closely, and that variant passed a sound table at 346 of 400 seeds (test
`interpolating_late_falls_short` keeps the shortfall).

Copies of the written table with the spatial part doubled and halved at every depth and distance
are held to the same bounds in every run, and each must fall outside them, so a check too loose
to see a factor of 2 fails. A cell that misses loses its derates from its library, which is
merged again, and `make distance-check` fails, because the check is an accuracy gate. CI holds
the deepest point on the first of `[ci] cells`, lpflow_clkinvkapwr_4, and `make check` both
points on every Monte Carlo cell.

The tables below give the distance figures of `make check` at commit 1896c9e (table seed 1,
check seed 2, seven jobs, from an empty build folder; `reports/aocv.md` sections 4 to 6 and
`reports/distance-check.md`). The chains of `epav aocv`, local and process-only, took 2,915
ngspice cpu-seconds and the distance check 3,834. Every late derate rose and every early one
fell with distance, and no cell missed. The first table gives g1, the process slope of each launching edge in ps a stage with
its standard error, and the late derate at depth 6 at distance 0, at half the correlation length
(1,000 um) and at the correlation length and past it, where twice the length (4,000 um) takes
the last column.

| cell | g1 rise | g1 fall | late at depth 6: 0, 1,000, 2,000 um and past | late at depth 16: 0, 2,000 um and past |
|---|---|---|---|---|
| lpflow_inputiso1p_1 | 0.9444 ± 0.0064 | 3.1923 ± 0.0287 | 1.0621, 1.0741, 1.0845 | 1.0378, 1.0707 |
| lpflow_inputiso0n_1 | 1.3797 ± 0.0290 | 1.6489 ± 0.0249 | 1.0579, 1.0736, 1.0865 | 1.0353, 1.0733 |
| lpflow_isobufsrc_2 | 1.7029 ± 0.0081 | 2.5090 ± 0.0456 | 1.0647, 1.0786, 1.0905 | 1.0395, 1.0747 |
| lpflow_clkinvkapwr_4 | 0.5366 ± 0.0045 | 0.5430 ± 0.0036 | 1.0435, 1.0584, 1.0702 | 1.0259, 1.0628 |
| lpflow_clkbufkapwr_8 | 1.7870 ± 0.0095 | 1.1975 ± 0.0212 | 1.0553, 1.0751, 1.0906 | 1.0340, 1.0795 |
| lpflow_inputisolatch_1 | 1.5421 ± 0.0151 | 4.9005 ± 0.0337 | 1.0471, 1.0639, 1.0779 | 1.0288, 1.0689 |

The process fits of lpflow_inputiso0n_1 took the largest scales, the reduced chi-square of 13.4
on the rising launch and 4.7 on the falling one, so the line g0 + N·g1 misses its four points by
more than their spreads there, and the wider spread goes into the check's bounds as section 13
says. The second table gives the check at both points: the derate error against the 0.02 bar,
and the spatial variance in ps² that the table implies against the check's regressed variance
and its bounds, for the edge that sets the derate. Every planted copy fell outside its bounds.

| cell | depth 3, 750 um: error; table, direct (bounds) | depth 6, 1,750 um: error; table, direct (bounds) |
|---|---|---|
| lpflow_inputiso1p_1 | 0.0014; 2.970, 2.792 (2.604 to 2.980) | 0.0017; 28.16, 28.64 (26.95 to 30.34) |
| lpflow_inputiso0n_1 | 0.0014; 6.471, 6.550 (5.958 to 7.142) | 0.0001; 60.04, 60.55 (54.47 to 66.64) |
| lpflow_isobufsrc_2 | 0.0002; 9.755, 9.821 (9.418 to 10.224) | 0.0005; 90.98, 92.34 (88.92 to 95.75) |
| lpflow_clkinvkapwr_4 | 0.0013; 0.897, 0.870 (0.796 to 0.944) | 0.0012; 8.755, 8.538 (7.724 to 9.351) |
| lpflow_clkbufkapwr_8 | 0.0001; 10.75, 10.67 (10.11 to 11.23) | 0.0009; 99.51, 98.11 (94.22 to 102.01) |
| lpflow_inputisolatch_1 (falling launch) | 0.0010; 81.26, 82.73 (75.35 to 90.11) | 0.0006; 752.0, 761.0 (718.7 to 803.3) |

The rising launch set the derate at both points on every cell but the latch, whose falling launch
set it, and whose rising launch sets it at distance 0, so the check took the product's local
difference between the edges out of the latch's table figures at both points (row 47 of the Epav
design review). lpflow_inputiso1p_1's table figure at depth 3 lay 0.0099 ps² inside its upper
bound, the nearest of the twelve. The depth-16 check of `epav aocv-check --beyond-fit` in the same
run held all six cells within 0.0008 of the direct derates (`reports/aocv-check.md`).

The tests below cover the parts that no simulation re-runs.

| test | holds |
|---|---|
| `sound_pairs_pass_at_their_rate`, `parted_edges_pass_at_their_rate` | the product's estimator, fit and writer and the check's regressions and bounds on synthetic draws over 400 seeds: near lpflow_clkinvkapwr_4 the sound table inside its bounds at 379, and with two edges that part, as the latch's do, at 399 (the binomial floor of 95% is 367); the doubled and halved copies outside at 400 of 400 in both |
| `scaled_process_sigma_fails` | a product whose g_N is √2 or 1/√2 times the truth, inside the bounds at no more than 2 of 100 seeds each |
| `interpolation_off_the_grid`, `garbled_distance_derates_fail` | the check's reader on a made-up 3 × 3 table whose cells all differ: off the grid in both axes, in the last interval of each, past the last distance (held), against the hand sums in the test; a ragged or unordered table |
| `sound_table_passes_and_planted_ones_fail`, `larger_ratio_edge_either_order`, `missing_figures_fail`, `product_share_by_hand` | the bounds at 0.999 and 1.001 of their half width on both sides, the derate bar at 0.0199 and 0.0201 both ways, the edge taken in either order, missing or garbled inputs, no figures of the edge that sets the table, and the product's share (edge, local difference and spread) by hand with one edge and with parted edges in either order |
| `table_variance_by_hand`, `planted_tables_scale_the_spatial_variance`, `interpolating_late_falls_short` | the implied variance worked by hand and equal to 2(1 − ρ)g², the planted copies exactly 2 and 0.5 times it, and STA's interpolation short by 0.1 to 0.5% |
| `correlated_pairs_against_their_population`, `independent_regressors_agree_with_the_sigma_fit` | the regression on correlated pairs unbiased over 200 seeds with standardised errors of unit spread, and equal to the sigma check's regression where the regressors are independent |
| `die_file_terms_by_hand`, `term_sigmas_by_hand` | a die file read back through ngspice: sw_polycd at 1.5e-9·z, sw_activecd at 5e-9·z and sw_nw_rs_mult at 1 + exp(0.12·z); the product's term sigmas 1.5e-9 and 5e-9, and the exponential term refused as not linear |
| `committed_distance_derate_by_hand`, `process_sigma_against_the_die_study` | the committed sample's derate at depth 6 and 1,500 um against the committed fits by hand; the rising launch's g1 of the committed fits inside the square root of the die study's between-die slope variance interval, which holds neither 2·g1 nor g1/2 |
| `derate_against_a_hand_calculation`, `process_line_recovered`, `missed_line_widens_its_spread` | the product's derate at depth 4 and 1,000 um against the formula by hand, the process line, and a line that misses its points given a wider spread |
| `derates_against_distance_in_both_orders`, `distance_derate_round_trip` | the two new rules with a change of 1e-7 each way, and the two-axis writer and reader |
| `distance_interpolation_by_hand`, `placement_box_by_hand`, `placement_faults_fail`, `table_faults_fail` | `tcl/aocv.tcl` in OpenSTA on made-up tables and placements (a 300 by 400 um box gives 500 um) |

## 14. Ring oscillator

`epav ring` runs a ring of `[ring] stages` (7) stages of the die cell, lpflow_clkinvkapwr_4,
through its arc A to Y. Each stage drives the next and the last drives the first, and KAPWR and
VPWR are on the supply as the bench gives them (`decks/ring.sp`). The nodes start from
alternate levels by `.ic`, and the odd count leaves one node in conflict, so the ring starts at
once. The deck measures the first six crossings of node r0 through the input thresholds and of
node r1 through the output thresholds, and r1's 20-80% times. The period is taken over cycles 2
to 5, after one settling cycle, and each of those cycles must lie within 0.2% of their mean. In
every run of the first ring of lpflow_clkinvkapwr_4, its 150 samples and the nominal, the first
cycle lay within 0.09 ps of the mean of the next four. Stage 1's delays are
taken from each input edge in those cycles to the next output edge.

A coarse pilot run (5 ps steps, 1 ns allowed for each stage edge) sets the window of the other
runs. Their step follows the Monte Carlo step rule of section 6 on r1's transitions (0.99 ps),
and their stop lies 1.3 times past the last measured crossing. An even stage count is refused
before any deck is written. A ring that stops, a measure that finds no crossing, a crossing past
the run's end, crossings out of order, a cycle away from the mean and a transition longer than
half the period each fail the run, and one failed sample fails the ring.

The ring runs `[ring] samples` (50) samples under each of three conditions, with the switches
of the factorial's design cells: local (mismatch on), global (process on over the drawn-once
copy, so one die a deck) and both. Each seed hashes the table seed with the study (`ring`), the
condition, the cell and the sample. `build/ring/ring.tsv` holds every run, and `reports/ring.tsv`
is the copy from the run named below.

The variation report (section 15) compares the nominal ring with the written library in two
ways. The mean stage delay T/(2N) is set against the mean of cell_rise and cell_fall, each at the
ring's own input transition (the previous stage's 20-80% time over the slew derate) and one
stage's input load (the written rise or fall capacitance of A), interpolated as OpenSTA does.
3σ/mean of the period under local variation is set against the written late derate at depth 2N
less 1. Both are reported with what they show and are not gates.

The table below gives the ring of `make check` at commit 1896c9e (table seed 1), whose 151
decks took 200 ngspice cpu-seconds at seven jobs (`reports/ring.tsv`). CI runs the same decks. Times are in ps with
their 95% intervals, and the interval of 3σ/mean takes the mean as exact.

| condition | period | sigma | 3σ/mean |
|---|---|---|---|
| nominal | 396.766 (2.520 GHz) | – | – |
| local | 396.033 (395.045 to 397.021) | 3.476 (2.904 to 4.331) | 0.0263 (0.0220 to 0.0328) |
| global | 397.818 (395.681 to 399.956) | 7.521 (6.283 to 9.372) | 0.0567 (0.0474 to 0.0707) |
| both | 395.864 (394.132 to 397.596) | 6.096 (5.092 to 7.596) | 0.0462 (0.0386 to 0.0576) |

The written tables give a stage delay of 27.870 ps against T/(2N) = 28.340 ps, 1.7% below.
Edge by edge, cell_rise is 7.4% below the ring's rising-output delay and cell_fall 4.6% above
its falling one, at input transitions of 0.0196 and 0.0216 ns and loads of 0.00899 pF. The
written late derate at depth 14 and distance 0 less 1 is 0.0278, inside the interval of the local
3σ/mean. The local and global sigmas added in quadrature give 8.285 ps, outside the interval under
both. Each sigma rests on 50 samples, and the lower end of the global one's interval (6.283 ps)
with the local sigma gives 7.2 ps, inside it.

The tests below cover the ring.

| test | holds |
|---|---|
| `period_of_a_synthetic_waveform` | the ring's own measure lines in ngspice on two pulse sources of known timing: the period within 0.01 ps of 400 ps, the delays of 35 and 37 ps and both transitions; a run that ends before the last crossing fails |
| `stage_delay_against_a_hand_calculation` | T/(2N) of the committed ring and cell_rise and cell_fall of the committed sample, worked out in the test's comment from the printed figures, within 1e-5 ps; a library without cell_fall or without derates fails |
| `even_stage_count_fails` | rings of 6 and 1 stages refused before any deck |
| `known_period_and_stage_delays`, `start_up_cycles_are_left_out`, `one_cycle_just_past_the_settled_share` | the measure on synthetic crossings, a slow start left out, and one cycle at 0.99 and 1.01 of the settled share |
| `too_few_or_garbled_crossings_fail`, `a_failed_measure_fails_the_run`, `table_round_trip_and_faults` | too few, NaN or swapped crossings, a transition over half the period, a failed `meas`, and a ring table that is garbled, even or short of a condition |

## 15. Variation report

`epav report` gathers `build/report/variation.md` from the reports of the parts and of both
checks, the written library and the ring's runs. Its sections are the factorial's summary, what
its split shows and its fits (section 10), the die study's figures, fits and plots (section 11),
the depth derates with their spreads and their check (section 12), the ring (section 14),
three error histograms, and the distance section (section 13). The distance section gives the
model's two figures as the specification's assumptions, each cell's g0 and g1 with their
standard errors and g_N of every process-only chain with its spread, the written derates at
depths 1, 3, 6, 8 and 16 at 0 um, at half the correlation length and at twice it (where the
table holds its last column), and the distance check's rows. A missing report, section, table
column or number fails the command.

Each histogram counts one kind of figure by its error against its reference, in equal bins
between the least and the greatest error, as many as the square root of the count but between
5 and 20. Each is drawn as SVG by plotters, with a CSV of every figure beside it in
`build/report/variation/`. The table below lists the three kinds.

| kind | error | figures |
|---|---|---|
| NLDM against the kit | (written - kit) / kit in percent | every kit point of the four NLDM tables of every written arc of the six cells; the bins leave out the farthest 1% at each end and count them apart, because the error reaches -161% where the written delay at the slowest slew and least load nears zero |
| sigma at unseen points | table - reference in ps | every figure of the sigma check (section 8), with its gate of 1.5 ps in red |
| derates at unseen depths | written - direct late derate | the AOCV check at depths 3 and 6 (section 12), with its gate of 0.02 in red; the early error is the same with its sign turned |

The short copy, `build/report/variation-short.md`, leaves out the factorial's fits and the die
study's fits and plots, which their own reports give. It is committed as `reports/variation.md`
with the histograms' SVG and the CSV of the two checks' figures in `reports/variation/`, from
the run that its first line names.

In `make check` at commit 1896c9e the report held 1,960 NLDM figures with a median magnitude
of 13.3% (19 below -40.9% and 19 above 14.6%), 160 sigma figures with a median magnitude of
0.105 ps and a largest of 0.980 ps, and 12 derate figures with a median magnitude of 0.0006 and
a largest of 0.0035, and its distance section gave the twelve points of the distance check, all
passing (`reports/variation.md`).

## 16. Timed paths

`epav path` times one path of `[timed_paths] stages` (10) stages from `cells/paths.toml` in
ngspice Monte Carlo and in OpenSTA, and holds the written library to the simulation. CI times
path `ci`, ten stages alternating lpflow_clkinvkapwr_4 and lpflow_inputiso1p_1 (SLEEP low), and
`make check` times path `six`, which starts at the latch's enable. There SLEEP_B rises with D
already at the new level, and Q launches through nine stages of the other five cells. Every
stage runs through its chain arc (section 12) with its side inputs at their sensitising
levels, and one copy of the last cell loads the last output. OpenSTA 3.1.0 ends a path at the D
pin of a transparent latch, so the latch stands first, where OpenSTA times it as a launch.

The path bench (`chain::path`, `decks/path.sp`) drives the first input with the library's
driver waveform at the middle slew of the first arc's grid. A latch instead runs the write
sequence that its enable arc is characterised with (enable high with the old data, enable low,
the new data), and the measured enable edge takes that slew. Both launches of
a sample share one deck, the sources moving to the second by `alter`. The path takes
`[timed_paths] samples` (200) samples under local mismatch on the check seed, with the model
lines of the AOCV check (the kit's `tt_mm` section) and every device's draws printed through
the check's own vectors. The path sigma is the check's regression on those draws, each regressor
one cell's finger group and variable summed over the stages whose input switches the same way
(16 regressors on path `ci`, 60 on `six`), and the plain sigma with its bootstrap interval
stands beside it. A failed sample fails the path.

`epav path` writes the path as a Verilog netlist (`build/paths/NAME.v`, side inputs tied to
constants), and `tcl/path.tcl` times it from the merged library in two OpenSTA runs. The first
reports the path at nominal for both end edges with slews and loads, then derates every
instance at `[timed_paths] depth` (10) through `tcl/aocv.tcl` and reads the early and late
arrivals at the end. The second switches POCV on with `sta::set_pocv_mode normal` before
`read_liberty` and reads the mean and sigma (`report_arrival -report_variance`) and the late
arrival at quantile 3. The input transition, or for a latch the clock transition, is the ramp's
slew. A cell on the path without its derates or any of its four sigma tables, a warning and an
error line each fail the run.

The path sigma is also composed from the written library with slew propagation. For each stage
of OpenSTA's nominal report (cell, arc, edges, input slew and load) the written tables give the
delay sigma and transition sigma of its output edge, and the slopes s of delay and g of output
transition against input slew, from the NLDM surface at the stage's own slew and load. Stage k
adds its delay sigma plus its transition sigma times S(k) = s(k+1) + g(k+1)·S(k+1), with S zero
for the last stage, because a stage's mismatch also moves its output slew and so the later
stages' delays. The stages add in quadrature, and the delay and transition sigma of one arc are
taken as fully correlated.

The gates below are accuracy gates. A miss fails `epav path` and CI, and none stands on
`signoff/pending`.

| gate | model | ngspice | limit |
|---|---|---|---|
| derated late | OpenSTA's late arrival, every instance derated at depth 10 | mean + 3σ | `[timed_paths] error_pct` (10%) |
| derated early | OpenSTA's early arrival, derated likewise | mean - 3σ | 10% |
| POCV | OpenSTA's POCV late arrival at quantile 3 | mean + 3σ | 10% |
| path sigma | the composed sigma | the regression sigma | `[timed_paths] sigma_error_pct` (20%) |

OpenSTA's own POCV sigma, the stages' delay sigmas in quadrature, the nominal arrival and the
POCV mean are reported beside the gates with their errors. OpenSTA adds the stages' variances
as if they were independent and carries no slew variation from one stage to the next, so its
sigma equals the root sum of squares of the stage sigmas and leaves out the slew term.

The table below gives both paths, in ps: path `six` from `make check` at commit 1896c9e
(516 ngspice cpu-seconds at seven jobs, `reports/paths.md`), and path `ci` from
`epav path --name ci` at the same commit on the merged library of that run, whose tables of the
two cells CI writes alike (314 ngspice cpu-seconds). Each error is against the ngspice figure in
the row above it, and every gate passes.

| path, launch | ngspice mean, sigma (plain sigma and interval) | mean - 3σ, mean + 3σ | derated early, late | POCV mean + 3σ | composed sigma | OpenSTA POCV sigma |
|---|---|---|---|---|---|---|
| ci, rising | 878.067, 11.196 (12.371, 11.068 to 13.589) | 844.479, 911.656 | 848.318, 929.287 | 922.060 | 11.688 | 11.086 |
| error | | | +0.45%, +1.93% | +1.14% | +4.40% | -0.99% |
| ci, falling | 797.397, 10.104 (10.167, 8.924 to 11.319) | 767.085, 827.709 | 770.724, 843.489 | 836.826 | 10.570 | 9.906 |
| error | | | +0.47%, +1.91% | +1.10% | +4.62% | -1.96% |
| six, rising | 829.779, 11.430 (10.143, 9.080 to 11.336) | 795.488, 864.070 | 789.320, 862.004 | 858.648 | 11.457 | 10.995 |
| error | | | -0.78%, -0.24% | -0.63% | +0.23% | -3.81% |
| six, falling | 1080.646, 15.402 (15.311, 13.592 to 16.985) | 1034.440, 1126.851 | 1037.071, 1133.064 | 1130.007 | 15.678 | 14.980 |
| error | | | +0.25%, +0.55% | +0.28% | +1.80% | -2.74% |

OpenSTA's nominal arrival lay within 1.3% of the nominal ngspice delay on both paths. On these
paths the slew term adds 4 to 7% to the stages' sigmas in quadrature, against 16 and 30% on the chain
of lpflow_clkinvkapwr_4 in row 25 of the Epav design review.

`make check` also times path `six` with its cells `[timed_paths] distance_um` (1,750 um) from
its launch (`epav path --far`, `build/report/paths-far.md`). Each of the 200 samples draws a
reference die and a far die on the check seed as the distance check does (section 13.1), the
process terms jointly normal at ρ(1,750 um) = 0.5625, and runs the path twice: on the far die with
mismatch and on the reference die without. The ngspice figure is the far path less the reference
path, its sigma the check's regression on both dies' draws and the far die's printed mismatch.
OpenSTA times the same netlist with a placement that puts the launching latch at the origin and
every other cell 1,750 um away, so `tcl/aocv.tcl` derates every instance at depth 10 and 1,750 um.
POCV carries no distance, so this path holds the two derated gates alone, and the composed local
sigma stands beside them against the far less reference sigma, which also holds the spatial part.

The table below gives path `six` at 1,750 um from `make check` at commit 1896c9e, in ps
(1,572 ngspice cpu-seconds at seven jobs, `reports/paths-far.md`). The mean is the far die's
with mismatch and the sigma that of far less reference. Each error is against the ngspice figure
in the row above it, and both derated gates pass on both launches.

| path, launch | ngspice mean, sigma (plain sigma and interval) | mean - 3σ, mean + 3σ | derated early, late | composed local sigma |
|---|---|---|---|---|
| six at 1,750 um, rising | 832.383, 17.395 (18.095, 15.721 to 20.422) | 780.197, 884.569 | 764.968, 886.356 | 11.457 |
| error | | | -1.95%, +0.20% | -34.14% |
| six at 1,750 um, falling | 1083.369, 25.804 (25.527, 22.436 to 28.418) | 1005.958, 1160.779 | 1006.012, 1164.123 | 15.678 |
| error | | | +0.01%, +0.29% | -39.24% |

The composed local sigma falls short by the spatial part, as it should: the same path's sigma
without distance was 11.430 and 15.402 ps in the same run (table above), so the spatial share
is sqrt(17.395² − 11.430²) = 13.11 ps on the rising launch and sqrt(25.804² − 15.402²) =
20.70 ps on the falling one. The derated early arrival of the rising launch lies 1.95% below
mean − 3σ, on the safe side of the gate.

The tests below cover the parts that no simulation re-runs.

| test | holds |
|---|---|
| `composition_on_two_stages_by_hand` | two stages of the case library at chosen slews and loads: the sigmas, the slope and the composed and plain path sigma against the arithmetic in the test's comment, within 1e-12 ns; a library without the sigma tables fails |
| `opensta_on_two_stages` | OpenSTA's POCV sigma on the two-stage case path equal to the root sum of squares of the two stage sigmas at its reported slews and loads, its POCV mean to the nominal arrival, and the derated arrivals to the nominal times the case library's factors at depth 10, each within 2e-7 ns |
| `gates_on_two_stages` | every gate at 0.99 and 1.01 of its limit on both sides; a simulated path of other cells and a POCV quantile other than 3 fail |
| `missing_tables_fail` | `tcl/path.tcl` on a library without sigma tables (POCV run) or without derates (derated run) |
| `slopes_off_the_grid`, `two_and_three_stages_by_hand`, `gates_just_past_the_limit_both_ways` | slopes inside the grid, in the last interval of both axes and past the end on a table whose corners all differ; the recursion on two and three stages; the gate at its limit both ways |
| `report_read_and_garbled_report_fails`, `figures_read_and_garbled_figures_fail` | OpenSTA's path report and arrival lines, and a garbled number, an unknown line, a missing point, "No paths found", a missing or doubled line |
| `paths_by_their_stages` | a path of the wrong length, of a cell off the list, or with a latch past its first stage |

## 17. Planted faults

Each planted fault is a patch under `tests/faults/` that signoff applies to a copy of the
project, with an entry in `signoff/epav.toml`. Its build remakes only what the patch touches,
on one cell, and the check named below must then fail on a value. The table below lists them.

| fault | patch touches | fails |
|---|---|---|
| enable-sense | timing_sense of the isolation enable arcs in the writer | signoff `liberty` (senses against the function), on lpflow_inputiso1p_1 |
| switch-swap | the sample decks' switches, process on (over the drawn-once copy) and mismatch off | the cargo test `sample_decks_draw_per_sample`, whose printed delvto no longer varies between samples |
| switch-swap-aocv | the same patch, with the chains of lpflow_clkinvkapwr_4 remade | the rules on depth (`make pending-check`): each chain sample is one die, its variance grows as the square of the depth, and the fitted late derate rises from 1.053512 at depth 1 to 1.058873 at depth 2, so the cell's derates are left out and its miss stands on no pending row; the AOCV check, run in the same command, then finds no derates |
| early-late-swap | the writer's early and late factors swapped | the rules on the merged library (`make coverage`): the late derate of 0.8747 at depth 1 is below 1 |
| early-late-swap-check | the same patch | the AOCV check of lpflow_clkinvkapwr_4, whose written late derate of 0.8747 misses the direct 1.1263 at depth 1 |
| linear-sigma | the written sigma, slopes and residual summed linearly | the sigma check at unseen points on lpflow_clkinvkapwr_4 |
| variance-sigma | the written sigma tables squared | the sigma check at unseen points on lpflow_clkinvkapwr_4 |
| constraint-kit-grid | each latch constraint table written on the kit's grid alone, its refined points dropped | the check between grid points, which leaves setup_falling, hold_falling and min_pulse_width out, and then `make pending-check`, on which they stand on no row |

A fault's build in signoff sees one core (its `make` ran `epav char --jobs 1`). Remaking the
sigma tables under the swapped switches ran 602 decks (397 ngspice cpu-s), and in CI at two
cores at commit caebaeb that one fault took 610 s of signoff's 626 s, so the switch swap is
caught at the sample decks instead. The switch swap's AOCV entry remakes only the chains of
lpflow_clkinvkapwr_4 (200 decks, 177 ngspice cpu-s), and its check's decks, whose switch lines
are the kit's, come from CI's cache. The early-late swap remakes no deck, and neither does the
constraint-kit-grid fault, whose latch decks and check decks all come from CI's cache.

Review row 31 expected the switch swap to reach the written library and miss the AOCV check at
depth 1, and at commit fd8ed32, where each edge of a chain had decks and seeds of its own, it
did: the late derate of 1.0525 at depth 1 missed the direct 1.1267 by 0.0743, while depths 3
and 6 passed (errors 0.0179 and 0.0075). A line in depth fitted to a variance that grows as the
square of the depth, weighted towards the short chains, leaves the fitted ratio at depth 2 near
or above that at depth 1. On the seeds of commit 4537e94 it is above, so the rules on depth
catch the swap first. The test `one_die_a_sample_fails_at_depth_one` holds the check's side on
synthetic chains, where a flat derate passes depths 3 and 6 and misses depth 1.

## 18. CI budget

CI must end within 60 minutes on a machine with two cores, and the specification's aim is
`[ci] minutes_at_two_cores`. The figure is the wall time of `taskset -c 0,1 bash .ci/run` on a
clean clone with an empty HOME, because cpu-seconds over two understate it: the build, the
unit tests' compile and each fault copy run on about one core. The table below gives each part
of that run at commit 644d183, with the latch's refined constraint tables and their check, on an
idle machine, at commit 6512701 on an idle machine, at
commit f78ed1d with `make check` on the six other cores, and at commit f508aec (an idle machine,
before the distance parts), with the architecture's planned cpu-seconds for the distance parts.

| part | cpu-s at 644d183 | wall s at 644d183 | cpu-s at 6512701 | wall s at 6512701 | cpu-s at f78ed1d | wall s at f78ed1d | cpu-s at f508aec | planned cpu-s |
|---|---|---|---|---|---|---|---|---|
| build, unit tests, numpy, confirm, fresh draws, OpenSTA, Yosys, pending, coverage | 416 | 227 | 351 | 193 | 324 | 182 | 465 | |
| step rules (NLDM, constraints, Monte Carlo) | 370 | 203 | 314 | 174 | 257 | 144 | 365 | |
| char: NLDM, pin capacitance, latch constraints of six cells, sigma tables of two | 2,361 | 1,183 | 1,302 | 655 | 1,035 | 525 | 1,698 | |
| latch constraints between grid points (`between`) | 58 | 31 | – | – | – | – | – | |
| chains of two cells at four depths, local (2 edges × 50 samples) and process only (2 edges × 50) | 452 | 232 | 365 | 186 | 283 | 145 | 312 | 310 for the process chains |
| AOCV check, 2 edges × 100 samples at depths 1, 3 and 6 | 280 | 143 | 262 | 134 | 202 | 106 | 381 | |
| distance check, lpflow_clkinvkapwr_4 at depth 6 and 1,750 um, 100 samples × two decks | 247 | 124 | 213 | 108 | 159 | 83 | – | 290 |
| timed path `ci`, 200 samples of both launches, and its two OpenSTA runs | 335 | 170 | 280 | 142 | 186 | 94 | 417 | |
| sigma check | 90 | 46 | 76 | 39 | 65 | 37 | 123 | |
| factorial, with its global-only cell against 200 reference dies | 36 | 19 | 36 | 20 | 19 | 10 | 108 | |
| die study, 3 dies of 50 samples at four depths | 179 | 91 | 172 | 87 | 100 | 51 | 296 | |
| ring, 3 conditions × 50 samples, and the variation report | 216 | 119 | 203 | 108 | 115 | 62 | 254 | |
| signoff with its faults (eight at 644d183, seven before) | 539 | 287 | 491 | 265 | 271 | 152 | 765 | |
| total | 5,577 | 2,875 (47.9 min) | 4,065 | 2,111 (35.2 min) | 3,015 | 1,590 (26.5 min) | 5,184, 2,684 s (44.7 min) | |

The run at 644d183 missed the aim of 45 minutes by 3 and stayed within the 60. Its char took
2,361 cpu-s against 1,302 at 6512701 and 1,679 at 2cf6be6. In the latch's own runs the refined
constraint tables took 768 ngspice cpu-s against 240 for the kit's grid, and the parts whose
decks did not change took up to 24% more cpu-seconds than at 6512701. The check between grid
points took 58 cpu-s, and its planted fault took no ngspice cpu-second, every deck coming from
CI's cache, and 25 s to rebuild the crate. No saving paid for these parts before they landed.
The refinement's centres and edge midpoints are tested against their band in two runs rather
than searched, 768 ngspice cpu-s for the latch alone against 1,336, and char starts the latch
first, so that its chain of bisection stages runs beside the other cells. The same run at commit
cf0c53a, before the latch started first and with `make check` on the six other cores, took
3,178 s (53.0 min) for 5,968 cpu-s, char 2,490 cpu-s and 1,343 s. At commit 9ee7cdf, which
changed no deck, the same run on an idle machine took 2,746 s (45.8 min) for 5,318 cpu-s: char
2,210 cpu-s and 1,108 s, `between` 66 and 35 s, signoff 518 and 282 s. At commit e9b1c45, which
tests every edge midpoint of the latch's constraint grids and searches 56 points in the check
against 18, the same run with `make check` on the six other cores took 2,643 s (44.0 min) for
5,002 cpu-s: char 2,172 cpu-s and 1,115 s, of them 1,002 ngspice cpu-s in the latch's
constraint decks (322 in the band tests), `between` 187 cpu-s and 135 s, signoff 438 and 232 s.
At commit 1231f7f, which changed no deck after e9b1c45, the same run on an idle machine took
2,481 s (41.4 min) for 4,744 cpu-s: char 2,035 cpu-s and 1,030 s, `between` 181 cpu-s and
130 s, signoff 432 and 230 s. At commit e5bd829, which changed no deck, the same run on an idle
machine took 2,704 s (45.1 min) for 5,137 cpu-s: char 2,073 cpu-s and 1,048 s, `between` 207
and 151 s, signoff 544 and 296 s. No saving paid for the added points. The runs at e9b1c45 and
1231f7f met the aim of 45 minutes and the one at e5bd829 missed it by 0.1 min on the same decks,
so the margin lies within the spread from run to run.

The run at 6512701 took more cpu-seconds in every part than the one at f78ed1d, although the
source between the two commits changed only the regressions of the distance check and of the far
path, which CI does not run; the machine had been restarted between the two runs, and the cause
was not measured. The same run at commit 2cf6be6, which changed only a test's reading of the
process fit file, on the same idle machine, took 2,496 s (41.6 min) for 4,795 cpu-s: char
1,679 cpu-s against 1,302 on the same decks, the chains 442, the distance check 257 (134 s) and
signoff 462.

Two savings landed before the distance parts, and a third came from the first run with them.

| saving | measured |
|---|---|
| fault copies rebuild the crate at opt-level 0 | one core, each of the seven entries' build and command as written: 478 s with the crate at 3 and 268 s at 0; the rebuild took 12.0 s against 47.6 s (the test build 14.8 against 59.1); the crate's own run time grew most on the two sigma-writer faults, 4 to 23 cpu-s, and under 3 cpu-s on the others |
| decks load only the model bins their devices select | 0.06 to 0.28 cpu-s a deck (section 3); CI's char took 1,035 cpu-s against 1,698 at f508aec, the chains and both checks together 644 against 693 with the process chains and the distance check added |
| the cache key leaves out the build folder's path | the first run with cut model files, at commit 121f6dd, reran every deck in the fault copies, whose cut files lie under the copy's own build folder: signoff took 1,846 cpu-s and 1,103 s of a 2,759 s (46.0 min) run. With the key, the copies found CI's decks in its cache and signoff took 152 s |

The opt-level is set on cargo's command line (`--config profile.release.package.epav.opt-level=0`,
the Makefile's `CRATE_OPT_LEVEL`), because an override for every package in Cargo.toml would
also raise the build scripts and proc macros of the dependencies to opt-level 3 and rebuild all
94 of them. The main build is unchanged.

The release profile leaves out the local ThinLTO pass (`lto = "off"`). Signoff rebuilds the
crate on one core for each fault copy, and that pass took 44 s of a 74 s rebuild. Without it a
rebuild took 50 s, the sigma check gave a byte-identical report in the same time, and the fault
copies' rebuilds in this run took 47 to 69 s. Incremental builds were tried first and gave
nothing here, because a fault copy lies at another path and rustc reuses no incremental state
across paths. With them, at commit b4b1630 on an idle machine, the run took 2,951 s (49.2
min) for 5,720 cpu-s.

The same machine gives the same decks different cpu-seconds from run to run. At commit
62c4c72, which changed only this text, the same run on an idle machine took 3,072 s (51.2 min)
for 5,886 cpu-s: char took 2,073 cpu-s against 1,698 on the same decks, and every part but
signoff, the factorial, the latch confirmation and the timed path grew by 10 to 27%. The aim of 45 minutes is therefore
met at f508aec on one run and missed by 6 minutes on the next, and CI stays within its 60. The
timed-path part took 364, 417 and 424 cpu-s in the runs at b4b1630, f508aec and 62c4c72. The run at commit d894cdc, with the ring but before the timed path and with
`make check` on the six other cores for most of it, took 2,588 s (43.1 min) for 4,903 cpu-s, the
ring 217 cpu-s (117 s) and the report 0.5 cpu-s.

At commit 54baf41, before the ring, the same run on a machine idle throughout took 2,449 s
(40.8 min) for 4,743 cpu-s. Both launching edges of a chain depth share one deck, because
loading the models costs about 0.27 cpu-s a deck, as much as a depth-1 transient. With a deck
an edge, at commit fd8ed32, the chains took 446 cpu-s and the check 583, and the whole run
2,707 s (45.1 min).

At commit f82bea4 the parts over their planned rows ran the same decks as at c72fa97, and those
decks took more cpu-seconds on this machine on the day of the run: the sigma decks of the two
cells, whose counts in `build/report/sigma.md` are the same (15,690 and 29,200 point-samples),
took 1,077 ngspice cpu-s against 843, a ratio of 1.28, and the step rules and the die study grew
by about the same ratio. The same run with `make check` on the six other cores took 1,885 s
(31.4 min) for 3,578 cpu-s at commit c87dd61.

Before the die study, at commit 1cd9b42 in the same conditions, the run took 1,394 s (23.2
minutes) for 2,687 cpu-s. At commit f1d1bd0, with `make check` on the six other cores, it took
25.6 minutes, 128 s of them in the die study.

The sigma tables of the two cells took 1,168 ngspice cpu-s at commit a9cc076, where a missed
centre added both axes and a raised point went straight to `raised_samples`. The whole run
took 26.7 minutes there in the same conditions. The run at commit f6d777c, while `make check`
ran on the machine's six other cores, took 23.6 minutes. At commit caebaeb, before the
switch-swap fault moved to the sample-deck test, it took 36.5 minutes with `make check` beside
it, 626 s of them in signoff.

## 19. Module order

The crate's modules import in one order, lowest first: spec, deck, spice, stats, kit, bench,
cell, char, chain, sigma, aocv, variation, liberty, qa, report, check, flow and main. A module
imports only modules before it, and the check imports only modules up to chain, so that it
stands apart from the variation code it checks. The test `tests/imports.rs` reads every
`crate::`, `super::` and `self::` path of `src/` (in `main.rs` every `epav::` path), in `use`
lines, grouped or not, and inline, with comments and string literals left out. It fails on an
import against the order, on a check module that imports past chain, on a module missing from
the order, and on any loop between files, inside one module too. Planted sources of each kind
must be reported.

Types that two modules share live in the lower one. The table below lists the ones that were
moved to meet the order, with the module each sits in.

| item | module | used by |
|---|---|---|
| refinement verdicts (`Refinement`, `Verdict`, `EdgeSummary`) | char | char, sigma |
| run set-up (`Setup`, `setup`, `cell_bench`) | bench | char, check, flow |
| cell model and nominal job (`model`, `nominal_job`, `rules`) | char | check, flow |
| signoff's arc bars, the commit of a committed report | spec | char, bench, variation, main |
| Monte Carlo switches, the sample step and window share | bench | chain, sigma |
| the factorial's cell and its cross-checks | variation | flow |
| Prob>\|t\| text | stats | variation |
| the cut of the model files to their bins (`kit::bins`) | kit | bench, check |
| the process terms a cell's devices read and their sigmas | kit | aocv |
| the derate table by depth and distance (`aocv::distance::Table`), turned into Liberty's by flow | aocv | flow |

The distance check (`check::distance`) takes its correlation, its draws and its die files from
code of its own and reads the product's process fits only from the file `epav aocv` writes, so
it shares nothing of `aocv::distance` but the chain bench. The variation report reads the written
derates through `liberty`, because the check's reader sits above it in the order.

The plan put the run set-up in spec or deck. It holds the kit's parsed header and the ngspice
runner, and spec and deck sit below kit and spice, so it sits in bench, the lowest module above
both.

## 20. Crates

The crates below were chosen over writing the same code here.

| crate | used for |
|---|---|
| liberty-parser | reading the shipped Liberty and merging written ones, through its generic group tree |
| clap | the command line |
| indicatif | progress of cells and points |
| rayon | the worker pool, one ngspice run a worker |
| sha2 | the cache key and deck seeds |
| serde, toml | the spec, the cell list and the signoff limits |
| anyhow | errors with their context |
| nalgebra | QR least squares of the stats module (the factorial's fits and the sigma estimator), of the sigma check, and the distance check's regression on correlated draws |
| statrs | Student's t for Prob>\|t\| and the 95% intervals, the normal quantile of the split's cross-checks and of the distance check's family-wise bounds, F for the die study, and chi-squared for the interval of the ring's sigma |
| rand, rand_chacha | the seeded bootstraps of the sigma estimator and of the sigma check, and the distance check's pairs of dies on the check seed |
| rand_distr | the distance check's standard normal draws, and normal draws in the tests of both estimators and of the die study |
| plotters | the die study's figures and the variation report's histograms, as SVG, with its SVG backend alone and no font files |
