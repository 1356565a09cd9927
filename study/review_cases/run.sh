#!/bin/sh
# Rerun the review-case decks: one run folder per deck under $OUT (default /tmp/kavel_review),
# one ngspice thread each, at most $JOBS (default 4) at once. Prints the RESULT lines of every
# run and leaves the logs in the run folders (never in the repository).
# Usage: study/review_cases/run.sh [deck.sp ...]     (no argument: every deck)
set -e
here=$(cd "$(dirname "$0")" && pwd)
OUT=${OUT:-/tmp/kavel_review}
JOBS=${JOBS:-4}
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
tclsh "$here/emit.tcl" > "$here/kv_tspc_dff_1.sp"
cd "$here"
if [ $# -eq 0 ]; then set -- case*_*.sp; fi
mkdir -p "$OUT"
for deck in "$@"; do
    echo "$deck"
done | xargs -P "$JOBS" -I{} sh -c '
    deck={}; dir="$0/${deck%.sp}"; rm -rf "$dir"; mkdir -p "$dir"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$1"/kv_tspc_dff_1.sp "$1"/*.inc "$1/$deck" "$dir"/
    cd "$dir" && ngspice -b "$deck" > run.log 2>&1 || echo "FAILED $deck (see $dir/run.log)"
' "$OUT" "$here"
for deck in "$@"; do
    grep -h '^RESULT' "$OUT/${deck%.sp}/run.log" || echo "NO RESULT $deck"
done
