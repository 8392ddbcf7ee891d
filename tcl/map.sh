#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# map.sh : map iso_map onto one Liberty file
# ---------------------------------------------------------------------------

set -u

export TMPDIR=/tmp

here=$(cd "$(dirname "$0")" && pwd)
design=$here/../tests/cases/iso_map.v

fail() {
    echo "map.sh: $*" >&2
    exit 1
}

# Arguments and tools
[ $# -eq 1 ] || fail "usage: map.sh LIB"
lib=$1
[ -f "$lib" ] || fail "missing Liberty file $lib"
[ -f "$design" ] || fail "missing design $design"
command -v yosys >/dev/null || fail "yosys not on PATH"

work=$(mktemp -d) || fail "cannot make a work folder"
trap 'rm -rf "$work"' EXIT

# Run
# abc hangs when TMPDIR is a long path, and its Liberty cache in TMPDIR is
# keyed on path and whole-second mtime, so it can serve a rewritten library
# stale. Each run gets its own short TMPDIR for both reasons.
# Latch inference is the point of the design, every other warning is an error.
TMPDIR=$work EPAV_LIB=$(realpath "$lib") EPAV_DESIGN=$(realpath "$design") \
    EPAV_WORK=$work yosys -Q -T -w 'Latch inferred for signal' -e . -c "$here/map.tcl" \
    >"$work/yosys.log" 2>&1
status=$?

if [ $status -ne 0 ]; then
    tail -n 40 "$work/yosys.log"
    fail "yosys failed on $lib (exit $status)"
fi
[ -s "$work/stat.txt" ] || fail "no statistics written for $lib"

# Cell counts
echo "mapped iso_map onto $lib"
sed -n '/^=== /,$p' "$work/stat.txt"
