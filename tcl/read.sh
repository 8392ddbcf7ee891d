#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# read.sh : read each Liberty file in OpenSTA
# ---------------------------------------------------------------------------

set -u

here=$(cd "$(dirname "$0")" && pwd)

fail() {
    echo "read.sh: $*" >&2
    exit 1
}

# Arguments and tools
[ $# -gt 0 ] || fail "usage: read.sh MERGED [FILE...]"
for path in "$@"; do
    [ -f "$path" ] || fail "missing Liberty file $path"
done
command -v sta >/dev/null || fail "sta not on PATH"

log=$(mktemp) || fail "cannot make a log file"
trap 'rm -f "$log"' EXIT

# One fresh sta per file
# Every file must stand alone, so none is read in the same process as another.
# The first file is the merged library, which must give a POCV arrival.
bad=0
pocv=required
for path in "$@"; do
    echo "=== $path"
    EPAV_LIBS=$(realpath "$path") EPAV_POCV=$pocv \
        sta -no_init -no_splash -exit "$here/read.tcl" >"$log" 2>&1
    status=$?
    cat "$log"

    if [ $status -ne 0 ]; then
        echo "read.sh: sta exited $status on $path" >&2
        bad=1
    elif grep -q -E 'Warning|Error' "$log"; then
        echo "read.sh: sta reported problems on $path" >&2
        bad=1
    elif ! grep -q '^read ' "$log"; then
        echo "read.sh: sta did not confirm reading $path" >&2
        bad=1
    elif [ $pocv = required ] && ! grep -q '^pocv: y rise .* sigma ' "$log"; then
        echo "read.sh: sta gave no POCV arrival on $path" >&2
        bad=1
    fi
    pocv=optional
done

exit $bad
