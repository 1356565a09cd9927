#!/bin/sh
set -e
status=0
here=$(cd "$(dirname "$0")" && pwd)
OUT=${OUT:-/tmp/kavel_review}
JOBS=${JOBS:-4}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT PDK=ihp-sg13g2
tclsh "$here/emit.tcl" > "$here/kv_tspc_dff_1.sp"
cd "$here"
# Only a run of every deck renews results.txt; a run of some decks writes beside its logs.
results="$here/results.txt"
if [ $# -eq 0 ]; then set -- case*_*.sp; else results="$OUT/results.txt"; fi
mkdir -p "$OUT"
for deck in "$@"; do
    echo "$deck"
done | xargs -P "$JOBS" -I{} sh -c '
    deck={}; dir="$0/${deck%.sp}"; rm -rf "$dir"; mkdir -p "$dir"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$1"/kv_tspc_dff_1.sp "$1"/*.inc "$1/$deck" "$dir"/
    cd "$dir" && ngspice -b "$deck" > run.log 2>&1 || { echo "FAILED $deck (see $dir/run.log)"; exit 1; }
' "$OUT" "$here" || status=1
{
    echo "# RESULT lines of study/review_cases/run.sh, $(date -u +%Y-%m-%d), $(ngspice -v 2>&1 | grep -o 'ngspice-[0-9]*' | head -1)"
    for deck in "$@"; do
        echo "# $deck"
        grep -h '^RESULT' "$OUT/${deck%.sp}/run.log" || { echo "NO RESULT $deck"; echo "NO RESULT $deck" >&2; }
    done
} > "$results"
cat "$results"
# A deck that failed or printed no RESULT line fails the study run.
if [ $status -ne 0 ] || grep -q '^NO RESULT' "$results"; then
    echo "run.sh: a deck failed or printed no result" >&2
    exit 1
fi
