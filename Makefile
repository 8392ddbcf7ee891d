# ---------------------------------------------------------------------------
# Makefile : characterise, merge and test the lpflow library
# ---------------------------------------------------------------------------

CARGO_TARGET_DIR ?= build/target
export CARGO_TARGET_DIR

# Signoff's fault copies set CRATE_OPT_LEVEL=0 to rebuild the crate alone, unoptimised,
# on their one core. The override goes on cargo's command line because one for "*" in
# Cargo.toml would also raise the build scripts and proc macros to opt-level 3.
CRATE_OPT_LEVEL ?=
CRATE_PROFILE   := $(if $(CRATE_OPT_LEVEL),--config profile.release.package.epav.opt-level=$(CRATE_OPT_LEVEL))

EPAV    := $(CARGO_TARGET_DIR)/release/epav
CELLS   ?= cells/lpflow.toml
JOBS    ?= $(shell nproc)
# cells of the Monte Carlo parts: all, ci (the spec's [ci] cells) or none
MC      ?= all
DRAWS   := tests/cases/device_draws.toml
# fresh device draws, on a seed other than the committed table's
FRESH_SEED := 7
# the refinement decisions of one cell repeated on a second table seed, in make check only
NOISE_CELL := sky130_fd_sc_hd__lpflow_clkinvkapwr_4
NOISE_SEED := 3
LIBRARY := build/lib/epav__tt_025C_1v80.lib

.PHONY: all build char aocv merge factorial dies ring report paths test check numpy unit steprule confirm constraint-check draws sigma-check aocv-check distance-check read map coverage signoff pending-check sample clean

all: merge aocv factorial dies ring

build:
	cargo build --release --locked $(CRATE_PROFILE)

# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

char: build
	$(EPAV) char --cells $(CELLS) --jobs $(JOBS) --monte-carlo $(MC)

# chains of depth on the Monte Carlo cells, their derates written into each cell's library
aocv: build
	$(EPAV) aocv --cells $(CELLS) --monte-carlo $(MC) --jobs $(JOBS)
	$(EPAV) merge --output $(LIBRARY) build/lib/cells/*.lib

merge: char
	$(EPAV) merge --output $(LIBRARY) build/lib/cells/*.lib

# the committed Liberty samples: the die cell with its sigma tables and derates,
# and the latch with its refined constraint tables
SAMPLE_CELLS := lpflow_clkinvkapwr_4 lpflow_inputisolatch_1
sample:
	mkdir -p samples
	run=$$(git describe --always --dirty); \
	for cell in $(SAMPLE_CELLS); do \
		{ echo "/* epav_$$cell.lib : written by make sample from the run at $$run */"; \
			cat build/lib/cells/sky130_fd_sc_hd__$$cell.lib; } > samples/epav_$$cell.lib; \
	done

# global and local variation at each arc's reference point, on the Monte Carlo cells
factorial: build
	$(EPAV) factorial --cells $(CELLS) --monte-carlo $(MC) --jobs $(JOBS) --sigma-dir build/char/sigma \
		--report build/report/factorial.md --short build/report/factorial-short.md \
		--before reports/factorial-per-device.md

# pooled versus individual dies on the die cell, the spec's [ci] dies where MC is ci,
# with the first die's line held to numpy's fit of the same delays
DIES := $(if $(filter ci,$(MC)),ci,all)
dies: build
	$(EPAV) dies --cells $(CELLS) --dies $(DIES) --jobs $(JOBS) --report build/report/dies.md \
		--short build/report/dies-short.md --rows build/dies/die1.rows
	python3 tests/numpy_ols.py --rows build/dies/die1.rows --output build/numpy/dies.txt
	$(EPAV) numpy --reference build/numpy/dies.txt

# a ring of the die cell at nominal and under local, global and both
ring: build
	$(EPAV) ring --cells $(CELLS) --jobs $(JOBS) --output build/ring/ring.tsv

# the timed path against ngspice Monte Carlo: CI's path where MC is ci, else
# the six-cell path from the latch's enable; make check times it again with its
# cells at the spec's [timed_paths] distance_um, on pairs of dies
TIMED_PATH := $(if $(filter ci,$(MC)),ci,six)
paths: build
	$(EPAV) path --name $(TIMED_PATH) --library $(LIBRARY) --report build/report/paths.md --jobs $(JOBS)
	$(if $(FAR),$(EPAV) path --name $(TIMED_PATH) --far --library $(LIBRARY) --report build/report/paths-far.md --jobs $(JOBS))

# the variation report, from the reports of the parts above and of the checks
report: build
	$(EPAV) report --library $(LIBRARY) --ring build/ring/ring.tsv --output build/report/variation.md \
		--short build/report/variation-short.md --distance-check build/report/distance-check.md

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

test: numpy unit steprule confirm constraint-check draws sigma-check aocv-check distance-check paths factorial dies ring report read map pending-check coverage signoff

# the full proof: every part on every cell of the list, with the AOCV check
# at depth 16 and the timed path on far dies besides
check: NOISE := --noise $(NOISE_CELL) --noise-seed $(NOISE_SEED)
check: BEYOND := --beyond-fit
check: FAR := yes
check: merge aocv test

# the least squares held to numpy's fits of synthetic designs
numpy: build
	python3 tests/numpy_ols.py --output build/numpy/ols.txt
	$(EPAV) numpy --reference build/numpy/ols.txt

unit:
	cargo test --release --locked

steprule: build
	$(EPAV) steprule --cells $(CELLS) --jobs $(JOBS) --monte-carlo $(MC)

confirm: build
	$(EPAV) confirm --cells $(CELLS) --jobs $(JOBS)

# a latch timing group that misses between its grid points is taken out of its
# cell's library, which is merged again, and must stand on the pending list
constraint-check: build
	status=0; $(EPAV) constraint-check --cells $(CELLS) --points cells/between.toml --jobs $(JOBS) \
		--report build/report/constraint-check.md --misses build/check/constraint-misses.txt || status=$$?; \
	$(EPAV) merge --output $(LIBRARY) build/lib/cells/*.lib && exit $$status

draws: build
	$(EPAV) draws --cells $(CELLS) --count 2000 --seed $(FRESH_SEED) --jobs $(JOBS) --verify $(DRAWS)

# an arc that misses is taken out of its cell's library, which is merged again
sigma-check: build
	status=0; $(EPAV) check --cells $(CELLS) --monte-carlo $(MC) --library-dir build/lib/cells --draws $(DRAWS) --sigma-dir build/char/sigma \
		--report build/report/check.md --misses build/check/misses.txt --jobs $(JOBS) $(NOISE) || status=$$?; \
	$(EPAV) merge --output $(LIBRARY) build/lib/cells/*.lib && exit $$status

# a cell whose derates miss at depth 1 or an unseen depth is taken out of its
# library; make check also holds depth 16
aocv-check: build
	status=0; $(EPAV) aocv-check --cells $(CELLS) --monte-carlo $(MC) --library-dir build/lib/cells --draws $(DRAWS) $(BEYOND) \
		--report build/report/aocv-check.md --misses build/check/aocv-misses.txt --jobs $(JOBS) || status=$$?; \
	$(EPAV) merge --output $(LIBRARY) build/lib/cells/*.lib && exit $$status

# the derates by depth and distance at the spec's unseen points: with MC=ci
# the first [ci] cell at the deepest point, else every cell at every point
distance-check: build
	status=0; $(EPAV) distance-check --cells $(CELLS) --monte-carlo $(MC) --library-dir build/lib/cells --aocv-dir build/aocv --draws $(DRAWS) \
		--report build/report/distance-check.md --misses build/check/distance-misses.txt --jobs $(JOBS) || status=$$?; \
	$(EPAV) merge --output $(LIBRARY) build/lib/cells/*.lib && exit $$status

read:
	tcl/read.sh $(LIBRARY) build/lib/cells/*.lib tests/cases/pocv_clkinvkapwr_4.lib samples/*.lib

map:
	tcl/map.sh $(LIBRARY)

pending-check: build
	$(EPAV) pending --misses build/char/misses.txt --misses build/aocv/misses.txt --misses build/check/constraint-misses.txt --library-dir build/lib signoff/pending

coverage: build
	$(EPAV) coverage --library $(LIBRARY) --report build/report/proof.md \
		--run "make coverage at $$(git describe --always --dirty 2>/dev/null || echo 'an unversioned tree')" signoff/pending

signoff:
	signoff run signoff/epav.toml

clean:
	rm -rf build/lib build/char build/aocv build/check build/dies build/ring build/paths build/numpy build/runs build/signoff build/report
