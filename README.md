# Epav

Epav characterises the sky130_fd_sc_hd lpflow cells in ngspice and writes Liberty that OpenSTA
and Yosys read. The kit ships these cells with no on-chip-variation data. Every number in the
written library comes from Epav's own ngspice runs on the kit's netlists and device models. The
kit's shipped Liberty is read for its conventions and index grids, and its tables serve only as
a reference.

## 1. Set-up

Two commands set up a fresh machine and run the work.

| command | what it does |
|---|---|
| `make` | builds `epav`, characterises the cells of `cells/lpflow.toml` at the corner of `spec/limits.toml`, writes `build/lib/cells/CELL.lib` and merges them into `build/lib/epav__tt_025C_1v80.lib` |
| `make test` | cargo tests, the step rule, the OpenSTA read, the Yosys map, the pending-list check and `signoff run signoff/epav.toml` |

`.ci/run` runs both on a clean clone and prints the cpu-seconds of each part and
`signoff/pending`.

The tools below must be on the machine. `.ci/run` installs the Debian packages among them.

| tool | used for |
|---|---|
| Rust (cargo) | building `epav` |
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | reading every written library (`tcl/read.sh`) |
| Yosys | mapping `tests/cases/iso_map.v` onto the merged library (`tcl/map.sh`) |
| `signoff` | the project's sign-off |
| sky130A in `$PDK_ROOT` | netlists, device models, the shipped Liberty and LEF |

## 2. Sign-off

The sign-off is the machine's `signoff` command, configured in `signoff/epav.toml`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands on `signoff/pending`, the list of unmet figures, and no release is cut while that
list holds a row.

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

The decks are SPICE templates in `decks/`, and results are cached in `build/cache`, keyed by
deck text, included files and the ngspice version.

## 4. Crates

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
